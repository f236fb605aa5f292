* @CELL@ leakage states at @CORNER@
* each state is written by a short transient, and the state's own DC
* deck starts from the node voltages at its end

.control
pre_osdi @OSDI@
set num_threads=1
@STATES@
.endc
.end
