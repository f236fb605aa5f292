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

# Grid points of a set of events over slews and loads.
proc egwatt::event_grid {events slews loads} {
    set points {}
    foreach event $events {
        foreach slew $slews {
            foreach load $loads {
                lappend points [bench::event_point [bench::point_label $event $slew $load] $event $slew $load]
            }
        }
    }
    return $points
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

# Table of one field of an event over the grid, from the results.
proc egwatt::grid_rows {results event slews loads field} {
    return [lmap slew $slews {
        lmap load $loads {dict get $results [bench::point_label $event $slew $load] $field}
    }]
}

# Probes the arithmetic middle of every interval of each axis, at the
# first, middle and last point of the other axis, against lookup of the
# grid (linear where the table has one load). Where a probe misses half
# the bound of the off-grid check, its coordinate joins the axis and the
# new row or column is run. The events share the axes; measure is a
# command prefix called with a session name and a list of points that
# returns label -> result. Returns the added points; a miss in the last
# round is an error.
proc egwatt::refine_grid {name events fields measure slews_var loads_var results_var} {
    variable refine_rounds
    upvar 1 $slews_var slews $loads_var loads $results_var results
    set added {}
    for {set round 1} {$round <= $refine_rounds} {incr round} {
        set probes {}
        set slew_lines [ends_and_middle $slews]
        set load_lines [ends_and_middle $loads]
        foreach event $events {
            set base [dict get $event label]
            set i 0
            foreach slew [middles $slews] {
                set n 0
                foreach load $load_lines {
                    lappend probes [list slews $slew [bench::event_point ${base}_ps${i}_${n}_r$round $event $slew $load]]
                    incr n
                }
                incr i
            }
            set j 0
            foreach load [middles $loads] {
                set n 0
                foreach slew $slew_lines {
                    lappend probes [list loads $load [bench::event_point ${base}_pl${j}_${n}_r$round $event $slew $load]]
                    incr n
                }
                incr j
            }
        }
        set measured [{*}$measure $name.probes$round [lmap probe $probes {lindex $probe 2}]]
        set new [dict create slews {} loads {}]
        foreach probe $probes {
            lassign $probe axis coordinate point
            set event [dict get $point event]
            set result [dict get $measured [dict get $point label]]
            foreach field $fields {
                set rows [grid_rows $results $event $slews $loads $field]
                if {[llength $loads] == 1} {
                    set table [interp::linear $slews [lmap row $rows {lindex $row 0}] [dict get $point slew]]
                } else {
                    set table [interp::bilinear $slews $loads $rows [dict get $point slew] [dict get $point load]]
                }
                if {$field eq "energy"} {
                    set error [check::error_of $table [dict get $result $field] \
                                   [expr {$check::energy_pct / 2}] [expr {$check::energy_fj / 2}]]
                } else {
                    set error [check::error_of $table [dict get $result $field] \
                                   [expr {$check::timing_pct / 2}] [expr {$check::timing_ps / 2}]]
                }
                if {![dict get $error pass] && $coordinate ni [dict get $new $axis]} {
                    dict lappend new $axis $coordinate
                    lappend added [dict create axis $axis value $coordinate field $field \
                                       event [dict get $event label] round $round table $table \
                                       measured [dict get $result $field]]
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
        foreach point [event_grid $events $slews $loads] {
            if {![dict exists $results [dict get $point label]]} {
                lappend points $point
            }
        }
        set results [dict merge $results [{*}$measure $name.added$round $points]]
    }
    egwatt::fail "$name: interpolation still misses after $refine_rounds rounds of index points ($added)"
}

# The arc events of a cell by output edge, each list in event order.
# Every output edge needs one and all come from one related pin.
proc egwatt::arc_events {cell events} {
    set name [dict get $cell name]
    set arcs [dict create]
    set related {}
    foreach event $events {
        if {[dict get $event kind] ne "arc"} { continue }
        lassign [dict get $event switches] output output_edge
        dict lappend arcs $output_edge $event
        if {[dict get $event pin] ni $related} { lappend related [dict get $event pin] }
    }
    if {[lsort [dict keys $arcs]] ne {fall rise}} {
        fail "$name: arc events for output edges {[dict keys $arcs]}, expected rise and fall"
    }
    if {[llength $related] != 1} {
        fail "$name: arcs from {$related}; one related pin per output is built so far"
    }
    return $arcs
}

# Side states of each output edge: the timing event is the slowest
# arc event, by its delays summed over the four corners of the grid,
# and the energy event the slowest of those from a settled state (the
# event that OpenSTA charges on the output's table). Returns edge ->
# timing, energy and the delays seen.
proc egwatt::side_states {cell arcs slews loads measure} {
    set selection [dict create]
    set points {}
    dict for {edge list} $arcs {
        if {[llength $list] == 1} { continue }
        foreach event $list {
            foreach slew [list [lindex $slews 0] [lindex $slews end]] {
                foreach load [list [lindex $loads 0] [lindex $loads end]] {
                    lappend points [bench::event_point [bench::point_label $event $slew $load] $event $slew $load]
                }
            }
        }
    }
    set results [expr {[llength $points] > 0 ? [{*}$measure sides $points] : {}}]
    dict for {edge list} $arcs {
        set timing ""
        set energy ""
        set delays [dict create]
        foreach event $list {
            set label [dict get $event label]
            set total 0.0
            foreach point $points {
                if {[dict get $point event label] eq $label} {
                    set total [expr {$total + [dict get $results [dict get $point label] delay]}]
                }
            }
            dict set delays $label $total
            if {$timing eq "" || $total > [dict get $delays $timing]} { set timing $label }
            if {[logic::settled_input $cell $event] &&
                ($energy eq "" || $total > [dict get $delays $energy])} { set energy $label }
        }
        if {$energy eq ""} {
            fail "[dict get $cell name]: no $edge arc event from a settled state"
        }
        dict set selection $edge [dict create timing $timing energy $energy delays $delays]
    }
    return [list $selection $results]
}

# Energies of a booked group at each slew: the sum of its terms, each
# term's energy read by energy_of (a command prefix called with the
# label and slew), at the slew of the table or at the term's own slew
# where it names one. Terms that make the sum negative where the first
# term alone is not are an error, unless negative is allowed (an output
# table that takes a flip back).
proc egwatt::booked_energies {where terms energy_of slews {negative forbidden}} {
    return [lmap slew $slews {
        set sum 0.0
        set first ""
        foreach term $terms {
            lassign $term label sign at
            if {$at ne "" && ![string is double -strict $at]} {
                fail "$where: term $label is read at slew '$at'"
            }
            set read [expr {$at eq "" ? $slew : $at}]
            set value [expr {$sign * [{*}$energy_of $label $read]}]
            if {$first eq ""} { set first $value }
            set sum [expr {$sum + $value}]
        }
        if {$negative ne "allowed" && [llength $terms] > 1 && $sum < 0 && $first >= 0} {
            fail "$where books an excess to a negative energy ([format %.4f $sum] fJ at $slew ps)"
        }
        set sum
    }]
}

# Clock slew at which the excess terms of a group are read: the slew of
# the index whose sum differs least, at worst, from the sums at every
# slew of the index. The first such slew wins a tie.
proc egwatt::clock_slew {terms energy_of slews} {
    set sums [booked_energies "clock slew" $terms $energy_of $slews allowed]
    set best ""
    foreach slew $slews sum $sums {
        set worst 0.0
        foreach other $sums {
            set worst [expr {max($worst, abs($sum - $other))}]
        }
        if {$best eq "" || $worst < $best_worst} {
            set best $slew
            set best_worst $worst
        }
    }
    if {$best eq ""} {
        fail "clock slew of no slews"
    }
    return $best
}

# Energy of a term's event at a load and slew from the results. A held
# event is measured at the held load only, because no output moves.
proc egwatt::result_energy {results by_label held_load load label slew} {
    set event [dict get $by_label $label]
    if {[dict get $event kind] eq "held"} {
        set load $held_load
    }
    set point [bench::point_label $event $slew $load]
    if {![dict exists $results $point energy]} {
        fail "no result of $point"
    }
    return [dict get $results $point energy]
}

egwatt::define_cmd_args characterize_power {-cell CELL -corner CORNER}
proc egwatt::characterize_power {args} {
    variable capacitance_slew_ps
    parse_key_args characterize_power args keys {-cell -corner} flags {}
    need characterize_power keys {-cell -corner}
    set cell [cell $keys(-cell)]
    set name [dict get $cell name]
    if {[dict get $cell kind] ni {ff clock_gate} || [llength [dict get $cell outputs]] != 1} {
        fail "characterize_power: $name is a [dict get $cell kind] cell with outputs {[dict get $cell outputs]}; only flip-flops and clock gates with one output are written so far"
    }
    set events [logic::events $cell]
    set arc_events [arc_events $cell $events]
    set corner [corner $keys(-corner)]
    set corner_name [dict get $corner name]
    confirm_cells [list $name]
    set netlist [prepare_netlist $name]
    set header [dict get $corner header]
    set vdd [dict get $corner vdd]
    session::use $name $corner_name
    session::reset_work

    # leakage per when-state
    progress $name $corner_name "leakage"
    set leakage [leakage::operating_points $corner $cell]

    # step by the halving test, also on the edges after returning data
    # edges
    progress $name $corner_name "step"
    set step [bench::choose_step $corner $cell $netlist $leakage [concat $events [logic::returns $cell $events]]]
    set step_ps [dict get $step step_ps]
    set measure [list bench::measure_points $corner $cell $netlist]
    set measure_step [list apply {{measure step leakage name points} {
        {*}$measure $name $points $step $leakage
    } ::egwatt} $measure $step_ps $leakage]

    # side states, then arcs over slew and load
    progress $name $corner_name "arcs"
    set slews [dict get $header slews]
    set loads [dict get $header loads]
    lassign [side_states $cell $arc_events $slews $loads $measure_step] sides results
    set chosen [dict create]
    dict for {edge list} $arc_events {
        foreach event $list {
            if {[dict get $event label] in [list [dict get $sides $edge timing] [dict get $sides $edge energy]]} {
                dict set chosen [dict get $event label] $event
            }
        }
    }
    set arc_list [dict values $chosen]
    set results [dict merge $results [{*}$measure_step arcs [event_grid $arc_list $slews $loads]]]
    set added [refine_grid arcs $arc_list {delay slew energy} $measure_step slews loads results]
    set arcs [dict create slews $slews loads $loads sides $sides \
                  related [dict get [lindex [dict get $arc_events rise] 0] pin] \
                  output [lindex [dict get $cell outputs] 0]]
    foreach edge {rise fall} {
        set timing [dict get $chosen [dict get $sides $edge timing]]
        set energy [dict get $chosen [dict get $sides $edge energy]]
        dict set arcs $edge event [dict get $timing label]
        dict set arcs $edge energy_event [dict get $energy label]
        foreach field {delay slew} {
            dict set arcs $edge $field [grid_rows $results $timing $slews $loads $field]
        }
        foreach field {energy peak_ma} {
            dict set arcs $edge $field [grid_rows $results $energy $slews $loads $field]
        }
    }

    # output tables: the arc energy event, less the flips that its clock
    # groups book, those read at the held load
    set booking [logic::bookings $cell $events \
                     [dict create rise [dict get $sides rise energy] fall [dict get $sides fall energy]]]
    set by_label [dict create]
    foreach event [concat $events [dict get $booking after]] {
        dict set by_label [dict get $event label] $event
    }
    set held_load [lindex $loads 0]

    # A flip booked on a clock group is read at its longest window,
    # because the output table that takes it back is a fifth of its
    # size, and the tail that the window rule may leave of the flip is a
    # few percent of that table (doc/method.rst section 3).
    set longest {}
    dict for {key group} [dict get $booking groups] {
        if {[dict get $group event] ne [dict get $group settled]} {
            lappend longest [dict get $group event]
            dict set by_label [dict get $group event] read longest
        }
    }

    # A returning data edge's group is read at its longest window, every
    # term of it, because each excess is the difference of two edges
    # several times its size, and their tails beyond the window rule
    # differ (Egwatt Characterisation Method, section 3).
    foreach event [dict get $booking after] {
        lappend longest [dict get $event label]
        if {[dict exists $event via]} {
            lappend longest [dict get $event via label]
            dict set by_label [dict get $event via label] read longest
        }
    }
    foreach edge {rise fall} {
        set terms [dict get $booking outputs $edge]
        dict set arcs $edge terms $terms
        set flips [lmap term [lrange $terms 1 end] {dict get $by_label [lindex $term 0]}]
        if {[llength $flips] == 0} { continue }
        set results [dict merge $results [{*}$measure_step held [event_grid $flips $slews [list $held_load]]]]
        dict set arcs $edge energy [lmap slew $slews {
            lmap load $loads {
                lindex [booked_energies "$name at $corner_name: [dict get $arcs output] $edge at $load fF" $terms \
                            [list result_energy $results $by_label $held_load $load] [list $slew] allowed] 0
            }
        }]
    }

    # held events over slew at the first load, each group booked as the
    # sum of its terms; excess terms at one clock slew of the index
    progress $name $corner_name "held events"
    set held [dict create]
    dict for {key group} [dict get $booking groups] {
        lassign $key pin when edge
        # the levels of the settled event, in which the group is charged
        set event [dict get $by_label [dict get $group event]]
        set settled [dict get $by_label [dict get $group settled]]
        set entry [dict create kind [dict get $group kind] event [dict get $group event] \
                       settled [dict get $group settled] \
                       before [dict get $settled before] after [dict get $settled after]]
        if {[dict get $group kind] eq "arc"} {
            dict set entry arc [dict get $event switches]
            dict set held $pin $when $edge $entry
            continue
        }
        set terms [dict get $group terms]
        set own {}
        set excess {}
        foreach term $terms {
            if {[lindex $term 2] eq "clock"} {
                lappend excess [lrange $term 0 1]
            } else {
                lappend own $term
            }
        }
        set term_events [lmap term $own {dict get $by_label [lindex $term 0]}]
        set event_slews $slews
        set event_loads [list $held_load]
        set points [{*}$measure_step held [event_grid $term_events $event_slews $event_loads]]
        lappend added {*}[refine_grid held $term_events {energy} $measure_step event_slews event_loads points]
        if {[llength $excess] > 0} {
            set excess_events [lmap term $excess {dict get $by_label [lindex $term 0]}]
            set header_slews [dict get $header slews]
            set points [dict merge $points [{*}$measure_step held [event_grid $excess_events $header_slews $event_loads]]]
            set at [clock_slew $excess [list result_energy $points $by_label $held_load $held_load] $header_slews]
            set terms [concat $own [lmap term $excess {list {*}$term $at}]]
            dict set entry clock_slew $at
        }
        set energy_of [list result_energy $points $by_label $held_load $held_load]
        set results [dict merge $results $points]
        dict set entry load $held_load
        dict set entry slews $event_slews
        dict set entry terms $terms
        dict set entry armed [dict get $group armed]
        dict set entry energy [booked_energies "$name at $corner_name: $pin $edge under $when" \
                                   $terms $energy_of $event_slews]
        dict set entry peak_ma [lmap slew $event_slews {
            dict get $points [bench::point_label $event $slew $held_load] peak_ma
        }]
        dict set held $pin $when $edge $entry
    }

    progress $name $corner_name "capacitance"
    set capacitance [bench::capacitance $corner $cell $netlist $capacitance_slew_ps $step_ps $events]

    set model [dict create cell $name corner $corner_name vdd $vdd \
                   temp [dict get $corner temp] step $step leakage $leakage added $added \
                   capacitance $capacitance arcs $arcs held $held longest $longest \
                   unbooked [dict get $booking unbooked] points $results]
    write_atomic [model_file $corner_name $name] $model
    session::finish
    session::write_work characterize $corner_name $name
    progress $name $corner_name "done"
    return $model
}

# One line as each stage of a characterisation starts; each bench
# prints its own lines (session::progress).
proc egwatt::progress {cell corner what} {
    puts "[clock format [clock seconds] -format %H:%M:%S] $cell $corner: $what"
    flush stdout
}
