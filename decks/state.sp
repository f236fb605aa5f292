* @CELL@ state writer at @CORNER@, state @WHEN@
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

.control
pre_osdi @OSDI@
set num_threads=1
echo "point = state"
tran 1p @STOP@p 0 1p
meas tran vout find v(@OUTPUT@) at=@STOP@p
wrnodev @FILE@
.endc
.end
