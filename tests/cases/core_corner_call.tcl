# ----------------------------------------------------------------------
# core_corner_call.tcl      one define_corner call under test
# ----------------------------------------------------------------------

define_corner case_corner {*}$case_options
