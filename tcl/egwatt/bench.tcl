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
# Arc bench
# ----------------------------------------------------------------------

# A point of the arc bench: edge is rise or fall of the output.
proc egwatt::bench::arc_point {label edge slew_ps load_ff} {
    return [dict create label $label edge $edge slew $slew_ps load $load_ff]
}

# Control lines for one arc point, at a fixed maximum step.
proc egwatt::bench::arc_lines {point vdd output step_ps {windows 4}} {
    variable edge_ps
    set f format_number
    set slew [dict get $point slew]
    set ramp [expr {$slew / 0.8}]
    set output_edge [dict get $point edge]
    set open [expr {$edge_ps - $egwatt::power::open_before_ps}]
    set lengths [lrange [egwatt::power::window_lengths [egwatt::power::base_window $slew [dict get $point load]]] 0 $windows]
    set stop [expr {$open + [lindex $lengths end]}]
    set half [expr {$vdd / 2.0}]
    set low [expr {0.1 * $vdd}]
    set high [expr {0.9 * $vdd}]
    set td [expr {$edge_ps - 1.0}]

    set lines {}
    lappend lines "echo \"point = [dict get $point label]\""
    lappend lines "alterparam slew = [$f $slew]p"
    lappend lines "alterparam cload = [$f [dict get $point load]]f"
    lappend lines "reset"
    lappend lines "tran [$f $step_ps]p [$f $stop]p 0 [$f $step_ps]p"
    lappend lines "meas tran tin when v(clk)=[$f $half] rise=1 td=[$f $td]p"
    lappend lines "meas tran tout when v($output)=[$f $half] $output_edge=1 td=[$f $td]p"
    lappend lines "meas tran tlow when v($output)=[$f $low] $output_edge=1 td=[$f $td]p"
    lappend lines "meas tran thigh when v($output)=[$f $high] $output_edge=1 td=[$f $td]p"
    set k 0
    foreach length $lengths {
        lappend lines "meas tran q$k integ i(vdd) from=[$f $open]p to=[$f [expr {$open + $length}]]p"
        incr k
    }
    lappend lines "meas tran imin min i(vdd) from=[$f $open]p to=[$f $stop]p"
    lappend lines "meas tran vbefore find v($output) at=[$f $open]p"
    # read the end state just inside the last time point
    lappend lines "meas tran vafter find v($output) at=[$f [expr {$stop - 0.5 * $step_ps}]]p"
    return [join $lines "\n"]
}

# Reads one arc point of a record into delay, slew, energy and peak
# current, with the convention of power.tcl. Leakage in pW by when.
proc egwatt::bench::arc_result {record point vdd before_pw after_pw} {
    variable edge_ps
    set label [dict get $point label]
    set where "[dict get $record bench] point $label"
    set value [list egwatt::measure::value $record $label]
    set edge [dict get $point edge]

    # output state on both sides of the event
    set before [{*}$value vbefore]
    set after [{*}$value vafter]
    set start_level [expr {$edge eq "fall" ? $vdd : 0.0}]
    set end_level [expr {$edge eq "fall" ? 0.0 : $vdd}]
    if {abs($before - $start_level) > 0.1 * $vdd || abs($after - $end_level) > 0.1 * $vdd} {
        egwatt::fail "$where: output went from $before V to $after V, expected $start_level V to $end_level V"
    }

    # timing
    set tin [expr {1e12 * [{*}$value tin]}]
    set delay [expr {1e12 * [{*}$value tout] - $tin}]
    set slew [expr {1e12 * abs([{*}$value tlow] - [{*}$value thigh])}]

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
                              [dict get $point load] $vdd [expr {$edge eq "rise"}]]
        incr k
    }
    set closing [egwatt::power::closing_window $energies $where]
    set length [lindex $lengths $closing]
    set leakage [egwatt::power::leakage_energy $open [expr {$open + $length}] $tin $before_pw $after_pw]
    set vdd_energy [lindex $vdd_energies $closing]
    set internal [lindex $energies $closing]

    return [dict create delay $delay slew $slew energy $internal \
                vdd_energy $vdd_energy leakage_energy $leakage window $length \
                half $tin open $open closing $closing record [dict get $record key] peak_ma [expr {-1e3 * [{*}$value imin]}] \
                before_pw $before_pw after_pw $after_pw]
}

# Writes a settled state as .nodeset cards, from the leakage bench's
# state writer at no load. Values name the inputs and the stored value
# ({CLK c D d IQ q}). Returns the file.
proc egwatt::bench::state_nodeset {corner cell netlist values} {
    set vdd [dict get $corner vdd]
    set output [lindex [dict get $cell outputs] 0]
    lassign [dict get $cell state] stored
    set found {}
    foreach state [egwatt::leakage::states $cell] {
        set same [expr {[dict get $state stored] == [dict get $values $stored]}]
        foreach pin [dict get $cell inputs] {
            if {[dict get $state values $pin] != [dict get $values $pin]} { set same 0 }
        }
        if {$same} { lappend found $state }
    }
    if {[llength $found] != 1} {
        egwatt::fail "state writer: [dict get $cell name] has [llength $found] states for {$values}"
    }
    set state [lindex $found 0]
    set name "state_[string tolower [dict get $state label]]"
    set run_dir [file join $egwatt::build runs [dict get $cell name] [dict get $corner name] $name]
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
    set nodeset [file join $run_dir state.nodeset]
    egwatt::write_atomic $nodeset [string map {".ic " ".nodeset "} [egwatt::read_text $file]]
    return $nodeset
}

# Runs arc points of one output edge in one session at one step and
# option set; returns the record.
proc egwatt::bench::run_arcs {corner cell netlist name edge points step_ps options windows} {
    set vdd [dict get $corner vdd]
    set output [lindex [dict get $cell outputs] 0]
    set d [expr {$edge eq "fall" ? 1 : 0}]
    set nodeset [state_nodeset $corner $cell $netlist [dict create CLK 0 D $d IQ [expr {!$d}]]]
    set fields [egwatt::deck_fields $corner $cell $netlist]
    dict set fields OPTIONS [string trim "[dict get $fields OPTIONS] $options"]
    dict set fields OUTPUT $output
    dict set fields NODESET $nodeset
    dict set fields DLEVEL [format_number [expr {$edge eq "fall" ? $vdd : 0.0}]]
    dict set fields TEDGE "[format_number $egwatt::bench::edge_ps]p"
    set body {}
    foreach point $points {
        if {[dict get $point edge] ne $edge} {
            egwatt::fail "arc point [dict get $point label] is not a $edge point"
        }
        lappend body [arc_lines $point $vdd [string tolower $output] $step_ps $windows]
    }
    dict set fields POINTS [join $body "\n\n"]
    set deck [egwatt::render_deck arc.sp $fields]
    set run_dir [file join $egwatt::build runs [dict get $cell name] [dict get $corner name] $name.$edge]
    return [egwatt::run_session $name.$edge $deck $run_dir \
                [list [dict get $corner model_file] $netlist $nodeset]]
}

# Leakage (pW) of the settled states on both sides of an arc event.
proc egwatt::bench::arc_leakage {cell leakage edge} {
    set inputs [dict get $cell inputs]
    set outputs [dict get $cell outputs]
    set d [expr {$edge eq "fall" ? 1 : 0}]
    set before [dict create CLK 0 D $d QN $d]
    set after [dict create CLK 1 D $d QN [expr {!$d}]]
    set pins [concat $inputs $outputs]
    set result {}
    foreach values [list $before $after] {
        set when [egwatt::logic::when $pins $values]
        if {![dict exists $leakage $when]} {
            egwatt::fail "no leakage for state $when of [dict get $cell name]"
        }
        lappend result [dict get $leakage $when total_pw]
    }
    return $result
}

# Measures arc points with the retry ladder; returns label -> result,
# with the setting of each.
proc egwatt::bench::measure_arcs {corner cell netlist name points step_ps leakage} {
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
        foreach edge {rise fall} {
            set group [lmap point $pending {
                if {[dict get $point edge] ne $edge} { continue }
                set point
            }]
            if {[llength $group] == 0} { continue }
            lassign [arc_leakage $cell $leakage $edge] before_pw after_pw
            set record [run_arcs $corner $cell $netlist $tag $edge $group $step $options 1]
            set open_points {}
            set outcome [dict create]
            foreach point $group {
                set status [catch {arc_result $record $point $vdd $before_pw $after_pw} result]
                if {$status != 0 && [string match "*did not close*" $result]} {
                    lappend open_points $point
                } else {
                    dict set outcome [dict get $point label] [list $status $result]
                }
            }

            # longer windows for the points still open, in one session;
            # a window still open then is an error
            if {[llength $open_points] > 0} {
                set long [run_arcs $corner $cell $netlist $tag.long $edge $open_points $step $options 5]
                foreach point $open_points {
                    set status [catch {arc_result $long $point $vdd $before_pw $after_pw} result]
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

# Halving test: at one point of each edge the step is halved until
# energy and delay move by less than the bounds; returns the step.
proc egwatt::bench::choose_step {corner cell netlist leakage} {
    variable first_step_ps
    variable step_halvings
    variable step_energy_fj
    variable step_delay_ps
    set header [dict get $corner header]
    set slew [lindex [dict get $header slews] 0]
    set load [lindex [dict get $header loads] end]
    set step $first_step_ps
    set trials {}
    for {set halving 0} {$halving <= $step_halvings} {incr halving} {
        set points {}
        foreach edge {rise fall} {
            lappend points [arc_point ${edge}_coarse $edge $slew $load]
            lappend points [arc_point ${edge}_fine $edge $slew $load]
        }
        set worst_energy 0.0
        set worst_delay 0.0
        set coarse [measure_arcs $corner $cell $netlist step[format_number $step] \
                        [list [lindex $points 0] [lindex $points 2]] $step $leakage]
        set fine [measure_arcs $corner $cell $netlist step[format_number [expr {$step / 2}]] \
                      [list [lindex $points 1] [lindex $points 3]] [expr {$step / 2}] $leakage]
        set rescued 0
        foreach edge {rise fall} {
            set a [dict get $coarse ${edge}_coarse]
            set b [dict get $fine ${edge}_fine]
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
# output held: the clock with D equal to the stored value, and D in
# every clock and stored state. The greatest over the states is kept.
proc egwatt::bench::capacitance {corner cell netlist slew_ps step_ps} {
    set vdd [dict get $corner vdd]
    set output [string tolower [lindex [dict get $cell outputs] 0]]
    lassign [dict get $cell state] stored
    set ramp [expr {$slew_ps / 0.8}]
    set rise_at 50.0
    set fall_at [expr {$rise_at + $ramp + 250.0}]
    set stop [expr {$fall_at + $ramp + 250.0}]
    set f format_number
    set edges "pwl(0 0 [$f $rise_at]p 0 [$f [expr {$rise_at + $ramp}]]p [$f $vdd] [$f $fall_at]p [$f $vdd] [$f [expr {$fall_at + $ramp}]]p 0)"

    set cases {}
    foreach q {0 1} { lappend cases [list CLK [dict create CLK 0 D $q $stored $q]] }
    foreach c {0 1} {
        foreach q {0 1} { lappend cases [list D [dict create CLK $c D 0 $stored $q]] }
    }
    set result [dict create]
    foreach case $cases {
        lassign $case pin values
        set label "cap_[string tolower $pin]_c[dict get $values CLK]d[dict get $values D]q[dict get $values $stored]"
        set nodeset [state_nodeset $corner $cell $netlist $values]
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
        foreach other {CLK D} {
            if {$other eq $pin} {
                dict set fields [expr {$other eq "CLK" ? "CLOCK" : "DATA"}] $edges
            } else {
                dict set fields [expr {$other eq "CLK" ? "CLOCK" : "DATA"}] \
                    [$f [expr {[dict get $values $other] ? $vdd : 0.0}]]
            }
        }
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
