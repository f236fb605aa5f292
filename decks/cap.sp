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

.control
pre_osdi @OSDI@
set num_threads=1
echo "point = @LABEL@"
tran @STEP@ @STOP@ 0 @STEP@
meas tran qrise integ i(v@PIN@) from=@RISE_FROM@ to=@RISE_TO@
meas tran qfall integ i(v@PIN@) from=@FALL_FROM@ to=@FALL_TO@
meas tran outmax max v(@OUTPUT@)
meas tran outmin min v(@OUTPUT@)
.endc
.end
