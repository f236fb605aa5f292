# ----------------------------------------------------------------------
# commands_loop_error.tcl      command file that fails inside a loop
# ----------------------------------------------------------------------

define_corner case_tt -model 7nm_TT -temp 25 -supply 0.7
foreach name {case_tt nokit} {
    puts "corner $name"

    if {$name ne "case_tt"} {
        corner $name
    }
}
