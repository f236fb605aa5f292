# ----------------------------------------------------------------------
# session.tcl      ngspice sessions, cache and records
# ----------------------------------------------------------------------

namespace eval egwatt {
    # path -> size, mtime and digest
    variable file_digests [dict create]
}

# Cache key: the deck text, the digest of every file it reads and the
# digest of the kit's OSDI model. The project's own path is taken out,
# so that a copy of the project finds the records of its original.
proc egwatt::session_key {deck inputs} {
    variable root
    set token [sha2::SHA256Init]
    sha2::SHA256Update $token [string map [list $root @ROOT@] $deck]
    foreach path [concat $inputs [list [osdi_file]]] {
        sha2::SHA256Update $token "\0[file tail $path]\0[file_digest $path]"
    }
    return [sha2::Hex [sha2::SHA256Final $token]]
}

# Digest of one session input, kept for the process by path, size and
# mtime, because pure-Tcl SHA-256 takes seconds on the OSDI model. A
# file changed less than two seconds ago is hashed afresh and not kept,
# because a second write in the same second leaves size and mtime alike.
proc egwatt::file_digest {path {now ""}} {
    variable root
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

    set channel [open $path rb]
    set digest [sha2::sha256 -hex -- [string map [list $root @ROOT@] [read $channel]]]
    close $channel
    if {$now > $status(mtime) + 1} {
        dict set file_digests $path [list {*}$stamp $digest]
    } else {
        dict unset file_digests $path
    }
    return $digest
}

# Runs one deck in its own folder unless its record is cached, and
# returns the parsed record. Any ngspice error stops with the bench name.
proc egwatt::run_session {bench deck run_dir inputs} {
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

# Runs ngspice in the run folder, because ngspice lowercases file names
# given in a control block and so needs them relative. Returns the
# exit status and sets the message.
proc egwatt::ngspice {run_dir deck_file log_file message_var} {
    upvar 1 $message_var message
    set here [pwd]
    cd $run_dir
    set status [catch {exec ngspice -b [file tail $deck_file] >& [file tail $log_file]} message]
    cd $here
    return $status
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
        lappend points $label [json::write object \
            values [json::write object {*}$values] \
            failed [json::write array {*}$failed] \
            errors [json::write array {*}$errors]]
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
