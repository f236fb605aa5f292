* @CELL@ gate leakage states at @CORNER@
* ----------------------------------------------------------------------
* gate_leakage.sp      operating point and hold of every input state
* ----------------------------------------------------------------------

.control
pre_osdi @OSDI@
set num_threads=1
@STATES@
.endc
.end
