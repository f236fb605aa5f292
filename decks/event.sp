* @CELL@ event bench at @CORNER@, @EVENT@
* ----------------------------------------------------------------------
* event.sp      one input edge from a stored state
* ----------------------------------------------------------------------
.include "@MODEL@"
.include "@NETLIST@"
.include "@NODESET@"
.option @OPTIONS@
.temp @TEMP@

* stimulus parameters, changed per point by alterparam
.param vdd=@VDD@ slew=20p cload=1f tedge=@TEDGE@

vdd VDD 0 {vdd}
vss VSS 0 0

* inputs at the stored state's levels, the edge pin ramps at tedge;
* the operating point holds the state writer's node voltages
@SOURCES@

* output loads
@LOADS@

* time as a voltage, for the pauses of the control loop
vtick tick 0 pwl(0 0 1 1)

xdut @PORTS@ @CELL@
.end
