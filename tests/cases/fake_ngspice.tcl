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
    # current plot: times in ps, step, stop, run state
    variable times      {}
    variable step       0.0
    variable tstop      0.0
    variable state      none
    variable vectors    [dict create]
}

# ----------------------------------------------------------------------
# Numbers
# ----------------------------------------------------------------------

proc fake::number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?[a-z]*$} \
              $text -> mantissa suffix]} {
        error "not a number: $text"
    }
    set scale 1.0
    if {$suffix ne ""} { set scale [dict get $scales [string tolower $suffix]] }
    return [expr {$mantissa * $scale}]
}

# Times are kept in ps rounded to 1e-6 ps, so that the float noise of
# a command's seconds cannot move a pause by one timepoint.
proc fake::ps {seconds} {
    return [expr {round($seconds * 1e18) / 1e6}]
}

# ----------------------------------------------------------------------
# Synthetic circuit
# ----------------------------------------------------------------------

# Circuit settings from "* fake: key=value ..." lines, with defaults.
# Currents in mA, times in ps, leakage in pW at vdd.
proc fake::describe {text} {
    set settings [dict create pin clk edge rise vdd 0.7 tedge 50.0 peak 0.0 tau 1.0 \
                      tail 0.0 slow 1.0 leak 0.0 output {} delay 20.0 transition 15.0 abort ""]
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

# edge pin ramp
proc fake::edge_volts {settings slew_ps t} {
    set vdd [dict get $settings vdd]
    set start [dict get $settings tedge]
    set share [expr {min(1.0, max(0.0, ($t - $start) / ($slew_ps / 0.8)))}]
    if {[dict get $settings edge] eq "fall"} { set share [expr {1.0 - $share}] }
    return [expr {$vdd * $share}]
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

# vector over the current plot
proc fake::vector {name} {
    variable circuit
    variable parameters
    variable times
    set settings $circuit
    set slew [expr {1e12 * [dict get $parameters slew]}]
    set name [string tolower $name]
    if {$name eq "v(tick)" || $name eq "time"} {
        return [lmap t $times { expr {1e-12 * $t} }]
    }
    if {$name eq "i(vdd)"} {
        return [lmap t $times { expr {-1e-3 * [supply_ma $settings $t]} }]
    }
    if {$name eq "v([dict get $settings pin])"} {
        return [lmap t $times { edge_volts $settings $slew $t }]
    }
    if {[regexp {^v\((\w+)\)$} $name -> node] && [dict exists $settings output $node]} {
        set wave [dict get $settings output $node]
        return [lmap t $times { output_volts $settings $slew $wave $t }]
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

# run on the maximum step
proc fake::advance {how} {
    variable times
    variable step
    variable tstop
    variable state
    variable stops
    variable circuit
    say "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000" ""
    if {$how eq "tran"} {
        say "Initial Transient Solution" "--------------------------" "" \
            "Node                                   Voltage" \
            "----                                   -------" \
            "tick                                         0" ""
    }
    set added 0
    set abort [dict get $circuit abort]
    while {1} {
        set t [expr {round([llength $times] * $step * 1e6) / 1e6}]
        if {$t > $tstop} {
            set state done
            say "" "No. of Data Rows : [llength $times]"
            break
        }
        if {$abort ne "" && $t > $abort} {
            set state aborted
            say "doAnalyses: TRAN:  Timestep too small; time = [format %g [expr {1e-12 * $t}]], timestep = 1.25e-22: trouble with node \"xdut.net1\"" \
                "" "tran simulation(s) aborted"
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
            set state paused
            say $met "doAnalyses: pause requested" "" \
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
proc fake::at {values t} {
    variable times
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

# A span that ngspice would clip to the data is a failure here, so
# that a driver measuring past its pause is caught.
proc fake::inside {from to} {
    variable times
    return [expr {[llength $times] >= 2 && $from >= [lindex $times 0] && $to <= [lindex $times end] && $from <= $to}]
}

proc fake::measure {line} {
    variable times
    if {![regexp -nocase {^meas(?:ure)?\s+tran\s+(\S+)\s+(\S+)\s+(.*)$} $line -> name kind rest]} {
        say "Error: measure: cannot read '$line'"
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
            if {$values eq ""} { failed $line $name "when(WHEN)" ; return }
            set level [number $level]
            set td [expr {$td eq "" ? 0.0 : [ps [number $td]]}]

            # crossing N after td
            set seen 0
            for {set i 1} {$i < [llength $times]} {incr i} {
                set y0 [lindex $values [expr {$i - 1}]]
                set y1 [lindex $values $i]
                set up [expr {$y0 < $level && $y1 >= $level}]
                set down [expr {$y0 > $level && $y1 <= $level}]
                if {!(($direction eq "rise" && $up) || ($direction eq "fall" && $down) ||
                      ($direction eq "cross" && ($up || $down)))} { continue }
                set t0 [lindex $times [expr {$i - 1}]]
                set t1 [lindex $times $i]
                set t [expr {$t0 + ($t1 - $t0) * ($level - $y0) / ($y1 - $y0)}]
                if {$t < $td} { continue }
                if {[incr seen] == $count} {
                    say [format "%-20s=  %e" $name [expr {1e-12 * $t}]]
                    return
                }
            }
            failed $line $name "when(WHEN)"
        }
        integ - min - max {
            if {![regexp -nocase {^(\S+)\s+from=(\S+)\s+to=(\S+)$} $rest -> vector from to]} {
                say "Error: measure $name: cannot read '$rest'"
                return
            }
            set values [vector $vector]
            set from [ps [number $from]]
            set to [ps [number $to]]
            if {$values eq "" || ![inside $from $to]} { failed $line $name [string toupper $kind] ; return }
            set points [list [list $from [at $values $from]]]
            foreach t $times y $values {
                if {$t > $from && $t < $to} { lappend points [list $t $y] }
            }
            lappend points [list $to [at $values $to]]
            if {$kind eq "integ"} {
                # trapezoids over the span
                set total 0.0
                for {set i 1} {$i < [llength $points]} {incr i} {
                    lassign [lindex $points [expr {$i - 1}]] a ya
                    lassign [lindex $points $i] b yb
                    set total [expr {$total + 0.5 * ($ya + $yb) * ($b - $a)}]
                }
                say [format "%-20s=  %.5e from=  %.5e to=  %.5e" $name [expr {1e-12 * $total}] \
                         [expr {1e-12 * $from}] [expr {1e-12 * $to}]]
                return
            }
            set best [lindex $points 0]
            foreach point $points {
                set y [lindex $point 1]
                if {($kind eq "min" && $y < [lindex $best 1]) || ($kind eq "max" && $y > [lindex $best 1])} {
                    set best $point
                }
            }
            say [format "%-20s=  %e at=  %e" $name [lindex $best 1] [expr {1e-12 * [lindex $best 0]}]]
        }
        find {
            if {![regexp -nocase {^(\S+)\s+at=(\S+)$} $rest -> vector when]} {
                say "Error: measure $name: cannot read '$rest'"
                return
            }
            set values [vector $vector]
            set when [ps [number $when]]
            if {$values eq "" || ![inside $when $when]} { failed $line $name "find(AT)" ; return }
            say [format "%-20s=  %e" $name [at $values $when]]
        }
        default {
            say "Error: measure $name: the fake does not know '$kind'"
        }
    }
}

# ----------------------------------------------------------------------
# Vectors of let and print
# ----------------------------------------------------------------------

proc fake::let {line} {
    variable times
    variable vectors
    if {![regexp {^let\s+(\w+)\s*=\s*(.*?)\s*$} $line -> name expression]} {
        say "Error: let: cannot read '$line'"
        return
    }
    if {[regexp {^[-+0-9.eE]+$} $expression] && [string is double -strict $expression]} {
        dict set vectors $name [expr {double($expression)}]
        return
    }
    if {[llength $times] == 0} {
        say "Error: no vector time in the current plot"
        return
    }
    if {$expression eq "length(time)"} {
        dict set vectors $name [llength $times]
    } elseif {$expression eq {time[length(time) - 1]}} {
        dict set vectors $name [expr {1e-12 * [lindex $times end]}]
    } elseif {[regexp {^mean\(time le (\S+)\) \* length\(time\)$} $expression -> limit]} {
        set limit [ps [number $limit]]
        set count 0
        foreach t $times { if {$t <= $limit} { incr count } }
        dict set vectors $name $count
    } else {
        say "Error: the fake does not evaluate '$expression'"
    }
}

proc fake::print {name} {
    variable vectors
    if {![dict exists $vectors $name]} {
        say "Warning from checkvalid: vector $name is not available or has zero length."
        return
    }
    say [format "%s = %e" $name [dict get $vectors $name]]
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
# Commands
# ----------------------------------------------------------------------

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
    set text [read $channel]
    close $channel
    if {[catch {describe $text} settings]} {
        say "Error: $settings"
        return
    }
    set circuit $settings
    set parameters [dict create slew 20e-12 cload 1e-15]
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.param\s+(.*)$} $line -> pairs]} {
            foreach {- key value} [regexp -all -inline {(\w+)=(\S+)} $pairs] {
                if {![catch {number $value} parsed]} { dict set parameters [string tolower $key] $parsed }
            }
        }
    }
    set pending [dict create]
    set stops {}
    set state none
    say "" "Circuit: [lindex [split $text \n] 0]" ""
}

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
            lappend stops [list $stop_count [ps $parsed] "stop  when v(tick) > $limit"]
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
