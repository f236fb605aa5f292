* @CELL@ CLK to output arc bench at @CORNER@
.include "@MODEL@"
.include "@NETLIST@"
.include "@NODESET@"
.option @OPTIONS@
.temp @TEMP@

* stimulus parameters, changed per point by alterparam
.param vdd=@VDD@ slew=20p cload=1f tedge=@TEDGE@

vdd VDD 0 {vdd}
vss VSS 0 0

* the operating point starts in the stored state of the nodeset file
vclk CLK 0 pwl(0 0 {tedge} 0 {tedge+slew/0.8} {vdd})
vd D 0 @DLEVEL@
cload @OUTPUT@ 0 {cload}

xdut @PORTS@ @CELL@

.control
pre_osdi @OSDI@
set num_threads=1
@POINTS@
.endc
.end
