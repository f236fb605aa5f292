# ----------------------------------------------------------------------
# fake_ngspice.tcl      synthetic ngspice -p for the session tests
# ----------------------------------------------------------------------

namespace eval fake {
    variable prompt     1
    variable circuit    ""
    variable parameters [dict create]
    variable pending    [dict create]
    variable stops      {}
    variable stop_count 0
    # current plot: times in ps, maximum and first step, stop, run state
    variable times      {}
    variable step       0.0
    variable first      0.0
    variable tstop      0.0
    variable state      none
    variable vectors    [dict create]
    # ngspice asks for ever; the fake gives up, so that a test cannot hang
    variable answers_allowed 5
}

# ----------------------------------------------------------------------
# Numbers
# ----------------------------------------------------------------------

# A SPICE number as ngspice 45 reads it: a scale suffix counts only
# where there is no exponent (3.2e+07p is 3.2e7), and letters after it
# are ignored.
proc fake::number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+))(e[-+]?[0-9]+)?(meg|[tgkmunpf])?[a-z]*$} \
              $text -> mantissa exponent suffix]} {
        error "not a number: $text"
    }
    set value [expr {double("$mantissa$exponent")}]
    if {$exponent eq "" && $suffix ne ""} {
        set value [expr {$value * [dict get $scales [string tolower $suffix]]}]
    }
    return $value
}

# Times are kept in ps rounded to 1e-6 ps, so that the float noise of
# a command's seconds cannot move a pause by one timepoint.
proc fake::ps {seconds} {
    return [expr {round($seconds * 1e18) / 1e6}]
}

proc fake::rounded {ps} {
    return [expr {round($ps * 1e6) / 1e6}]
}

# ----------------------------------------------------------------------
# Synthetic circuit
# ----------------------------------------------------------------------

# Circuit settings from "* fake: key=value ..." lines, with defaults.
# Currents in mA, times in ps, leakage in pW at vdd, pin capacitance in
# fF. The edge pin rises (or falls) at tedge and returns at fall when
# fall is given. The run aborts past abort, only at a maximum step above
# abort_above_step when that is given, and past tedge when only
# abort_above_step is given. With unconverged=1 a step failed to
# converge before each pause.
proc fake::describe {text} {
    set settings [dict create pin clk edge rise vdd 0.7 tedge 50.0 fall "" cpin 0.0 peak 0.0 tau 1.0 \
                      tail 0.0 slow 1.0 leak 0.0 output {} delay 20.0 transition 15.0 \
                      abort "" abort_above_step "" unconverged 0]
    foreach line [split $text \n] {
        if {![regexp -nocase {^\*\s*fake:(.*)$} $line -> pairs]} { continue }
        foreach pair [regexp -all -inline {\S+} $pairs] {
            if {![regexp {^([a-z_]+)=(.*)$} $pair -> key value] || ![dict exists $settings $key]} {
                error "fake line: cannot read '$pair'"
            }
            dict set settings $key $value
        }
    }
    set outputs [dict create]
    foreach entry [split [dict get $settings output] ,] {
        if {![regexp {^(\w+):(rise|fall|high|low)$} $entry -> node wave]} {
            error "fake line: cannot read output '$entry'"
        }
        dict set outputs [string tolower $node] $wave
    }
    dict set settings output $outputs
    if {[dict get $settings abort] eq "" && [dict get $settings abort_above_step] ne ""} {
        dict set settings abort [dict get $settings tedge]
    }
    return $settings
}

# supply current drawn, mA
proc fake::supply_ma {settings t} {
    dict with settings {
        set current [expr {1e-9 * $leak / $vdd}]
        if {$t >= $tedge} {
            set since [expr {$t - $tedge}]
            set current [expr {$current + $peak * exp(-$since / $tau) + $tail * exp(-$since / $slow)}]
        }
    }
    return $current
}

# share of vdd on the edge pin's ramps
proc fake::edge_share {settings slew_ps t} {
    set ramp [expr {$slew_ps / 0.8}]
    set share [expr {min(1.0, max(0.0, ($t - [dict get $settings tedge]) / $ramp))}]
    if {[dict get $settings fall] ne ""} {
        set share [expr {$share - min(1.0, max(0.0, ($t - [dict get $settings fall]) / $ramp))}]
    }
    return $share
}

proc fake::edge_volts {settings slew_ps t} {
    set share [edge_share $settings $slew_ps $t]
    if {[dict get $settings edge] eq "fall"} { set share [expr {1.0 - $share}] }
    return [expr {[dict get $settings vdd] * $share}]
}

# Current of the edge pin's source, A: the pin capacitance charged at
# the ramp's slope, negative while the source drives the pin up. A
# timepoint on a ramp's corner takes the slope of neither side.
proc fake::edge_amps {settings slew_ps t} {
    set ramp [expr {$slew_ps / 0.8}]
    set slope 0.0
    set starts [list [dict get $settings tedge] 1.0]
    if {[dict get $settings fall] ne ""} { lappend starts [dict get $settings fall] -1.0 }
    foreach {start sign} $starts {
        if {$t > $start && $t < $start + $ramp} { set slope [expr {$slope + $sign / $ramp}] }
    }
    if {[dict get $settings edge] eq "fall"} { set slope [expr {-$slope}] }
    return [expr {-1e-15 * [dict get $settings cpin] * [dict get $settings vdd] * $slope * 1e12}]
}

# held or switching output
proc fake::output_volts {settings slew_ps wave t} {
    set vdd [dict get $settings vdd]
    switch -- $wave {
        high { return $vdd }
        low  { return 0.0 }
    }
    set middle [expr {[dict get $settings tedge] + 0.5 * $slew_ps / 0.8 + [dict get $settings delay]}]
    set full [expr {[dict get $settings transition] / 0.8}]
    set share [expr {min(1.0, max(0.0, 0.5 + ($t - $middle) / $full))}]
    if {$wave eq "fall"} { set share [expr {1.0 - $share}] }
    return [expr {$vdd * $share}]
}

# Vector over the current plot, empty when there is none of the name.
# A vector of let keeps the length of the plot when it was made.
proc fake::vector {name} {
    variable circuit
    variable parameters
    variable times
    variable vectors
    set settings $circuit
    set slew [expr {1e12 * [dict get $parameters slew]}]
    set name [string tolower $name]
    set pin [dict get $settings pin]
    if {$name eq "v(tick)" || $name eq "time"} {
        return [lmap t $times { expr {1e-12 * $t} }]
    }
    if {$name eq "i(vdd)"} {
        return [lmap t $times { expr {-1e-3 * [supply_ma $settings $t]} }]
    }
    if {$name eq "v(vdd)"} {
        return [lmap t $times { dict get $settings vdd }]
    }
    if {$name eq "v($pin)"} {
        return [lmap t $times { edge_volts $settings $slew $t }]
    }
    if {$name eq "i(v$pin)"} {
        return [lmap t $times { edge_amps $settings $slew $t }]
    }
    if {[regexp {^v\((\w+)\)$} $name -> node] && [dict exists $settings output $node]} {
        set wave [dict get $settings output $node]
        return [lmap t $times { output_volts $settings $slew $wave $t }]
    }
    if {[dict exists $vectors $name] && [llength [dict get $vectors $name]] > 1} {
        return [dict get $vectors $name]
    }
    return {}
}

# ----------------------------------------------------------------------
# Output and log
# ----------------------------------------------------------------------

proc fake::say {args} {
    foreach line $args { puts $line }
}

proc fake::log {line} {
    global env
    if {![info exists env(FAKE_NGSPICE_LOG)]} { return }
    set channel [open $env(FAKE_NGSPICE_LOG) a]
    puts $channel $line
    close $channel
}

# ----------------------------------------------------------------------
# Transient
# ----------------------------------------------------------------------

# The timepoints of a quiet start as ngspice 45 takes them: a first
# step of a hundredth of the smaller of step and stop/100, each next
# step twice the last up to the maximum step, and the stop itself
# (time 0, 0.01, 0.02, 0.04 ... 0.64, 1.28, 2.28 steps). Breakpoints of
# the sources are not taken.
proc fake::next_time {t} {
    variable step
    variable first
    variable tstop
    if {$t == 0} { return $first }
    return [rounded [expr {min($tstop, $t + min($t, $step))}]]
}

proc fake::advance {how} {
    variable times
    variable step
    variable tstop
    variable state
    variable stops
    variable circuit
    say "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000" ""
    if {$how eq "tran"} {
        say "Using [dict get $circuit solver] as Direct Linear Solver" "" \
            "Initial Transient Solution" "--------------------------" "" \
            "Node                                   Voltage" \
            "----                                   -------" \
            "tick                                         0" ""
    }
    set added 0
    set abort [dict get $circuit abort]
    set above [dict get $circuit abort_above_step]
    while {1} {
        if {[llength $times] > 0 && [lindex $times end] >= $tstop} {
            set state done
            say "" "No. of Data Rows : [llength $times]"
            break
        }
        set t [expr {[llength $times] == 0 ? 0.0 : [next_time [lindex $times end]]}]
        if {$abort ne "" && $t > $abort && ($above eq "" || $step > $above)} {
            set state aborted
            say "" "No. of Data Rows : [llength $times]" \
                "doAnalyses: TRAN:  Timestep too small; time = [format %g [expr {1e-12 * $t}]], timestep = 1.25e-22: trouble with node \"xdut.net1\"" \
                "" "" [expr {$how eq "tran" ? "tran simulation(s) aborted" : "simulation aborted"}]
            break
        }
        lappend times $t
        incr added
        set met ""
        foreach stop $stops {
            lassign $stop number limit text
            if {$t > $limit} { set met "$number : condition met: $text" ; break }
        }
        if {$met ne ""} {
            # ngspice words the pause by the last error of the run, also one it recovered from
            set reason [expr {[dict get $circuit unconverged] ? "Too many iterations without convergence" : "pause requested"}]
            set state paused
            say $met "doAnalyses: $reason" "" \
                [expr {$how eq "tran" ? "tran simulation interrupted" : "simulation interrupted"}]
            break
        }
    }
    log "$how $added"
}

proc fake::tran {arguments} {
    variable circuit
    variable times
    variable step
    variable first
    variable tstop
    variable vectors
    if {$circuit eq ""} {
        say "Error: there aren't any circuits loaded."
        return
    }
    set words [regexp -all -inline {\S+} $arguments]
    if {[llength $words] < 2} {
        say "Error: tran: too few arguments"
        return
    }
    set tstop [ps [number [lindex $words 1]]]
    set step [ps [number [lindex $words 0]]]
    if {[llength $words] >= 4} { set step [ps [number [lindex $words 3]]] }
    set first [rounded [expr {min($tstop / 100.0, $step) / 100.0}]]
    set times {}
    set vectors [dict create]
    advance tran
}

# ----------------------------------------------------------------------
# Measures
# ----------------------------------------------------------------------

proc fake::failed {line name kind} {
    say "" "Error: measure  $name  $kind : out of interval" " $line failed!" ""
}

# linear value at t
proc fake::at {times values t} {
    for {set i 1} {$i < [llength $times]} {incr i} {
        set t1 [lindex $times $i]
        if {$t1 >= $t} {
            set t0 [lindex $times [expr {$i - 1}]]
            set y0 [lindex $values [expr {$i - 1}]]
            set y1 [lindex $values $i]
            return [expr {$y0 + ($y1 - $y0) * ($t - $t0) / ($t1 - $t0)}]
        }
    }
    return [lindex $values end]
}

# the trace from a to b, ends interpolated
proc fake::span {times values a b} {
    set points [list [list $a [at $times $values $a]]]
    foreach t $times y $values {
        if {$t > $a && $t < $b} { lappend points [list $t $y] }
    }
    lappend points [list $b [at $times $values $b]]
    return $points
}

proc fake::trapezoids {points} {
    set total 0.0
    for {set i 1} {$i < [llength $points]} {incr i} {
        lassign [lindex $points [expr {$i - 1}]] a ya
        lassign [lindex $points $i] b yb
        set total [expr {$total + 0.5 * ($ya + $yb) * ($b - $a)}]
    }
    return $total
}

# An interval that runs past the data is cut to its end without a word,
# as ngspice 45 does: integ prints the cut to=, and from= nan where the
# interval begins past the data; avg prints to= as the first timepoint
# at or past the one asked for; min and max print no interval at all,
# and 0 at 0 where the interval begins past the data.
proc fake::measure {line} {
    variable times
    if {![regexp -nocase {^meas(?:ure)?\s+tran\s+(\S+)\s+(\S+)\s+(.*)$} $line -> name kind rest]} {
        say "Error: measure: cannot read '$line'"
        return
    }
    if {[llength $times] == 0} {
        say "Error: measure limited to tran, dc, sp, or ac analysis" " $line failed!" ""
        return
    }
    set name [string tolower $name]
    set kind [string tolower $kind]
    switch -- $kind {
        when {
            if {![regexp -nocase {^(\S+)=(\S+)\s+(rise|fall|cross)=(\d+)(?:\s+td=(\S+))?$} $rest -> vector level direction count td]} {
                say "Error: measure $name: cannot read '$rest'"
                return
            }
            set values [vector $vector]
            set plot [lrange $times 0 [expr {[llength $values] - 1}]]
            if {$values eq ""} { failed $line $name "when(WHEN)" ; return }
            set level [number $level]
            set td [expr {$td eq "" ? 0.0 : [ps [number $td]]}]

            # crossing N after td
            set seen 0
            for {set i 1} {$i < [llength $plot]} {incr i} {
                set y0 [lindex $values [expr {$i - 1}]]
                set y1 [lindex $values $i]
                set up [expr {$y0 < $level && $y1 >= $level}]
                set down [expr {$y0 > $level && $y1 <= $level}]
                if {!(($direction eq "rise" && $up) || ($direction eq "fall" && $down) ||
                      ($direction eq "cross" && ($up || $down)))} { continue }
                set t0 [lindex $plot [expr {$i - 1}]]
                set t1 [lindex $plot $i]
                set t [expr {$t0 + ($t1 - $t0) * ($level - $y0) / ($y1 - $y0)}]
                if {$t < $td} { continue }
                if {[incr seen] == $count} {
                    say [format "%-20s=  %e" $name [expr {1e-12 * $t}]]
                    return
                }
            }
            failed $line $name "when(WHEN)"
        }
        integ - avg - min - max {
            if {![regexp -nocase {^(\S+)(?:\s+from=(\S+))?(?:\s+to=(\S+))?$} $rest -> vector from to]} {
                say "Error: measure $name: cannot read '$rest'"
                return
            }
            set values [vector $vector]
            if {$values eq ""} { failed $line $name [string toupper $kind] ; return }
            set plot [lrange $times 0 [expr {[llength $values] - 1}]]
            set last [lindex $plot end]
            set from [expr {$from eq "" ? [lindex $plot 0] : [ps [number $from]]}]
            set to [expr {$to eq "" ? $last : [ps [number $to]]}]
            set past [expr {$from > $last}]
            set end [expr {min($to, $last)}]
            if {$kind eq "avg" && !$past} {
                foreach t $plot {
                    if {$t >= $to} { set end $t ; break }
                }
            }
            switch -- $kind {
                integ {
                    set total [expr {$past ? 0.0 : [trapezoids [span $plot $values $from $end]]}]
                    set start nan
                    if {!$past} { set start [format %.5e [expr {1e-12 * $from}]] }
                    say [format "%-20s=  %.5e from=  %s to=  %.5e" $name [expr {1e-12 * $total}] \
                             $start [expr {1e-12 * $end}]]
                }
                avg {
                    set mean 0.0
                    if {!$past && $end > $from} {
                        set mean [expr {[trapezoids [span $plot $values $from $end]] / ($end - $from)}]
                    }
                    say [format "%-20s=  %e from=  %e to=  %e" $name $mean \
                             [expr {1e-12 * $from}] [expr {1e-12 * $end}]]
                }
                default {
                    set best {0.0 0.0}
                    if {!$past} {
                        set points [span $plot $values $from $end]
                        set best [lindex $points 0]
                        foreach point $points {
                            set y [lindex $point 1]
                            if {($kind eq "min" && $y < [lindex $best 1]) || ($kind eq "max" && $y > [lindex $best 1])} {
                                set best $point
                            }
                        }
                    }
                    say [format "%-20s=  %e at=  %e" $name [lindex $best 1] [expr {1e-12 * [lindex $best 0]}]]
                }
            }
        }
        find {
            if {![regexp -nocase {^(\S+)\s+at=(\S+)$} $rest -> vector when]} {
                say "Error: measure $name: cannot read '$rest'"
                return
            }
            set values [vector $vector]
            set plot [lrange $times 0 [expr {[llength $values] - 1}]]
            set when [ps [number $when]]
            if {$values eq "" || $when < [lindex $plot 0] || $when > [lindex $plot end]} {
                failed $line $name "find(AT)"
                return
            }
            say [format "%-20s=  %e" $name [at $plot $values $when]]
        }
        default {
            say "Error: measure $name: the fake does not know '$kind'"
        }
    }
}

# ----------------------------------------------------------------------
# Vectors of let and print
# ----------------------------------------------------------------------

# A sum of products v(a)*i(b), negated, as the hold bench's supplied
# power; a number; the length of time; its last value.
proc fake::let {line} {
    variable times
    variable vectors
    if {![regexp {^let\s+(\w+)\s*=(\s*(.*?))\s*$} $line -> name right expression]} {
        say "Error: let: cannot read '$line'"
        return
    }
    set name [string tolower $name]
    if {[regexp {^[-+0-9.eE]+$} $expression] && [string is double -strict $expression]} {
        dict set vectors $name [expr {double($expression)}]
        return
    }
    if {[llength $times] == 0} {
        say "Warning from checkvalid: vector time is not available or has zero length." \
            "Error: RHS \"$right\" invalid"
        return
    }
    if {$expression eq "length(time)"} {
        dict set vectors $name [llength $times]
    } elseif {$expression eq {time[length(time) - 1]}} {
        dict set vectors $name [expr {1e-12 * [lindex $times end]}]
    } elseif {[regexp {^-\((.*)\)$} $expression -> inside]} {
        set total [lmap t $times { expr {0.0} }]
        foreach term [split [string map {" + " \x01} $inside] \x01] {
            if {![regexp {^(v\(\w+\))\*(i\(\w+\))$} [string trim $term] -> left other]} {
                say "Error: the fake does not evaluate '$expression'"
                return
            }
            foreach vector [list $left $other] {
                if {[vector $vector] eq ""} {
                    say "Warning from checkvalid: vector [string tolower $vector] is not available or has zero length." \
                        "Error: RHS \"$right\" invalid"
                    return
                }
            }
            set total [lmap sum $total a [vector $left] b [vector $other] { expr {$sum - $a * $b} }]
        }
        dict set vectors $name $total
    } else {
        say "Error: the fake does not evaluate '$expression'"
    }
}

proc fake::print {name} {
    variable vectors
    set name [string tolower $name]
    if {![dict exists $vectors $name]} {
        say "Warning from checkvalid: vector $name is not available or has zero length."
        return
    }
    set value [dict get $vectors $name]
    if {[llength $value] != 1} {
        say "Error: the fake prints only single values"
        return
    }
    say [format "%s = %e" $name $value]
}

# wrnodev node file
proc fake::wrnodev {file} {
    variable times
    variable circuit
    if {[llength $times] == 0} {
        say "Error: wrnodev: no transient data"
        return
    }
    set nodes [concat tick [dict get $circuit pin] [dict keys [dict get $circuit output]]]
    set lines [list "* Intermediate Transient Solution" "* Recorded at simulation time: [expr {1e-12 * [lindex $times end]}]"]
    foreach node $nodes {
        lappend lines ".ic v($node) = [format %g [lindex [vector v($node)] end]]"
    }
    set channel [open $file w]
    puts $channel [join $lines \n]
    close $channel
    say "" "Node data saved to file $file"
}

# ----------------------------------------------------------------------
# Reading a circuit
# ----------------------------------------------------------------------

# The text of a circuit file with the text of every file it includes
# after it. A missing include is fatal in ngspice 45.
proc fake::read_deck {file top} {
    set channel [open $file r]
    set text [read $channel]
    close $channel
    set whole $text
    foreach line [split $text \n] {
        if {![regexp -nocase {^\.include\s+"?([^"]+?)"?\s*$} $line -> written]} { continue }
        set included $written
        if {[file pathtype $included] ne "absolute"} {
            set included [file join [file dirname $file] $included]
        }
        if {![file readable $included]} {
            say "Error: Could not find include file $written" "    While reading $top" "" \
                "ERROR: fatal error in ngspice, exit(1)"
            log "exit 1"
            exit 1
        }
        append whole \n [read_deck $included $top]
    }
    return $whole
}

# Names in braces of the circuit's own lines that no .param defines, as
# {line name} pairs. Letters right after a digit are a scale suffix or
# an exponent, not a name.
proc fake::undefined {text defined} {
    set found {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp {^\s*(\*|\.param)} $line]} { continue }
        foreach {- expression} [regexp -all -inline {\{([^\}]*)\}} $line] {
            foreach {- name} [regexp -all -inline {(?:^|[^0-9.A-Za-z_])([A-Za-z_]\w*)} $expression] {
                if {[string tolower $name] ni $defined} { lappend found [list $number $name] }
            }
        }
    }
    return $found
}

# Asks as ngspice 45 does after a numparam error, once for each line
# read that is not y or n; an end of input is a no.
proc fake::ask {} {
    variable answers_allowed
    for {set asked 0} {$asked < $answers_allowed} {incr asked} {
        say "Numparam expansion errors: Run Spice anyway? y/n ?"
        set answer [string trim [answer]]
        log "answer $answer"
        if {$answer in {y n}} { return $answer }
    }
    log "gave up"
    return n
}

# One answer line. A session that never answers would block the test
# run, so the fake gives up after 100 polls of 50 ms.
proc fake::answer {} {
    fconfigure stdin -blocking 0
    for {set poll 0} {$poll < 100} {incr poll} {
        if {[gets stdin line] >= 0} { break }
        if {[eof stdin]} {
            set line n
            break
        }
        after 50
    }
    fconfigure stdin -blocking 1
    if {$poll == 100} {
        log "no answer"
        exit 1
    }
    return $line
}

proc fake::source_circuit {file} {
    variable circuit
    variable parameters
    variable pending
    variable stops
    variable state
    if {![file readable $file]} {
        say "Error: Could not find file $file"
        return
    }
    set channel [open $file r]
    set own [read $channel]
    close $channel
    set text [read_deck $file $file]
    say "" "Circuit: [lindex [split $own \n] 0]" ""

    set values [dict create]
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.param\s+(.*)$} $line -> pairs]} {
            foreach {- key value} [regexp -all -inline {(\w+)=(\S+)} $pairs] {
                dict set values [string tolower $key] $value
            }
        }
    }

    # numparam errors
    set missing [undefined $own [dict keys $values]]
    if {[llength $missing] > 0} {
        foreach entry $missing {
            lassign $entry number name
            say "Netlist line no. $number:" "Undefined parameter \[$name\]" \
                "Netlist line no. $number:" "Cannot compute substitute"
        }
        if {[ask] eq "n"} {
            say "" "ERROR: fatal error in ngspice, exit(1)"
            log "exit 1"
            exit 1
        }
        lassign [lindex $missing 0] number
        say "Error on line $number or its substitute:" \
            "  [string trim [lindex [split $own \n] [expr {$number - 1}]]]" \
            "  unknown parameter (numparm__________00000001) " \
            "    Simulation interrupted due to error!" ""
        set circuit ""
        return
    }

    if {[catch {describe $text} settings]} {
        say "Error: $settings"
        return
    }
    set solver "SPARSE 1.3"
    if {[regexp -nocase -line {^\.options?\s.*\mklu\M} $text]} { set solver KLU }
    dict set settings solver $solver
    set circuit $settings
    set parameters [dict create slew 20e-12 cload 1e-15]
    dict for {key value} $values {
        if {![catch {number $value} parsed]} { dict set parameters $key $parsed }
    }
    set pending [dict create]
    set stops {}
    set state none
}

# ----------------------------------------------------------------------
# Commands
# ----------------------------------------------------------------------

proc fake::command {line} {
    variable circuit
    variable parameters
    variable pending
    variable stops
    variable stop_count
    variable state
    variable times
    variable vectors
    set word [lindex [regexp -inline {^\S+} $line] 0]
    set rest [string trim [string range $line [string length $word] end]]
    switch -- $word {
        osdi {
            if {![file readable $rest]} {
                say "Error opening osdi lib \"$rest\": No such file or directory!"
            }
        }
        set {}
        echo { say $rest }
        source { source_circuit $rest }
        delete {
            if {$rest eq "all"} { set stops {} }
        }
        alterparam {
            if {![regexp {^(\w+)\s*=\s*(\S+)$} $rest -> key value] || [catch {number $value} parsed]} {
                say "Error: alterparam: cannot read '$rest'"
                return
            }
            dict set pending [string tolower $key] $parsed
        }
        reset {
            if {$circuit eq ""} { say "Error: there aren't any circuits loaded." ; return }
            set parameters [dict merge $parameters $pending]
            set pending [dict create]
            set state none
            say "Reset re-loads circuit fake" "" "Circuit: fake" ""
        }
        stop {
            if {![regexp {^when v\(tick\) > (\S+)$} $rest -> limit] || [catch {number $limit} parsed]} {
                say "Error: the fake stops only on v(tick): '$rest'"
                return
            }
            incr stop_count
            lappend stops [list $stop_count [ps $parsed] "stop  when v(tick) > [format %g $parsed]"]
        }
        tran { tran $rest }
        resume {
            if {$state ne "paused"} {
                say "Note: run starting" "Warning: No job (tran, ac, op etc.) defined:" "run simulation not started"
                return
            }
            advance resume
        }
        meas - measure { measure $line }
        let { let $line }
        print { print $rest }
        wrnodev { wrnodev $rest }
        remcirc {
            set circuit ""
            set stops {}
            set state none
        }
        destroy {
            set times {}
            set vectors [dict create]
        }
        default {
            say "$word: no such command available in ngspice"
        }
    }
}

# A command word named by FAKE_NGSPICE_CRASH ends the process at once,
# with no output, as a crash of ngspice would.
proc fake::main {arguments} {
    variable prompt
    global env
    if {"-p" ni $arguments} {
        puts stderr "fake ngspice: only pipe mode (-p) is faked"
        exit 2
    }
    fconfigure stdout -buffering line
    set crash [expr {[info exists env(FAKE_NGSPICE_CRASH)] ? $env(FAKE_NGSPICE_CRASH) : ""}]
    log "start [pid]"
    while {[gets stdin line] >= 0} {
        set line [string trim $line]
        if {$line eq ""} { continue }
        say "ngspice $prompt -> $line"
        incr prompt
        set word [lindex [regexp -inline {^\S+} $line] 0]
        if {$word eq $crash} {
            log "crash $word"
            exit 1
        }
        if {$word eq "quit"} {
            say "ngspice-45 done"
            log "quit"
            exit 0
        }
        # a slip of the fake itself is printed as an error, never a crash
        if {[catch {command $line} message]} {
            say "Error: fake ngspice: $message"
        }
    }
    log "end of input"
    exit 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    fake::main $argv
}
