* @CELL@ pin capacitance bench at @CORNER@, @LABEL@
* ----------------------------------------------------------------------
* cap.sp      input rise and fall with the outputs held
* ----------------------------------------------------------------------
.include "@MODEL@"
.include "@NETLIST@"
.include "@NODESET@"
.option @OPTIONS@
.temp @TEMP@

vdd VDD 0 @VDD@
vss VSS 0 0

* the pin under test rises and falls, the others hold their state
@SOURCES@

xdut @PORTS@ @CELL@
.end
