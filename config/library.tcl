# ----------------------------------------------------------------------
# library.tcl      release libraries of every built cell
# ----------------------------------------------------------------------

set config [file dirname [file normalize [info script]]]
source [file join $config corners.tcl]
source [file join $config cells.tcl]
set library [file join [file dirname $config] build lib]

# narrower sets from the command line
egwatt::parse_key_args library.tcl argv keys {-cells -corners} flags {}
set cell_names   [expr {[info exists keys(-cells)]   ? $keys(-cells)   : [cell_set built]}]
set corner_names [expr {[info exists keys(-corners)] ? $keys(-corners) : [corner_set release]}]

# Names are looked up before the first session, so that a misspelt one
# fails at once rather than after hours of runs.
foreach name $cell_names { cell $name }
foreach name $corner_names { corner $name }

# one library per corner
foreach corner_name $corner_names {
    set files {}
    foreach cell_name $cell_names {
        puts "library: $corner_name $cell_name"
        flush stdout
        characterize_power -cell $cell_name -corner $corner_name
        lappend files [write_liberty -cell $cell_name -corner $corner_name \
                           -output [file join $library $corner_name $cell_name.lib]]
    }
    set merged [merge_liberty -corner $corner_name -files $files \
                    -output [file join $library egwatt_$corner_name.lib]]
    puts "library: $corner_name merged into $merged"
    flush stdout
}
