# ----------------------------------------------------------------------
# commands_corner.tcl      command file that declares one corner
# ----------------------------------------------------------------------

define_corner case_tt -model 7nm_TT -temp 25 -supply_factor 0.9
puts "vdd [format %.4f [dict get [corner case_tt] vdd]]"
puts "argv $argc {$argv} [file tail $argv0]"
