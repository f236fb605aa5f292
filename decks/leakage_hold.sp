* @CELL@ leakage hold at @CORNER@, state @WHEN@
.include "@MODEL@"
.include "@NETLIST@"
.option @OPTIONS@ noinit
.temp @TEMP@

vdd VDD 0 @VDD@
vss VSS 0 0
@INPUTS@

xdut @PORTS@ @CELL@

* the hold starts from the node voltages at the end of the state writer
.include "@NODES@"
.end
