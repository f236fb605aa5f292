# ----------------------------------------------------------------------
# commands_define_error.tcl      command file with a wrong define_corner
# ----------------------------------------------------------------------

source [file join [file dirname [info script]] commands_corner.tcl]
define_corner case_ss -model 7nm_SS -temp 125 -supply 0.63 -supply_factor 0.9
