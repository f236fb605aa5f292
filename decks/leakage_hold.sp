* @CELL@ leakage hold at @CORNER@, state @WHEN@
* ----------------------------------------------------------------------
* leakage_hold.sp      a long hold from the written state
* ----------------------------------------------------------------------
.include "@MODEL@"
.include "@NETLIST@"
.option @OPTIONS@ noinit
.temp @TEMP@

vdd VDD 0 @VDD@
vss VSS 0 0
@INPUTS@

xdut @PORTS@ @CELL@

* time as a voltage, for the pauses of the control loop
vtick tick 0 pwl(0 0 1 1)

* the hold starts from the node voltages at the end of the state writer
.include "@NODES@"
.end
