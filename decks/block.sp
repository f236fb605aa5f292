egwatt block power, @BLOCK@ of @CELLS@ at @CORNER@
* ----------------------------------------------------------------------
* block.sp      cell block clocked for supply power
* ----------------------------------------------------------------------

.include "@MODEL@"
@NETLISTS@
.include "@NODESET@"
.option @OPTIONS@
.temp @TEMP@

* supplies
vdd VDD 0 @VDD@
vss VSS 0 0

* clock: settling and measured pulses, then stopped low
vclk @CLOCK@ 0 PULSE(0 @VDD@ @CLOCK_DELAY@p @RAMP@p @RAMP@p @CLOCK_HIGH@p @PERIOD@p @PULSES@)

* held inputs, joins and wire
@SOURCES@
cwire @NET@ 0 @WIRE@f

* instances
@INSTANCES@

.control
pre_osdi @OSDI@
set num_threads=1
tran @STEP@p @STOP@p 0 @STEP@p

echo "point = @BLOCK@"
meas tran clock_slew TRIG v(@CLOCK@) VAL=@LOW@ RISE=1 TD=@RUN_FROM@p TARG v(@CLOCK@) VAL=@HIGH@ RISE=1 TD=@RUN_FROM@p
meas tran qrun integ i(vdd) from=@RUN_FROM@p to=@RUN_TO@p
meas tran qstopped integ i(vdd) from=@STOPPED_FROM@p to=@STOPPED_TO@p
@SAMPLES@
.endc
.end
