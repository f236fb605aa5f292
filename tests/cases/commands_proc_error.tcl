# ----------------------------------------------------------------------
# commands_proc_error.tcl      command file whose own procedure fails
# ----------------------------------------------------------------------

proc case_step {} {
    set value $undefined_value
}

case_step
