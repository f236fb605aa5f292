egwatt timed path @CELL@ to @CELL@ at @CORNER@
* ----------------------------------------------------------------------
* path.sp      two flops through a wire capacitor
* ----------------------------------------------------------------------

.include @MODEL@
.include @NETLIST@
.option @OPTIONS@
.temp @TEMP@

* supply and stimulus
Vdd   vdd 0 @VDD@
Vclk  clk 0 PULSE(0 @VDD@ @CLOCK_DELAY@p @RAMP@p @RAMP@p @CLOCK_HIGH@p @PERIOD@p)
Vd    d   0 PWL(0 @VDD@ @DATA_FALL@p @VDD@ @DATA_FALL_END@p 0 @DATA_RISE@p 0 @DATA_RISE_END@p @VDD@)

* path under test
Xu1   @U1@ @CELL@
Xu2   @U2@ @CELL@
Cwire n1 0 @WIRE@f

.control
pre_osdi @OSDI@
set num_threads=1
tran @STEP@p @STOP@p 0 @STEP@p

echo point = path
meas tran clock_slew TRIG v(clk) VAL=@LOW@ RISE=1 TD=@RISE_WINDOW@p TARG v(clk) VAL=@HIGH@ RISE=1 TD=@RISE_WINDOW@p
meas tran rise_delay TRIG v(clk) VAL=@HALF@ RISE=1 TD=@RISE_WINDOW@p TARG v(n1) VAL=@HALF@ RISE=1 TD=@RISE_WINDOW@p
meas tran fall_delay TRIG v(clk) VAL=@HALF@ RISE=1 TD=@FALL_WINDOW@p TARG v(n1) VAL=@HALF@ FALL=1 TD=@FALL_WINDOW@p
.endc

.end
