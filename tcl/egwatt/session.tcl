# ----------------------------------------------------------------------
# session.tcl      ngspice sessions, cache and records
# ----------------------------------------------------------------------

namespace eval egwatt {
    # path -> size, mtime and digest
    variable file_digests [dict create]
}

namespace eval egwatt::session {
    # simulator, started in pipe mode
    variable program        ngspice
    variable channel        ""
    variable folder         ""
    variable sequence       0
    # output kept for an error report
    variable tail_lines     12
    variable tail           {}
    # cell and corner of the progress lines
    variable context        ""
    # bench kind -> timepoints, least timepoints, simulated ps, points
    variable work           [dict create]
}

# ----------------------------------------------------------------------
# Cache keys
# ----------------------------------------------------------------------

# Cache key: the bench text, the simulator, the digest of every file
# the bench reads and the digest of the kit's OSDI model. The project's
# own path is taken out, so that a copy of the project finds the records
# of its original.
proc egwatt::session_key {text inputs} {
    variable root
    set token [sha2::SHA256Init]
    sha2::SHA256Update $token [string map [list $root @ROOT@] $text]
    sha2::SHA256Update $token "\0[session::simulator]"
    foreach path [concat $inputs [list [osdi_file]]] {
        sha2::SHA256Update $token "\0[file tail $path]\0[file_digest $path]"
    }
    return [sha2::Hex [sha2::SHA256Final $token]]
}

# Digest of one session input by sha256sum, kept for the process by
# path, size and mtime. A file changed less than two seconds ago is
# hashed afresh and not kept, because a second write in the same second
# leaves size and mtime alike.
proc egwatt::file_digest {path {now ""}} {
    variable file_digests
    if {![file isfile $path] || ![file readable $path]} {
        fail "session input $path is missing"
    }
    if {$now eq ""} { set now [clock seconds] }
    file stat $path status
    set stamp [list $status(size) $status(mtime)]

    # kept digest
    if {[dict exists $file_digests $path]} {
        lassign [dict get $file_digests $path] size mtime digest
        if {[list $size $mtime] eq $stamp} {
            return $digest
        }
    }

    if {[catch {exec sha256sum -b $path} line]} {
        fail "session input $path: sha256sum failed: $line"
    }
    if {![regexp {^([0-9a-f]{64}) } $line -> digest]} {
        fail "session input $path: sha256sum printed '$line'"
    }
    if {$now > $status(mtime) + 1} {
        dict set file_digests $path [list {*}$stamp $digest]
    } else {
        dict unset file_digests $path
    }
    return $digest
}

# ----------------------------------------------------------------------
# Batch decks
# ----------------------------------------------------------------------

# Runs one whole deck with its own .control block in its own folder
# unless its record is cached, and returns the parsed record. Used by
# the block and path studies, whose decks are single transients.
proc egwatt::run_deck {bench deck run_dir inputs} {
    variable build
    set key [session_key $deck $inputs]
    set cached [file join $build cache $key.json]
    if {[file exists $cached]} {
        set record [read_record $cached]
        dict set record cached 1
        return $record
    }
    file mkdir $run_dir
    set deck_file [file join $run_dir $bench.sp]
    set log_file [file join $run_dir $bench.log]
    write_atomic $deck_file $deck
    set status [ngspice $run_dir $deck_file $log_file message]
    set log [read_text $log_file]
    set record [measure::parse $log]
    dict set record bench $bench
    dict set record key $key
    set point_errors 0
    foreach label [dict get $record order] {
        incr point_errors [llength [dict get $record points $label errors]]
    }
    if {$status != 0 && $point_errors == 0} {
        dict lappend record errors "ngspice exited with an error: $message ([file tail $log_file])"
    }
    if {[llength [dict get $record order]] == 0} {
        dict lappend record errors "no point was printed"
    }
    if {[llength [dict get $record errors]] > 0} {
        fail "bench $bench in $run_dir: [join [lrange [dict get $record errors] 0 4] {; }]"
    }
    write_record $cached $record
    dict set record cached 0
    return $record
}

# Runs ngspice in batch mode in the run folder, because ngspice
# lowercases file names given in a control block and so needs them
# relative. Returns the exit status and sets the message.
proc egwatt::ngspice {run_dir deck_file log_file message_var} {
    upvar 1 $message_var message
    set here [pwd]
    cd $run_dir
    set status [catch {exec {*}$session::program -b [file tail $deck_file] >& [file tail $log_file]} message]
    cd $here
    return $status
}

# ----------------------------------------------------------------------
# One ngspice process per cell and corner
# ----------------------------------------------------------------------

# Sets the run folder and the names of the progress lines. A process of
# another folder is ended; the new one starts at the first bench that
# is not cached, so that a cached rerun starts no ngspice at all.
proc egwatt::session::use {cell corner} {
    variable folder
    variable context
    set wanted [file join $egwatt::build runs $cell $corner]
    if {$wanted ne $folder} {
        finish
        set folder $wanted
    }
    set context "$cell $corner"
}

proc egwatt::session::running {} {
    variable channel
    return [expr {$channel ne ""}]
}

# Starts ngspice in pipe mode in the run folder and loads the OSDI model.
proc egwatt::session::start {} {
    variable program
    variable channel
    variable folder
    variable tail
    if {$folder eq ""} {
        egwatt::fail "session: no cell and corner chosen before the first bench"
    }
    file mkdir $folder
    set here [pwd]
    cd $folder
    set status [catch {open |[list {*}$program -p -n 2>@1] r+} opened]
    cd $here
    if {$status != 0} {
        egwatt::fail "session: ngspice could not be started: $opened"
    }
    set channel $opened
    fconfigure $channel -buffering line -translation lf -blocking 0
    set tail {}
    set output [send [list "osdi [egwatt::osdi_file]" "set num_threads=1"] "session start"]
    foreach line $output {
        if {[regexp {^Error|no such command} $line]} {
            finish
            egwatt::fail "session: loading [egwatt::osdi_file] failed: $line"
        }
    }
}

# Ends the process, if any.
proc egwatt::session::finish {} {
    variable channel
    if {$channel eq ""} { return }
    catch {puts $channel quit}
    catch {close $channel}
    set channel ""
}

# Sends command lines and returns the output lines up to a marker that
# the process echoes after them. An end of the output is a crash,
# reported with the bench and point of where and the last lines. On a
# circuit with an undefined parameter ngspice asks "Run Spice anyway?
# y/n ?" and takes the next line, the marker's echo, as a wrong answer,
# then waits for another; the parameter error that comes before the
# question is answered no and is an error.
proc egwatt::session::send {lines where} {
    variable channel
    variable sequence
    variable tail
    variable tail_lines
    variable ready
    if {$channel eq ""} { start }
    incr sequence
    set marker "egwatt_done_$sequence"
    if {[catch {
        foreach line $lines { puts $channel $line }
        puts $channel "echo $marker"
        flush $channel
    } message]} {
        crashed $where $message
    }
    set output {}
    set partial ""
    while {1} {
        if {[catch {read $channel} chunk]} {
            crashed $where $chunk
        }
        if {$chunk eq ""} {
            if {[eof $channel]} {
                crashed $where "end of output"
            }
            if {[regexp {y/n \?\s*$} $partial]} {
                catch {puts $channel n; flush $channel}
                set question [string trim $partial]
                finish
                egwatt::fail "ngspice asked '$question' during $where; the circuit has an error"
            }
            fileevent $channel readable [list set ::egwatt::session::ready 1]
            vwait ::egwatt::session::ready
            fileevent $channel readable {}
            continue
        }
        append partial $chunk
        while {[set newline [string first \n $partial]] >= 0} {
            set line [string range $partial 0 [expr {$newline - 1}]]
            set partial [string range $partial [expr {$newline + 1}] end]
            if {$line eq $marker} {
                return $output
            }
            if {[regexp {^(Undefined parameter|Cannot compute substitute|Numparam expansion errors)} $line]} {
                catch {puts $channel n; flush $channel}
                finish
                egwatt::fail "ngspice stopped at '[string trim $line]' during $where; the circuit has an undefined parameter"
            }
            lappend output $line
            lappend tail $line
            if {[llength $tail] > $tail_lines} {
                set tail [lrange $tail end-[expr {$tail_lines - 1}] end]
            }
        }
    }
}

proc egwatt::session::crashed {where message} {
    variable channel
    variable tail
    catch {close $channel}
    set channel ""
    set last [lmap line [lrange $tail end-3 end] {string trim $line}]
    egwatt::fail "ngspice ended during $where ($message); last lines: [join $last { | }]"
}

# Rounds a stop time up to a whole number of steps, so that the last
# step of a transient is never a sliver that aborts the run.
proc egwatt::session::whole_step {time_ps step_ps} {
    if {!($step_ps > 0)} {
        egwatt::fail "step $step_ps ps is not positive"
    }
    set steps [expr {$time_ps / $step_ps}]
    set whole [expr {round($steps)}]
    if {abs($steps - $whole) > 1e-6} {
        set whole [expr {int(ceil($steps))}]
    }
    return [expr {$whole * $step_ps}]
}

# ----------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------

# A bench is one circuit (a deck without a control block, read into the
# process by source) and its points. Each point is run by a driver, a
# command prefix called with the point and a place for errors, that
# talks to the process through send and returns a dict of the point's
# output lines and any texts to keep (a node file); a driver may stop,
# test and resume a transient. The cache key holds the circuit, the
# points, the drivers' code and the input files, so that a changed rule
# or stimulus reruns the bench. Returns the record, with the kind's work
# added to the session's account.
proc egwatt::session::run_bench {kind bench circuit points driver inputs} {
    variable folder
    set description [list $circuit [lmap point $points {dict remove $point event}] $driver \
                         [code_digest] [driver_settings]]
    set key [egwatt::session_key $description $inputs]
    set cached [file join $egwatt::build cache $key.json]
    progress $kind $bench start [llength $points]
    if {[file exists $cached]} {
        set record [egwatt::read_record $cached]
        dict set record cached 1
        account $kind $record
        progress $kind $bench end [llength $points] $record
        return $record
    }

    set file [string tolower "$bench.sp"]
    egwatt::write_atomic [file join $folder $file] $circuit
    set where "bench $bench"
    set output [send [list "source $file"] $where]
    set errors [source_errors $output]
    set log {}
    set texts [dict create]
    if {[llength $errors] == 0} {
        foreach point $points {
            set label [dict get $point label]
            set out [{*}$driver $point "$where point $label"]
            lappend log "point = $label" {*}[dict get $out lines]
            if {[dict exists $out texts]} {
                dict set texts $label [dict get $out texts]
            }
        }
    }
    send [list "remcirc" "destroy all"] $where
    set record [egwatt::measure::parse [join $log \n]]
    dict set record bench $bench
    dict set record key $key
    dict for {label text} $texts {
        dict set record points $label texts $text
    }
    if {[llength $errors] > 0} {
        egwatt::fail "$where in $folder: circuit $file: [join [lrange $errors 0 2] {; }]"
    }
    if {[llength [dict get $record errors]] > 0} {
        egwatt::fail "$where in $folder: [join [lrange [dict get $record errors] 0 2] {; }]"
    }
    foreach point $points {
        if {[dict get $point label] ni [dict get $record order]} {
            egwatt::fail "$where: point [dict get $point label] printed nothing"
        }
    }
    egwatt::write_record $cached $record
    dict set record cached 0
    account $kind $record
    progress $kind $bench end [llength $points] $record
    return $record
}

# Digest of the code that drives points and applies their rules, once
# per process, for the cache key.
proc egwatt::session::code_digest {} {
    variable code
    if {[info exists code]} { return $code }
    set names {::egwatt::write_record ::egwatt::read_record ::egwatt::session_key}
    foreach space {::egwatt::session ::egwatt::bench ::egwatt::power ::egwatt::leakage ::egwatt::measure} {
        lappend names {*}[lsort [info procs ${space}::*]]
    }
    set text {}
    foreach name $names {
        set arguments [lmap argument [info args $name] {
            if {[info default $name $argument value]} { list $argument $value } else { set argument }
        }]
        append text $name\0$arguments\0[info body $name]\0
    }
    set code [sha2::sha256 -hex -- $text]
    return $code
}

# The simulator's command and the digest of every file it names (the
# ngspice executable, or a stand-in script and its interpreter), once
# per process, for the cache key, so that another ngspice reruns.
proc egwatt::session::simulator {} {
    variable program
    variable simulator
    if {[info exists simulator] && [lindex $simulator 0] eq $program} { return $simulator }
    set identity [list $program]
    foreach word $program {
        set path [expr {[file exists $word] ? $word : [lindex [auto_execok $word] 0]}]
        if {$path eq "" || ![file isfile $path]} {
            egwatt::fail "session: the simulator $word is not found"
        }
        lappend identity [egwatt::file_digest [file normalize $path]]
    }
    set simulator $identity
    return $simulator
}

# Rule settings that a driver reads, for the cache key.
proc egwatt::session::driver_settings {} {
    set settings [list ::egwatt::default_step_ps $egwatt::default_step_ps]
    foreach space {::egwatt::power ::egwatt::bench ::egwatt::leakage} {
        foreach name [lsort [info vars ${space}::*]] {
            # the memos of points and states are arrays
            if {![info exists $name] || [array exists $name]} { continue }
            lappend settings $name [set $name]
        }
    }
    return $settings
}

# Lines of a source command that void the circuit.
proc egwatt::session::source_errors {output} {
    set errors {}
    foreach line $output {
        if {[regexp {^Error|[Ss]imulation interrupted due to error|[Uu]nable to find|could not find} $line]} {
            lappend errors [string trim $line]
        }
    }
    return $errors
}

# ----------------------------------------------------------------------
# Work account and progress
# ----------------------------------------------------------------------

# Adds the timepoints of a record's points to its kind: every point's
# timepoints, and the least timepoints of the points that succeeded.
# Each bench is kept under its key, so that a bench that two processes
# read (the state writer) is counted once by the cost report.
proc egwatt::session::account {kind record} {
    variable work
    set key [dict get $record key]
    if {![dict exists $work $kind]} {
        dict set work $kind [dict create timepoints 0 least 0 simulated_ps 0.0 points 0 runs 0 benches {}]
    }
    if {[dict exists $work $kind benches $key]} { return }
    set bench [dict create timepoints 0 least 0 simulated_ps 0.0 points 0 runs 0]
    foreach label [dict get $record order] {
        set point [dict get $record points $label]
        set values [dict get $point values]
        if {[dict exists $values timepoints]} {
            dict incr bench timepoints [expr {round([dict get $values timepoints])}]
        }
        if {[dict exists $values simulated]} {
            dict set bench simulated_ps [expr {[dict get $bench simulated_ps] + 1e12 * [dict get $values simulated]}]
        }
        dict incr bench runs
        if {[llength [dict get $point errors]] == 0 && [dict exists $values least]} {
            dict incr bench least [expr {round([dict get $values least])}]
            dict incr bench points
        }
    }
    set entry [dict get $work $kind]
    dict for {field value} $bench {
        dict set entry $field [expr {[dict get $entry $field] + $value}]
    }
    dict set entry benches $key $bench
    dict set work $kind $entry
}

# Writes the account of one process: kind -> timepoints, least,
# simulated ps, points, runs and the same figures of each bench by key.
proc egwatt::session::write_work {what corner cell} {
    variable work
    set path [file join $egwatt::build cost $corner $cell.$what.dict]
    egwatt::write_atomic $path "$work\n"
    return $path
}

proc egwatt::session::reset_work {} {
    variable work
    set work [dict create]
}

# One line as a bench starts and as it ends: cell, corner, kind, bench,
# points, and at the end the simulated time and timepoints.
proc egwatt::session::progress {kind bench phase count {record ""}} {
    variable context
    set stamp [clock format [clock seconds] -format %H:%M:%S]
    if {$phase eq "start"} {
        puts "$stamp $context: $kind $bench: 0 of $count points"
    } else {
        set simulated 0.0
        set timepoints 0
        set voided 0
        foreach label [dict get $record order] {
            if {[llength [dict get $record points $label errors]] > 0} { incr voided }
            set values [dict get $record points $label values]
            if {[dict exists $values simulated]} {
                set simulated [expr {$simulated + 1e9 * [dict get $values simulated]}]
            }
            if {[dict exists $values timepoints]} {
                incr timepoints [expr {round([dict get $values timepoints])}]
            }
        }
        set how [expr {[dict get $record cached] ? "cached" : "run"}]
        set done [expr {[llength [dict get $record order]] - $voided}]
        set note [expr {$voided > 0 ? ", $voided voided" : ""}]
        puts [format "%s %s: %s %s: %d of %d points%s, %.3f ns simulated, %d timepoints (%s)" \
                  $stamp $context $kind $bench $done $count $note \
                  $simulated $timepoints $how]
    }
    flush stdout
}

# ----------------------------------------------------------------------
# Records as JSON
# ----------------------------------------------------------------------

proc egwatt::write_record {path record} {
    set points {}
    foreach label [dict get $record order] {
        set values {}
        dict for {name value} [dict get $record points $label values] {
            lappend values $name [format %.9g $value]
        }
        set failed [lmap name [dict get $record points $label failed] {json::write string $name}]
        set errors [lmap line [dict get $record points $label errors] {json::write string $line}]
        set texts {}
        if {[dict exists $record points $label texts]} {
            dict for {name text} [dict get $record points $label texts] {
                lappend texts $name [json::write string $text]
            }
        }
        lappend points $label [json::write object \
            values [json::write object {*}$values] \
            failed [json::write array {*}$failed] \
            errors [json::write array {*}$errors] \
            texts [json::write object {*}$texts]]
    }
    set text [json::write object \
        bench [json::write string [dict get $record bench]] \
        key [json::write string [dict get $record key]] \
        order [json::write array {*}[lmap label [dict get $record order] {json::write string $label}]] \
        points [json::write object {*}$points] \
        errors [json::write array]]
    write_atomic $path "$text\n"
}

proc egwatt::read_record {path} {
    if {[catch {json::json2dict [read_text $path]} record]} {
        fail "$path: unreadable record: $record"
    }
    foreach key {bench key order points errors} {
        if {![dict exists $record $key]} {
            fail "$path: record has no $key"
        }
    }
    return $record
}
