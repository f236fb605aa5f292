# ----------------------------------------------------------------------
# bench.tcl      arc and capacitance benches, step and retries
# ----------------------------------------------------------------------

namespace eval egwatt::bench {
    # measured edge of the arc bench
    variable edge_ps        50.0
    # first step tried by the halving test, and the halvings allowed
    variable first_step_ps  2.0
    variable step_halvings  3
    # halving test bounds
    variable step_energy_fj 0.005
    variable step_delay_ps  0.1
    # retry ladder for a point that aborts: {step factor, extra options}
    variable ladder {
        {0.5  ""}
        {0.5  "vntol=1e-7 chgtol=1e-16"}
        {0.25 "vntol=1e-7 chgtol=1e-16"}
    }
}

proc egwatt::bench::format_number {value} {
    return [format %.6g $value]
}

# ----------------------------------------------------------------------
# Event bench
# ----------------------------------------------------------------------

# A point of the event bench: one event of logic::events at one input
# slew and output load. An arc point measures the output that switches.
proc egwatt::bench::event_point {label event slew_ps load_ff} {
    set point [dict create label $label event $event slew $slew_ps load $load_ff \
                   output "" output_edge "" rises 0]
    if {[dict get $event kind] eq "arc"} {
        lassign [dict get $event switches] output output_edge
        dict set point output $output
        dict set point output_edge $output_edge
        dict set point rises [expr {$output_edge eq "rise"}]
    }
    return $point
}

# Label of a table point: event, slew and load.
proc egwatt::bench::point_label {event slew load} {
    return "[dict get $event label]_s[format %g $slew]_l[format %g $load]"
}

# Input sources of an event: every input at its level in the state
# before the edge, and the edge pin's ramp, from the state writer's
# per-pin generation.
proc egwatt::bench::event_sources {cell event vdd} {
    set pin [dict get $event pin]
    set low 0
    set high "{vdd}"
    if {[dict get $event edge] eq "rise"} {
        set ramp "pwl(0 $low {tedge} $low {tedge+slew/0.8} $high)"
    } else {
        set ramp "pwl(0 $high {tedge} $high {tedge+slew/0.8} $low)"
    }
    return [egwatt::leakage::state_sources $cell [dict create values [dict get $event before]] \
                $vdd [dict create $pin $ramp]]
}

# Control lines for one point, at a fixed maximum step.
proc egwatt::bench::event_lines {point vdd outputs step_ps {windows 4}} {
    variable edge_ps
    set f format_number
    set event [dict get $point event]
    set pin [string tolower [dict get $event pin]]
    set slew [dict get $point slew]
    set open [expr {$edge_ps - $egwatt::power::open_before_ps}]
    set lengths [lrange [egwatt::power::window_lengths [egwatt::power::base_window $slew [dict get $point load]]] 0 $windows]
    set stop [expr {$open + [lindex $lengths end]}]
    set half [expr {$vdd / 2.0}]
    set td [expr {$edge_ps - 1.0}]

    set lines {}
    lappend lines "echo \"point = [dict get $point label]\""
    lappend lines "alterparam slew = [$f $slew]p"
    lappend lines "alterparam cload = [$f [dict get $point load]]f"
    lappend lines "reset"
    lappend lines "tran [$f $step_ps]p [$f $stop]p 0 [$f $step_ps]p"
    lappend lines "meas tran tin when v($pin)=[$f $half] [dict get $event edge]=1 td=[$f $td]p"

    # delay and slew only where an output switches
    if {[dict get $point output] ne ""} {
        set output [string tolower [dict get $point output]]
        set output_edge [dict get $point output_edge]
        lappend lines "meas tran tout when v($output)=[$f $half] $output_edge=1 td=[$f $td]p"
        lappend lines "meas tran tlow when v($output)=[$f [expr {0.1 * $vdd}]] $output_edge=1 td=[$f $td]p"
        lappend lines "meas tran thigh when v($output)=[$f [expr {0.9 * $vdd}]] $output_edge=1 td=[$f $td]p"
    }
    set k 0
    foreach length $lengths {
        lappend lines "meas tran q$k integ i(vdd) from=[$f $open]p to=[$f [expr {$open + $length}]]p"
        incr k
    }
    lappend lines "meas tran imin min i(vdd) from=[$f $open]p to=[$f $stop]p"
    foreach output $outputs {
        set output [string tolower $output]
        lappend lines "meas tran before_$output find v($output) at=[$f $open]p"
        # read the end state just inside the last time point
        lappend lines "meas tran after_$output find v($output) at=[$f [expr {$stop - 0.5 * $step_ps}]]p"
        lappend lines "meas tran low_$output min v($output) from=[$f $open]p to=[$f $stop]p"
        lappend lines "meas tran high_$output max v($output) from=[$f $open]p to=[$f $stop]p"
    }
    return [join $lines "\n"]
}

# Reads one point of a record into energy and peak current, and delay
# and slew where an output switches, with the convention of power.tcl.
# Leakage in pW of the states before and after the event.
proc egwatt::bench::event_result {record point vdd before_pw after_pw} {
    variable edge_ps
    set label [dict get $point label]
    set where "[dict get $record bench] point $label"
    set value [list egwatt::measure::value $record $label]
    set event [dict get $point event]

    # every output in its state on both sides of the event
    set excursion 0.0
    foreach output [dict get $event outputs] {
        set name [string tolower $output]
        set start [{*}$value before_$name]
        set end [{*}$value after_$name]
        set start_level [expr {[dict get $event before $output] ? $vdd : 0.0}]
        set end_level [expr {[dict get $event after $output] ? $vdd : 0.0}]
        if {abs($start - $start_level) > 0.1 * $vdd || abs($end - $end_level) > 0.1 * $vdd} {
            egwatt::fail "$where: $output went from $start V to $end V, expected $start_level V to $end_level V"
        }
        if {[dict get $event before $output] == [dict get $event after $output]} {
            set excursion [expr {max($excursion, abs([{*}$value high_$name] - $start_level),
                                     abs([{*}$value low_$name] - $start_level))}]
        }
    }

    set tin [expr {1e12 * [{*}$value tin]}]
    set result [dict create]
    if {[dict get $point output] ne ""} {
        dict set result delay [expr {1e12 * [{*}$value tout] - $tin}]
        dict set result slew [expr {1e12 * abs([{*}$value tlow] - [{*}$value thigh])}]
    }

    # energy by the window rule
    set open [expr {$edge_ps - $egwatt::power::open_before_ps}]
    set lengths [egwatt::power::window_lengths [egwatt::power::base_window [dict get $point slew] [dict get $point load]]]
    # The rule is applied to the internal energy, so that the load's
    # C V^2 of a rising output does not loosen its relative bound.
    set vdd_energies {}
    set energies {}
    set k 0
    while {[dict exists $record points $label values q$k]} {
        set length [lindex $lengths $k]
        set vdd_energy [expr {-1e15 * $vdd * [{*}$value q$k]}]
        set leakage [egwatt::power::leakage_energy $open [expr {$open + $length}] $tin $before_pw $after_pw]
        lappend vdd_energies $vdd_energy
        lappend energies [egwatt::power::internal_energy $vdd_energy $leakage \
                              [dict get $point load] $vdd [dict get $point rises]]
        incr k
    }
    # An arc's window must converge, because a current that has fallen to
    # a small share of its peak can still be the load charging its last
    # millivolts. A held event may also close once the supply current
    # has settled into the slow tail of nodes held by off transistors.
    set peak_ma [expr {-1e3 * [{*}$value imin]}]
    set settled {}
    if {[dict get $point output] eq ""} {
        set settled [egwatt::power::settled_extensions $energies $lengths $vdd $peak_ma]
    }
    set close [egwatt::power::close_window $energies $where $settled]
    set closing [dict get $close index]
    set length [lindex $lengths $closing]
    set leakage [egwatt::power::leakage_energy $open [expr {$open + $length}] $tin $before_pw $after_pw]

    return [dict merge $result [dict create energy [lindex $energies $closing] \
                vdd_energy [lindex $vdd_energies $closing] leakage_energy $leakage window $length \
                half $tin open $open closing $closing closed_by [dict get $close reason] \
                record [dict get $record key] peak_ma $peak_ma excursion $excursion \
                before_pw $before_pw after_pw $after_pw]]
}

# Writes a settled state as .nodeset cards, from the leakage bench's
# state writer at no load. Values name the pins of the state's when
# ({CLK 0 D 1 QN 0}). A state is written once per process. Returns the
# file.
proc egwatt::bench::state_nodeset {corner cell netlist values} {
    variable nodesets
    set vdd [dict get $corner vdd]
    set output [lindex [dict get $cell outputs] 0]
    set found {}
    foreach state [egwatt::leakage::states $cell] {
        set same 1
        dict for {pin level} [dict get $state values] {
            if {![dict exists $values $pin] || [dict get $values $pin] != $level} { set same 0 }
        }
        if {$same} { lappend found $state }
    }
    if {[llength $found] != 1} {
        egwatt::fail "state writer: [dict get $cell name] has [llength $found] states for {$values}"
    }
    set state [lindex $found 0]
    set name "state_[string tolower [dict get $state label]]"
    set run_dir [file join $egwatt::build runs [dict get $cell name] [dict get $corner name] $name]
    set nodeset [file join $run_dir state.nodeset]
    if {[info exists nodesets($nodeset)] && [file exists $nodeset]} {
        return $nodeset
    }
    file mkdir $run_dir
    set stop [egwatt::leakage::writer_stop_ps]
    set fields [egwatt::deck_fields $corner $cell $netlist]
    dict set fields WHEN [dict get $state when]
    dict set fields OUTPUT [string tolower $output]
    dict set fields INPUTS [egwatt::leakage::writer_sources $cell $state $vdd]
    dict set fields STOP [format_number $stop]
    dict set fields FILE state.ic
    set deck_file [file join $run_dir state.sp]
    set log_file [file join $run_dir state.log]
    file delete [file join $run_dir state.ic]
    egwatt::write_atomic $deck_file [egwatt::render_deck state.sp $fields]
    set status [egwatt::ngspice $run_dir $deck_file $log_file message]
    set record [egwatt::measure::parse [egwatt::read_text $log_file]]
    dict set record bench $name
    if {$status != 0 || [llength [dict get $record errors]] > 0} {
        egwatt::fail "state writer in $run_dir failed: $message [dict get $record errors]"
    }
    set out [egwatt::measure::value $record state vout]
    set want [expr {[dict get $state values $output] ? $vdd : 0.0}]
    if {abs($out - $want) > 0.1 * $vdd} {
        egwatt::fail "state writer in $run_dir left the output at $out V, expected $want V"
    }
    set file [file join $run_dir state.ic]
    if {![file exists $file]} {
        egwatt::fail "state writer in $run_dir wrote no node file"
    }
    egwatt::write_atomic $nodeset [string map {".ic " ".nodeset "} [egwatt::read_text $file]]
    set nodesets($nodeset) 1
    return $nodeset
}

# Deck of one event's points, starting from the given node file.
proc egwatt::bench::event_deck {corner cell netlist event points step_ps options windows nodeset} {
    variable edge_ps
    set vdd [dict get $corner vdd]
    set outputs [dict get $cell outputs]
    set fields [egwatt::deck_fields $corner $cell $netlist]
    dict set fields OPTIONS [string trim "[dict get $fields OPTIONS] $options"]
    dict set fields NODESET $nodeset
    dict set fields EVENT [dict get $event label]
    dict set fields SOURCES [event_sources $cell $event $vdd]
    dict set fields LOADS [join [lmap output $outputs {string cat "c$output $output 0 {cload}"}] "\n"]
    dict set fields TEDGE "[format_number $edge_ps]p"
    set body {}
    foreach point $points {
        if {[dict get $point event label] ne [dict get $event label]} {
            egwatt::fail "point [dict get $point label] is not a point of event [dict get $event label]"
        }
        lappend body [event_lines $point $vdd $outputs $step_ps $windows]
    }
    dict set fields POINTS [join $body "\n\n"]
    return [egwatt::render_deck event.sp $fields]
}

# Runs points of one event in one session at one step and option set;
# returns the record.
proc egwatt::bench::run_event {corner cell netlist name event points step_ps options windows} {
    set nodeset [state_nodeset $corner $cell $netlist [dict get $event before]]
    set deck [event_deck $corner $cell $netlist $event $points $step_ps $options $windows $nodeset]
    set tag "$name.[dict get $event label]"
    set run_dir [file join $egwatt::build runs [dict get $cell name] [dict get $corner name] $tag]
    return [egwatt::run_session $tag $deck $run_dir \
                [list [dict get $corner model_file] $netlist $nodeset]]
}

# Leakage (pW) of the settled states on both sides of an event.
proc egwatt::bench::event_leakage {cell leakage event} {
    set pins [concat [dict get $cell inputs] [dict get $cell outputs]]
    set result {}
    foreach side {before after} {
        set when [egwatt::logic::when $pins [dict get $event $side]]
        if {![dict exists $leakage $when]} {
            egwatt::fail "no leakage for state $when of [dict get $cell name]"
        }
        lappend result [dict get $leakage $when total_pw]
    }
    return $result
}

# Measures points with the retry ladder, one session per event; returns
# label -> result, with the setting of each.
proc egwatt::bench::measure_points {corner cell netlist name points step_ps leakage} {
    variable ladder
    set vdd [dict get $corner vdd]
    set results [dict create]
    set pending $points
    set rung 0
    set settings [list [list 1.0 ""]]
    lappend settings {*}$ladder
    foreach setting $settings {
        lassign $setting factor options
        if {[llength $pending] == 0} { break }
        set step [expr {$step_ps * $factor}]
        set tag [expr {$rung == 0 ? $name : "$name.retry$rung"}]
        set failed {}
        set events [dict create]
        foreach point $pending {
            dict lappend events [dict get $point event label] $point
        }
        dict for {label group} $events {
            set event [dict get [lindex $group 0] event]
            lassign [event_leakage $cell $leakage $event] before_pw after_pw
            set record [run_event $corner $cell $netlist $tag $event $group $step $options 1]
            set open_points {}
            set outcome [dict create]
            foreach point $group {
                set status [catch {event_result $record $point $vdd $before_pw $after_pw} result]
                if {$status != 0 && [string match "*did not close*" $result]} {
                    lappend open_points $point
                } else {
                    dict set outcome [dict get $point label] [list $status $result]
                }
            }

            # longer windows for the points still open, in one session;
            # a window still open then is an error
            if {[llength $open_points] > 0} {
                set long [run_event $corner $cell $netlist $tag.long $event $open_points $step $options 5]
                foreach point $open_points {
                    set status [catch {event_result $long $point $vdd $before_pw $after_pw} result]
                    if {$status != 0 && [string match "*did not close*" $result]} {
                        egwatt::fail $result
                    }
                    dict set outcome [dict get $point label] [list $status $result]
                }
            }

            foreach point $group {
                lassign [dict get $outcome [dict get $point label]] status result
                if {$status == 0} {
                    dict set result step_ps $step
                    dict set result options $options
                    dict set results [dict get $point label] $result
                } else {
                    lappend failed $point
                    set reason([dict get $point label]) $result
                }
            }
        }
        set pending $failed
        incr rung
    }
    if {[llength $pending] > 0} {
        set labels [lmap point $pending {dict get $point label}]
        set first [lindex $labels 0]
        egwatt::fail "[dict get $cell name] at [dict get $corner name]: $name points [join $labels {, }] failed after the retry ladder ($reason($first))"
    }
    return $results
}

# Halving test: at one point of each arc event the step is halved until
# energy and delay move by less than the bounds; returns the step.
proc egwatt::bench::choose_step {corner cell netlist leakage events} {
    variable first_step_ps
    variable step_halvings
    variable step_energy_fj
    variable step_delay_ps
    set header [dict get $corner header]
    set slew [lindex [dict get $header slews] 0]
    set load [lindex [dict get $header loads] end]
    set arcs [lmap event $events {
        if {[dict get $event kind] ne "arc"} { continue }
        set event
    }]
    if {[llength $arcs] == 0} {
        egwatt::fail "[dict get $cell name]: no arc event for the halving test"
    }
    set step $first_step_ps
    set trials {}
    for {set halving 0} {$halving <= $step_halvings} {incr halving} {
        set coarse_points {}
        set fine_points {}
        set i 0
        foreach event $arcs {
            lappend coarse_points [event_point coarse_$i $event $slew $load]
            lappend fine_points [event_point fine_$i $event $slew $load]
            incr i
        }
        set worst_energy 0.0
        set worst_delay 0.0
        set coarse [measure_points $corner $cell $netlist step[format_number $step] \
                        $coarse_points $step $leakage]
        set fine [measure_points $corner $cell $netlist step[format_number [expr {$step / 2}]] \
                      $fine_points [expr {$step / 2}] $leakage]
        set rescued 0
        for {set i 0} {$i < [llength $arcs]} {incr i} {
            set a [dict get $coarse coarse_$i]
            set b [dict get $fine fine_$i]
            if {[dict get $a step_ps] != $step || [dict get $b step_ps] != $step / 2.0} {
                set rescued 1
            }
            set worst_energy [expr {max($worst_energy, abs([dict get $a energy] - [dict get $b energy]))}]
            set worst_delay [expr {max($worst_delay, abs([dict get $a delay] - [dict get $b delay]))}]
        }
        # a point that needed the retry ladder does not test this step
        lappend trials [dict create step_ps $step energy_fj $worst_energy delay_ps $worst_delay retried $rescued]
        if {!$rescued && $worst_energy < $step_energy_fj && $worst_delay < $step_delay_ps} {
            return [dict create step_ps $step trials $trials slew $slew load $load]
        }
        set step [expr {$step / 2.0}]
    }
    egwatt::fail "[dict get $cell name] at [dict get $corner name]: no step met the halving test ($trials)"
}

# ----------------------------------------------------------------------
# Capacitance bench
# ----------------------------------------------------------------------

# Pin capacitance (fF) by charge over swing, rise and fall, with the
# outputs held. The cases are the held rise events of the event table
# whose fall from the state after returns to the state before with the
# outputs held too. The greatest over the cases is kept.
proc egwatt::bench::capacitance_cases {events} {
    set held [dict create]
    foreach event $events {
        if {[dict get $event kind] eq "held"} {
            dict set held [list [dict get $event pin] [dict get $event edge] [dict get $event before]] $event
        }
    }
    set cases {}
    foreach event $events {
        if {[dict get $event kind] ne "held" || [dict get $event edge] ne "rise"} { continue }
        set back [list [dict get $event pin] fall [dict get $event after]]
        if {[dict exists $held $back] && [dict get $held $back after] eq [dict get $event before]} {
            lappend cases $event
        }
    }
    return $cases
}

proc egwatt::bench::capacitance {corner cell netlist slew_ps step_ps events} {
    set vdd [dict get $corner vdd]
    set output [string tolower [lindex [dict get $cell outputs] 0]]
    set ramp [expr {$slew_ps / 0.8}]
    set rise_at 50.0
    set fall_at [expr {$rise_at + $ramp + 250.0}]
    set stop [expr {$fall_at + $ramp + 250.0}]
    set f format_number
    set edges "pwl(0 0 [$f $rise_at]p 0 [$f [expr {$rise_at + $ramp}]]p [$f $vdd] [$f $fall_at]p [$f $vdd] [$f [expr {$fall_at + $ramp}]]p 0)"

    set cases [capacitance_cases $events]
    set result [dict create]
    foreach pin [dict get $cell inputs] {
        if {[llength [lsearch -all -index 0 [lmap event $cases {list [dict get $event pin]}] $pin]] == 0} {
            egwatt::fail "capacitance: [dict get $cell name] has no state in which $pin rises and falls with the outputs held"
        }
    }
    foreach event $cases {
        set pin [dict get $event pin]
        set label "cap_[dict get $event label]"
        set nodeset [state_nodeset $corner $cell $netlist [dict get $event before]]
        set fields [egwatt::deck_fields $corner $cell $netlist]
        dict set fields NODESET $nodeset
        dict set fields OUTPUT $output
        dict set fields LABEL $label
        dict set fields PIN [string tolower $pin]
        dict set fields STEP "[$f $step_ps]p"
        dict set fields STOP "[$f $stop]p"
        dict set fields RISE_FROM "[$f [expr {$rise_at - 10.0}]]p"
        dict set fields RISE_TO "[$f [expr {$fall_at - 10.0}]]p"
        dict set fields FALL_FROM "[$f [expr {$fall_at - 10.0}]]p"
        dict set fields FALL_TO "[$f $stop]p"
        dict set fields SOURCES [egwatt::leakage::state_sources $cell \
                                     [dict create values [dict get $event before]] $vdd [dict create $pin $edges]]
        set deck [egwatt::render_deck cap.sp $fields]
        set run_dir [file join $egwatt::build runs [dict get $cell name] [dict get $corner name] $label]
        set record [egwatt::run_session $label $deck $run_dir \
                        [list [dict get $corner model_file] $netlist $nodeset]]
        set value [list egwatt::measure::value $record $label]
        if {[{*}$value outmax] - [{*}$value outmin] > 0.1 * $vdd} {
            egwatt::fail "$label: output moved from [{*}$value outmin] V to [{*}$value outmax] V, it must hold"
        }
        # charge into the pin: the source current is negative while it drives
        set rise [expr {-1e15 * [{*}$value qrise] / $vdd}]
        set fall [expr {1e15 * [{*}$value qfall] / $vdd}]
        dict set result cases $label [dict create pin $pin rise $rise fall $fall]
        foreach edge {rise fall} {
            set value_ff [set $edge]
            if {![dict exists $result $pin $edge] || $value_ff > [dict get $result $pin $edge]} {
                dict set result $pin $edge $value_ff
                dict set result $pin ${edge}_case $label
            }
        }
    }
    return $result
}
