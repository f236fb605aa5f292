# ----------------------------------------------------------------------
# characterize.tcl      one cell at one corner, into a model
# ----------------------------------------------------------------------

namespace eval egwatt {
    # slew of the capacitance bench, ps
    variable capacitance_slew_ps 40.0
}

proc egwatt::model_file {corner cell} {
    variable build
    return [file join $build model $corner $cell.dict]
}

proc egwatt::read_model {corner cell} {
    set path [model_file $corner $cell]
    if {![file readable $path]} {
        fail "no model of $cell at $corner ($path): characterise it first"
    }
    set model [read_text $path]
    if {[catch {dict size $model}] || ![dict exists $model cell] || ![dict exists $model arcs]} {
        fail "$path: not a model"
    }
    return $model
}

# Grid points of the arc bench for both output edges.
proc egwatt::arc_grid {slews loads} {
    set points {}
    foreach edge {rise fall} {
        set i 0
        foreach slew $slews {
            set j 0
            foreach load $loads {
                lappend points [bench::arc_point ${edge}_s${i}_l$j $edge $slew $load]
                incr j
            }
            incr i
        }
    }
    return $points
}

proc egwatt::characterize_power {args} {
    variable capacitance_slew_ps
    set options [parse_args characterize_power $args {cell corner} {}]
    need characterize_power $options {cell corner}
    set corner [corner [dict get $options corner]]
    set cell [cell [dict get $options cell]]
    set name [dict get $cell name]
    if {[dict get $cell kind] ne "ff"} {
        fail "characterize_power: $name is a [dict get $cell kind] cell, and only flip-flops are built so far"
    }
    confirm_cells [list $name]
    set netlist [prepare_netlist $name]
    set header [dict get $corner header]
    set vdd [dict get $corner vdd]

    # leakage per when-state
    set leakage [leakage::operating_points $corner $cell]

    # step by the halving test, then the full grid
    set step [bench::choose_step $corner $cell $netlist $leakage]
    set step_ps [dict get $step step_ps]
    set slews [dict get $header slews]
    set loads [dict get $header loads]
    set results [bench::measure_arcs $corner $cell $netlist arcs [arc_grid $slews $loads] $step_ps $leakage]

    set arcs [dict create slews $slews loads $loads]
    foreach edge {rise fall} {
        foreach field {delay slew energy peak_ma} {
            set rows {}
            for {set i 0} {$i < [llength $slews]} {incr i} {
                set row {}
                for {set j 0} {$j < [llength $loads]} {incr j} {
                    lappend row [dict get $results ${edge}_s${i}_l$j $field]
                }
                lappend rows $row
            }
            dict set arcs $edge $field $rows
        }
    }

    set capacitance [bench::capacitance $corner $cell $netlist $capacitance_slew_ps $step_ps]

    set model [dict create cell $name corner [dict get $corner name] vdd $vdd \
                   temp [dict get $corner temp] step $step leakage $leakage \
                   capacitance $capacitance arcs $arcs points $results]
    write_atomic [model_file [dict get $corner name] $name] $model
    return $model
}
