* @CELL@ state writer at @CORNER@, state @WHEN@
* ----------------------------------------------------------------------
* state.sp      input phases that store a state
* ----------------------------------------------------------------------
.include "@MODEL@"
.include "@NETLIST@"
.option @OPTIONS@
.temp @TEMP@

vdd VDD 0 @VDD@
vss VSS 0 0

* the write levels with the clock off, a clock edge that stores the
* value, the clocks at their state levels, then the other inputs at theirs
@INPUTS@

xdut @PORTS@ @CELL@
.end
