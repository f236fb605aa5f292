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

# A number with a scale suffix (20p, 0.72f). ngspice ignores a suffix
# after an exponent (3.2e+07p reads as 3.2e7 s), so a value that would
# print with one is an error.
proc egwatt::bench::scaled {value suffix} {
    set text [format_number $value]
    if {[string match -nocase *e* $text]} {
        egwatt::fail "$value$suffix cannot be written for ngspice with a scale suffix"
    }
    return $text$suffix
}

# ----------------------------------------------------------------------
# Event bench
# ----------------------------------------------------------------------

# A point of the event bench: one event of logic::events at one input
# slew and output load. An arc point measures the output that switches.
# An event marked read longest is read at its longest window.
proc egwatt::bench::event_point {label event slew_ps load_ff} {
    set point [dict create label $label event $event slew $slew_ps load $load_ff \
                   output "" output_edge "" rises 0]
    if {[dict exists $event read]} {
        if {[dict get $event read] ne "longest"} {
            egwatt::fail "event [dict get $event label] is read '[dict get $event read]'"
        }
        dict set point read longest
    }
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

# Drives one point of the event bench in the session. In mode rule the
# transient stops at the end of each window, the window rule is tested
# on the windows so far, and the run resumes while the window is open,
# so that no point is simulated twice; in mode whole it runs to the
# longest window. Stop times fall on whole steps. Returns the output.
proc egwatt::bench::drive_event {vdd outputs step_ps mode leakage point where} {
    variable edge_ps
    set f format_number
    lassign $leakage before_pw after_pw
    set event [dict get $point event]
    set pin [string tolower [dict get $event pin]]
    set open [expr {$edge_ps - $egwatt::power::open_before_ps}]
    set lengths [egwatt::power::window_lengths [egwatt::power::base_window [dict get $point slew] [dict get $point load]]]
    set last [expr {[llength $lengths] - 1}]
    set ends [lmap length $lengths {egwatt::session::whole_step [expr {$open + $length}] $step_ps}]
    set half [expr {$vdd / 2.0}]
    set td [expr {$edge_ps - 1.0}]
    set reached [expr {$mode eq "rule" && ![dict exists $point read] ? 1 : $last}]

    # point and first pause
    set lines [list "delete all" \
                   "alterparam slew = [scaled [dict get $point slew] p]" \
                   "alterparam cload = [scaled [dict get $point load] f]" \
                   "reset"]
    lappend lines [pause_line [lindex $ends $reached]] \
        "tran [scaled $step_ps p] [scaled [expr {2 * [lindex $ends $last]}] p] 0 [scaled $step_ps p]" \
        "meas tran tin when v($pin)=[$f $half] [dict get $event edge]=1 td=[scaled $td p]"
    set output [egwatt::session::send $lines $where]

    # windows so far, then the rule
    set measured 0
    while {![aborted $output]} {
        set lines {}
        for {} {$measured <= $reached} {incr measured} {
            lappend lines "meas tran q$measured integ i(vdd) from=[scaled $open p] to=[scaled [expr {$open + [lindex $lengths $measured]}] p]"
        }
        set end [lindex $ends $reached]
        lappend lines "meas tran imin min i(vdd) from=[scaled $open p] to=[scaled $end p]" \
            "meas tran imax max i(vdd) from=[scaled $open p] to=[scaled $end p]"
        foreach output_pin $outputs {
            set name [string tolower $output_pin]
            lappend lines "meas tran before_$name find v($name) at=[scaled $open p]" \
                "meas tran after_$name find v($name) at=[scaled [expr {$end - 0.5 * $step_ps}] p]" \
                "meas tran low_$name min v($name) from=[scaled $open p] to=[scaled $end p]" \
                "meas tran high_$name max v($name) from=[scaled $open p] to=[scaled $end p]"
        }
        lappend output {*}[egwatt::session::send $lines $where]
        if {$reached == $last} { break }

        set partial [egwatt::measure::parse [join [concat [list "point = [dict get $point label]"] $output] \n]]
        dict set partial bench $where
        dict set partial key ""
        if {![catch {window_close $partial $point $vdd $before_pw $after_pw} message]} { break }
        if {![string match "*did not close*" $message]} { break }
        incr reached
        lappend output {*}[egwatt::session::send [list "delete all" \
            [pause_line [lindex $ends $reached]] "resume"] $where]
    }

    # output edge and work
    set lines {}
    if {[dict get $point output] ne ""} {
        set name [string tolower [dict get $point output]]
        set output_edge [dict get $point output_edge]
        lappend lines "meas tran tout when v($name)=[$f $half] $output_edge=1 td=[scaled $td p]" \
            "meas tran tlow when v($name)=[$f [expr {0.1 * $vdd}]] $output_edge=1 td=[scaled $td p]" \
            "meas tran thigh when v($name)=[$f [expr {0.9 * $vdd}]] $output_edge=1 td=[scaled $td p]"
    }
    lappend lines {*}[work_lines [expr {$open + [lindex $lengths $reached]}] [dict get $point least_step]]
    lappend output {*}[egwatt::session::send $lines $where]
    return [dict create lines $output]
}

# The run pauses at the first timepoint past a time, read from the tick
# node whose voltage is the time. A stop on time itself sets a
# breakpoint there, and at a 0.5 ps step the step into it fell under
# the minimum and aborted the run. The transient's own stop lies at
# twice the longest window, so that it is never reached and sets no
# breakpoint either.
proc egwatt::bench::pause_line {time_ps} {
    return "stop when v(tick) > [format %.9g [expr {1e-12 * $time_ps}]]"
}

# Whether the output of a transient holds an abort. ngspice words an
# abort in a resumed run "simulation aborted". A doAnalyses line alone is
# no abort: a run that recovered from a step without convergence printed
# one at its pause and resumed.
proc egwatt::bench::aborted {output} {
    foreach line $output {
        if {[regexp {[Tt]imestep too small|simulation(\(s\))? aborted|matrix is singular} $line]} {
            return 1
        }
    }
    return 0
}

# Lines that print the work of the run and then free its plot: the
# time points simulated, the least time points that the rule needs (the
# needed time in whole maximum steps of the given step, worked out here
# and not read from the run), and the last time.
proc egwatt::bench::work_lines {needed_ps step_ps} {
    set least [expr {int(ceil($needed_ps / $step_ps - 1e-6))}]
    return [list \
        "let timepoints = length(time)" \
        "let least = $least" \
        "let simulated = time\[length(time) - 1\]" \
        "print timepoints" "print least" "print simulated" \
        "destroy all"]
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

    set window [window_close $record $point $vdd $before_pw $after_pw]
    if {[dict exists $point read]} {
        dict set window close [dict create index [expr {[llength [dict get $window energies]] - 1}] reason longest]
    }
    set closing [dict get $window close index]
    set open [dict get $window open]
    set length [lindex [dict get $window lengths] $closing]
    set leakage [egwatt::power::leakage_energy $open [expr {$open + $length}] $tin $before_pw $after_pw]

    return [dict merge $result [dict create energy [lindex [dict get $window energies] $closing] \
                vdd_energy [lindex [dict get $window vdd_energies] $closing] leakage_energy $leakage \
                window $length half $tin open $open closing $closing \
                closed_by [dict get $window close reason] record [dict get $record key] label $label \
                peak_ma [dict get $window peak_ma] excursion $excursion \
                before_pw $before_pw after_pw $after_pw]]
}

# The window rule on the windows of a point that a record holds: the
# internal energy of each window, and the closing window; a window not
# closed yet is an error.
proc egwatt::bench::window_close {record point vdd before_pw after_pw} {
    variable edge_ps
    set label [dict get $point label]
    set where "[dict get $record bench] point $label"
    set value [list egwatt::measure::value $record $label]
    set tin [expr {1e12 * [{*}$value tin]}]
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
    # The tail is judged against the larger peak of either sense, because
    # a clock edge that switches no output can return more charge to VDD
    # than it draws (ICGx1 gated CLK rise at TT: 24.6 uA back, 0.33 uA
    # drawn).
    set peak_ma [expr {-1e3 * [{*}$value imin]}]
    set returned_ma [expr {1e3 * [{*}$value imax]}]
    set settled {}
    if {[dict get $point output] eq ""} {
        set settled [egwatt::power::settled_extensions $energies $lengths $vdd [expr {max($peak_ma, $returned_ma)}]]
    }
    set arc [expr {[dict get $point output] ne ""}]
    return [dict create close [egwatt::power::close_window $energies $where $settled $arc] \
                energies $energies vdd_energies $vdd_energies lengths $lengths open $open peak_ma $peak_ma \
                returned_ma $returned_ma]
}

# The when-state of a cell that the pin values name ({CLK 0 D 1 QN 0}).
proc egwatt::bench::find_state {cell values} {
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
    return [lindex $found 0]
}

# Writes a settled state once per cell and corner: the state writer
# runs in the session at no load, its node voltages are kept in its
# record, and the node file (.ic) and seed file (.nodeset) are written
# from the record into the run folder's states folder. Returns the
# seed file, or the node file for kind ic. A via edge ({pin edge}) adds
# a fifth phase (via_state).
proc egwatt::bench::state_nodeset {corner cell netlist values {kind nodeset} {via {}}} {
    variable nodesets
    set state [via_state $cell [find_state $cell $values] $via]
    set stem [dict get $state stem]
    set written [list [dict get $cell name] [dict get $corner name] $netlist $stem]
    if {[info exists nodesets($written)] && [file exists [dict get $nodesets($written) $kind]]} {
        return [dict get $nodesets($written) $kind]
    }
    set vdd [dict get $corner vdd]
    set output [lindex [dict get $cell outputs] 0]
    set name "state.$stem"
    set folder [file join $egwatt::build runs [dict get $cell name] [dict get $corner name] states]
    set files [dict create ic [file join $folder $stem.ic] nodeset [file join $folder $stem.nodeset]]

    set fields [egwatt::deck_fields $corner $cell $netlist]
    dict set fields WHEN [dict get $state when]
    dict set fields INPUTS [egwatt::leakage::writer_sources $cell $state $vdd]
    set circuit [egwatt::render_deck state.sp $fields]
    set phases [llength [lindex [dict values [dict get $state phases]] 0]]
    set point [dict create label state stop [egwatt::leakage::writer_stop_ps $phases] output [string tolower $output]]
    egwatt::session::use [dict get $cell name] [dict get $corner name]
    set record [egwatt::session::run_bench states $name $circuit [list $point] \
                    [list egwatt::bench::drive_writer] [list [dict get $corner model_file] $netlist]]

    set out [egwatt::measure::value $record state vout]
    set want [expr {[dict get $state values $output] ? $vdd : 0.0}]
    if {abs($out - $want) > 0.1 * $vdd} {
        egwatt::fail "state writer $name left the output at $out V, expected $want V"
    }
    if {![dict exists $record points state texts nodes]} {
        egwatt::fail "state writer $name wrote no node voltages"
    }
    set nodes [dict get $record points state texts nodes]
    foreach {type text} [list ic $nodes nodeset [string map {".ic " ".nodeset "} $nodes]] {
        set path [dict get $files $type]
        if {![file exists $path] || [egwatt::read_text $path] ne $text} {
            egwatt::write_atomic $path $text
        }
    }
    set nodesets($written) $files
    return [dict get $files $kind]
}

# A writer state with its file stem; a via edge ({pin edge}) adds a
# fifth phase in which that pin makes its edge.
proc egwatt::bench::via_state {cell state via} {
    dict set state stem [string tolower [dict get $state label]]
    if {[llength $via] == 0} {
        return $state
    }
    lassign $via pin edge
    if {$pin ni [dict get $cell inputs] || $edge ne [expr {[dict get $state values $pin] ? "fall" : "rise"}]} {
        egwatt::fail "state writer: $pin $edge is no edge from [dict get $state label]"
    }
    dict set state phases [dict map {name levels} [dict get $state phases] {
        linsert $levels end [expr {$name eq $pin ? ![lindex $levels end] : [lindex $levels end]}]
    }]
    dict set state values $pin [expr {![dict get $state values $pin]}]
    dict set state when "[dict get $state when] then $pin $edge"
    dict append state stem "_then_[string tolower $pin]_$edge"
    return $state
}

# Drives the state writer: its phases, then the node voltages at
# the end, read back from the file that wrnodev writes.
proc egwatt::bench::drive_writer {point where} {
    set stop [scaled [egwatt::session::whole_step [dict get $point stop] $egwatt::default_step_ps] p]
    set step [scaled $egwatt::default_step_ps p]
    # a name of the process's own, because tests and make may share the folder
    set file "writer[pid].ic"
    file delete [file join $egwatt::session::folder $file]
    set output [egwatt::session::send [list \
        "tran $step $stop 0 $step" \
        "meas tran vout find v([dict get $point output]) at=$stop" \
        "wrnodev $file" \
        {*}[work_lines [dict get $point stop] $egwatt::default_step_ps]] $where]
    set path [file join $egwatt::session::folder $file]
    if {[aborted $output] || ![file exists $path]} {
        return [dict create lines $output]
    }
    set nodes [egwatt::read_text $path]
    file delete $path
    return [dict create lines $output texts [dict create nodes $nodes]]
}

# Node seeds of one instance from a state writer's seed file: nodes of
# the writer's xdut become the instance's, and its pins the nets of the
# block (nets: lowercase pin -> net). Returns {node volts ...}.
proc egwatt::bench::instance_seeds {text file instance nets} {
    set nodes {}
    set number 0
    foreach line [split $text "\n"] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} { continue }
        if {![regexp {^\.nodeset v\(([^()\s]+)\) = (\S+)$} $line -> node volts] ||
            ![string is double -strict $volts]} {
            egwatt::fail "$file:$number: cannot read seed line '$line'"
        }
        set node [string tolower $node]
        if {[string match xdut.* $node]} {
            lappend nodes "x[string tolower $instance].[string range $node 5 end]" $volts
        } elseif {[dict exists $nets $node]} {
            lappend nodes [dict get $nets $node] $volts
        } else {
            egwatt::fail "$file:$number: node $node is neither inside the cell nor one of its pins"
        }
    }
    if {[llength $nodes] == 0} {
        egwatt::fail "$file: no seed lines"
    }
    return $nodes
}

# Seeds of all instances ({WHERE NODES ...}) into one seed text. A net
# that two instances share, or that a source drives (fixed: net ->
# volts), must start within a tenth of the supply in every one; a
# driven net is left out.
proc egwatt::bench::merge_seeds {what parts fixed vdd} {
    set merged [dict create]
    foreach {where nodes} $parts {
        foreach {node volts} $nodes {
            if {[dict exists $fixed $node]} {
                set known [dict get $fixed $node]
                set source "its source"
            } elseif {[dict exists $merged $node]} {
                lassign [dict get $merged $node] known source
            } else {
                dict set merged $node [list $volts $where]
                continue
            }
            if {abs($volts - $known) > 0.1 * $vdd} {
                egwatt::fail "$what: $where has $node at $volts V, $source at $known V"
            }
        }
    }
    set text ""
    dict for {node entry} $merged {
        append text ".nodeset v($node) = [lindex $entry 0]\n"
    }
    return $text
}

# Circuit of one event, starting from the given node or seed file.
proc egwatt::bench::event_deck {corner cell netlist event options nodeset} {
    variable edge_ps
    set vdd [dict get $corner vdd]
    set fields [egwatt::deck_fields $corner $cell $netlist]
    dict set fields OPTIONS [string trim "[dict get $fields OPTIONS] $options"]
    dict set fields NODESET $nodeset
    dict set fields EVENT [dict get $event label]
    dict set fields SOURCES [event_sources $cell $event $vdd]
    dict set fields LOADS [join [lmap output [dict get $cell outputs] {string cat "c$output $output 0 {cload}"}] "\n"]
    dict set fields TEDGE "[scaled $edge_ps p]"
    return [egwatt::render_deck event.sp $fields]
}

# State writer's file of the state before an event; an event after a
# returning data edge starts from the state before that edge, with the
# edge made in the writer.
proc egwatt::bench::event_nodeset {corner cell netlist event {kind nodeset}} {
    if {[dict exists $event via]} {
        set via [dict get $event via]
        return [state_nodeset $corner $cell $netlist [dict get $via before] $kind \
                    [list [dict get $via pin] [dict get $via edge]]]
    }
    return [state_nodeset $corner $cell $netlist [dict get $event before] $kind]
}

# Runs points of one event as one bench at one step and option set, in
# mode rule or whole (see drive_event); returns the record.
proc egwatt::bench::run_event {corner cell netlist kind name event points step_ps options mode leakage} {
    foreach point $points {
        if {[dict get $point event label] ne [dict get $event label]} {
            egwatt::fail "point [dict get $point label] is not a point of event [dict get $event label]"
        }
    }
    # The run starts from the writer's node voltages, held through the
    # operating point, not from the DC state that a seed file lets the
    # operating point find. Nodes held only by off transistors take
    # microseconds to reach their DC levels, so an edge from the DC state
    # is not the edge of a clocked cell: the ICGx1 gated CLK rise at TT
    # is -0.261 fJ from the DC state, -0.292 fJ from the writer's state
    # and -0.293 fJ in every period of a 1 GHz run.
    set nodeset [event_nodeset $corner $cell $netlist $event ic]
    set circuit [event_deck $corner $cell $netlist $event $options $nodeset]
    set driver [list egwatt::bench::drive_event [dict get $corner vdd] [dict get $cell outputs] \
                    $step_ps $mode [event_leakage $cell $leakage $event]]
    egwatt::session::use [dict get $cell name] [dict get $corner name]
    return [egwatt::session::run_bench $kind "$name.[dict get $event label]" $circuit $points $driver \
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

# Kind of a bench for the work account and the progress lines.
proc egwatt::bench::bench_kind {name} {
    foreach {pattern kind} {*probes* probes step* step offgrid* offgrid second* second
                            arcs* arcs held* held} {
        if {[string match $pattern $name]} { return $kind }
    }
    return [lindex [split $name .] 0]
}

# Measures points with the retry ladder, one bench per event and rung;
# returns label -> result, with the step and options of each. A point
# measured before in this process at the same step is not run again.
proc egwatt::bench::measure_points {corner cell netlist name points step_ps leakage} {
    variable ladder
    variable memo
    set vdd [dict get $corner vdd]
    set kind [bench_kind $name]
    set results [dict create]
    set pending {}
    foreach point $points {
        set identity [point_identity $corner $cell $point $step_ps]
        if {[info exists memo($identity)]} {
            dict set results [dict get $point label] $memo($identity)
        } else {
            lappend pending $point
        }
    }

    # least work at the step asked for, also on a rung of the ladder
    set pending [lmap point $pending {dict set point least_step $step_ps}]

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
            set record [run_event $corner $cell $netlist $kind $tag $event $group $step $options rule $leakage]
            foreach point $group {
                set status [catch {event_result $record $point $vdd $before_pw $after_pw} result]
                if {$status != 0 && [string match "*did not close*" $result]} {
                    egwatt::fail $result
                }
                if {$status == 0} {
                    dict set result step_ps $step
                    dict set result options $options
                    dict set results [dict get $point label] $result
                    set memo([point_identity $corner $cell $point $step_ps]) $result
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

# What makes two points the same run: cell, corner, event, slew, load,
# the step asked for and the window read.
proc egwatt::bench::point_identity {corner cell point step_ps} {
    return [list [dict get $cell name] [dict get $corner name] [dict get $point event label] \
                [format_number [dict get $point slew]] [format_number [dict get $point load]] \
                [format_number $step_ps] [expr {[dict exists $point read] ? "longest" : "rule"}]]
}

# Halving test: at one point of each arc event (fastest slew, largest
# load) and of each held event (middle of the first slew interval, first
# load) the step is halved until energy and delay move by less than the
# bounds; returns the step. A held event needs its own point, because a
# fast edge into a small load samples its ramp with few steps: at
# ff_0p77v_0c and 2 ps a DFFHQNx1 D fall with CLK high read 0.1476 fJ at
# 7.5 ps against 0.1396 fJ at 0.5 ps, while the arcs passed.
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
    set held [lmap event $events {
        if {[dict get $event kind] ne "held"} { continue }
        set event
    }]
    if {[llength $held] > 0} {
        set slews [dict get $header slews]
        if {[llength $slews] < 2} {
            egwatt::fail "[dict get $cell name]: the halving test of held events needs two slews, the header has {$slews}"
        }
        set held_slew [expr {0.5 * ([lindex $slews 0] + [lindex $slews 1])}]
        set held_load [lindex [dict get $header loads] 0]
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
        set j 0
        foreach event $held {
            lappend coarse_points [event_point held_coarse_$j $event $held_slew $held_load]
            lappend fine_points [event_point held_fine_$j $event $held_slew $held_load]
            incr j
        }
        set worst_energy 0.0
        set worst_delay 0.0
        set coarse [measure_points $corner $cell $netlist step[format_number $step] \
                        $coarse_points $step $leakage]
        set fine [measure_points $corner $cell $netlist step[format_number [expr {$step / 2}]] \
                      $fine_points [expr {$step / 2}] $leakage]
        set rescued 0
        set pairs {}
        for {set i 0} {$i < [llength $arcs]} {incr i} { lappend pairs coarse_$i fine_$i }
        for {set j 0} {$j < [llength $held]} {incr j} { lappend pairs held_coarse_$j held_fine_$j }
        foreach {coarse_label fine_label} $pairs {
            set a [dict get $coarse $coarse_label]
            set b [dict get $fine $fine_label]
            if {[dict get $a step_ps] != $step || [dict get $b step_ps] != $step / 2.0} {
                set rescued 1
            }
            set worst_energy [expr {max($worst_energy, abs([dict get $a energy] - [dict get $b energy]))}]
            if {[dict exists $a delay]} {
                set worst_delay [expr {max($worst_delay, abs([dict get $a delay] - [dict get $b delay]))}]
            }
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
    set edges "pwl(0 0 [scaled $rise_at p] 0 [scaled [expr {$rise_at + $ramp}] p] [$f $vdd] [scaled $fall_at p] [$f $vdd] [scaled [expr {$fall_at + $ramp}] p] 0)"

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
        dict set fields LABEL $label
        dict set fields SOURCES [egwatt::leakage::state_sources $cell \
                                     [dict create values [dict get $event before]] $vdd [dict create $pin $edges]]
        set point [dict create label $label pin [string tolower $pin] output $output step $step_ps stop $stop \
                       rise_from [expr {$rise_at - 10.0}] rise_to [expr {$fall_at - 10.0}] \
                       fall_from [expr {$fall_at - 10.0}] fall_to $stop]
        egwatt::session::use [dict get $cell name] [dict get $corner name]
        set record [egwatt::session::run_bench capacitance $label [egwatt::render_deck cap.sp $fields] \
                        [list $point] [list egwatt::bench::drive_capacitance] \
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

# Drives one capacitance case: the pin rises and falls once, the charge
# into it is integrated over each edge.
proc egwatt::bench::drive_capacitance {point where} {
    set f format_number
    set step [$f [dict get $point step]]
    set stop [egwatt::session::whole_step [dict get $point stop] [dict get $point step]]
    set pin [dict get $point pin]
    set output [dict get $point output]
    set lines [list \
        "tran ${step}p [scaled $stop p] 0 ${step}p" \
        "meas tran qrise integ i(v$pin) from=[scaled [dict get $point rise_from] p] to=[scaled [dict get $point rise_to] p]" \
        "meas tran qfall integ i(v$pin) from=[scaled [dict get $point fall_from] p] to=[scaled [dict get $point fall_to] p]" \
        "meas tran outmax max v($output)" \
        "meas tran outmin min v($output)" \
        {*}[work_lines [dict get $point stop] [dict get $point step]]]
    return [dict create lines [egwatt::session::send $lines $where]]
}
