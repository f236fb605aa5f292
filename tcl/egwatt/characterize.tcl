# ----------------------------------------------------------------------
# characterize.tcl      one cell at one corner, into a model
# ----------------------------------------------------------------------

namespace eval egwatt {
    # slew of the capacitance bench, ps
    variable capacitance_slew_ps 40.0
    # rounds of index points added where interpolation misses
    variable refine_rounds 2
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
        foreach slew $slews {
            foreach load $loads {
                lappend points [bench::arc_point [grid_label $edge $slew $load] $edge $slew $load]
            }
        }
    }
    return $points
}

# Grid points by index position, so that an added index point keeps
# the labels of the points measured before it.
proc egwatt::grid_label {edge slew load} {
    return "${edge}_s[format %g $slew]_l[format %g $load]"
}

# Arithmetic middles of the intervals of an index.
proc egwatt::middles {index} {
    return [lmap low [lrange $index 0 end-1] high [lrange $index 1 end] {
        expr {0.5 * ($low + $high)}
    }]
}

proc egwatt::ends_and_middle {index} {
    return [lsort -unique -real [list [lindex $index 0] [lindex $index [expr {[llength $index] / 2}]] [lindex $index end]]]
}

# Probes the arithmetic middle of every interval of each axis, at the
# first, middle and last point of the other axis, against bilinear
# lookup of the grid. Where a probe misses half the bound of the
# off-grid check, its coordinate joins the axis and the new row or
# column is run. Returns the added points; a miss in the last round is
# an error.
proc egwatt::refine_grid {corner cell netlist step_ps leakage slews_var loads_var results_var} {
    variable refine_rounds
    upvar 1 $slews_var slews $loads_var loads $results_var results
    set added {}
    for {set round 1} {$round <= $refine_rounds} {incr round} {
        set probes {}
        set slew_lines [ends_and_middle $slews]
        set load_lines [ends_and_middle $loads]
        foreach edge {rise fall} {
            set i 0
            foreach slew [middles $slews] {
                set n 0
                foreach load $load_lines {
                    lappend probes [list slews $slew [bench::arc_point ${edge}_ps${i}_${n}_r$round $edge $slew $load]]
                    incr n
                }
                incr i
            }
            set j 0
            foreach load [middles $loads] {
                set n 0
                foreach slew $slew_lines {
                    lappend probes [list loads $load [bench::arc_point ${edge}_pl${j}_${n}_r$round $edge $slew $load]]
                    incr n
                }
                incr j
            }
        }
        set measured [bench::measure_arcs $corner $cell $netlist probes$round \
                          [lmap probe $probes {lindex $probe 2}] $step_ps $leakage]
        set new [dict create slews {} loads {}]
        foreach probe $probes {
            lassign $probe axis coordinate point
            set edge [dict get $point edge]
            set result [dict get $measured [dict get $point label]]
            foreach field {delay slew energy} {
                set rows [lmap slew $slews {
                    lmap load $loads {dict get $results [grid_label $edge $slew $load] $field}
                }]
                set table [interp::bilinear $slews $loads $rows [dict get $point slew] [dict get $point load]]
                if {$field eq "energy"} {
                    set error [check::error_of $table [dict get $result $field] \
                                   [expr {$check::energy_pct / 2}] [expr {$check::energy_fj / 2}]]
                } else {
                    set error [check::error_of $table [dict get $result $field] \
                                   [expr {$check::timing_pct / 2}] [expr {$check::timing_ps / 2}]]
                }
                if {![dict get $error pass] && $coordinate ni [dict get $new $axis]} {
                    dict lappend new $axis $coordinate
                    lappend added [dict create axis $axis value $coordinate field $field edge $edge \
                                       round $round table $table measured [dict get $result $field]]
                }
            }
        }
        if {[llength [dict get $new slews]] == 0 && [llength [dict get $new loads]] == 0} {
            return $added
        }
        if {$round == $refine_rounds} { break }
        set slews [lsort -real [concat $slews [dict get $new slews]]]
        set loads [lsort -real [concat $loads [dict get $new loads]]]
        set points {}
        foreach edge {rise fall} {
            foreach slew $slews {
                foreach load $loads {
                    if {![dict exists $results [grid_label $edge $slew $load]]} {
                        lappend points [bench::arc_point [grid_label $edge $slew $load] $edge $slew $load]
                    }
                }
            }
        }
        set results [dict merge $results \
            [bench::measure_arcs $corner $cell $netlist added$round $points $step_ps $leakage]]
    }
    egwatt::fail "[dict get $cell name] at [dict get $corner name]: interpolation still misses after $refine_rounds rounds of index points ($added)"
}

proc egwatt::characterize_power {args} {
    variable capacitance_slew_ps
    set options [parse_args characterize_power $args {cell corner} {}]
    need characterize_power $options {cell corner}
    set cell [cell [dict get $options cell]]
    set name [dict get $cell name]
    if {[dict get $cell kind] ne "ff" || [dict get $cell inputs] ne {CLK D}} {
        fail "characterize_power: $name has inputs {[dict get $cell inputs]} ([dict get $cell kind]); only flip-flops with inputs CLK and D are built so far"
    }
    set corner [corner [dict get $options corner]]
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
    set added [refine_grid $corner $cell $netlist $step_ps $leakage slews loads results]

    set arcs [dict create slews $slews loads $loads]
    foreach edge {rise fall} {
        foreach field {delay slew energy peak_ma} {
            set rows {}
            foreach slew $slews {
                set row {}
                foreach load $loads {
                    lappend row [dict get $results [grid_label $edge $slew $load] $field]
                }
                lappend rows $row
            }
            dict set arcs $edge $field $rows
        }
    }

    set capacitance [bench::capacitance $corner $cell $netlist $capacitance_slew_ps $step_ps]

    set model [dict create cell $name corner [dict get $corner name] vdd $vdd \
                   temp [dict get $corner temp] step $step leakage $leakage added $added \
                   capacitance $capacitance arcs $arcs points $results]
    write_atomic [model_file [dict get $corner name] $name] $model
    return $model
}
