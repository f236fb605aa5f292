egwatt timed path @TOP@ at @CORNER@
* ----------------------------------------------------------------------
* path.sp      timed path block from stored start states
* ----------------------------------------------------------------------

.include "@MODEL@"
@NETLISTS@
.include "@NODESET@"
.option @OPTIONS@
.temp @TEMP@

* supply and stimulus
Vdd   vdd 0 @VDD@
@SOURCES@

* block under test and its wires
@INSTANCES@
@WIRES@

.control
pre_osdi @OSDI@
set num_threads=1
tran @STEP@p @STOP@p 0 @STEP@p

echo point = path
@MEASURES@
.endc

.end
