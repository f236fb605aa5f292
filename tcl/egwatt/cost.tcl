# ----------------------------------------------------------------------
# cost.tcl      bench work against least work, cost report
# ----------------------------------------------------------------------

namespace eval egwatt::cost {
    # work over least work, per kind
    variable bound 1.2
    # display order and names
    variable names {
        states      "state writer"
        leakage     "leakage operating points"
        step        "step halving test"
        sides       "arc side states"
        arcs        "arc grid and added index rows"
        probes      "index probes"
        held        "held-event tables"
        capacitance "pin capacitance"
        offgrid     "off-grid direct runs"
        second      "second simulation"
        cycle       "armed cycles, enabled cycles and data glitches"
        hold        "long leakage holds"
    }
    variable fields {timepoints least simulated_ps points runs}
    variable counts {timepoints least points runs}
    # wall time keys
    variable times_keys {
        cold_check_s  "`make -j2 check` from an empty build"
        cached_make_s "`make -j2 sample` after touching config/corners.tcl, every bench cached"
    }
}

# ----------------------------------------------------------------------
# Account files
# ----------------------------------------------------------------------

# line of a word
proc egwatt::cost::line_of {text word} {
    if {![regexp -indices "(?:^|\\s)[regsub -all {\W} $word {\\&}](?:\\s|$)" $text found]} {
        return ""
    }
    return [expr {1 + [regexp -all {\n} [string range $text 0 [lindex $found 0]]]}]
}

proc egwatt::cost::place {path text word} {
    set line [line_of $text $word]
    return [expr {$line eq "" ? $path : "$path:$line"}]
}

# A key written twice would be dropped by dict without a word, so the
# list length is compared with the dict size.
proc egwatt::cost::read_account {path} {
    variable fields
    variable counts
    if {![file isfile $path] || ![file readable $path]} {
        egwatt::fail "$path: account file is missing or unreadable"
    }
    set text [egwatt::read_text $path]
    if {[catch {dict size $text} size] || [llength $text] != 2 * $size} {
        egwatt::fail "$path: not a dict of bench kinds"
    }
    if {$size == 0} {
        egwatt::fail "$path: no bench kind in the account"
    }
    foreach {kind entry} $text {
        set where [place $path $text $kind]
        check_fields $where "kind $kind" $entry
        if {![dict exists $entry benches]} {
            egwatt::fail "$where: kind $kind has no benches"
        }
        set benches [dict get $entry benches]
        if {[catch {dict size $benches} bench_count] || [llength $benches] != 2 * $bench_count} {
            egwatt::fail "$where: the benches of kind $kind are not a dict"
        }

        # the kind's sums are those of its benches
        set sums [dict create]
        foreach field $fields { dict set sums $field 0 }
        dict for {key bench} $benches {
            check_fields $where "bench $key of kind $kind" $bench
            foreach field $fields {
                dict set sums $field [expr {[dict get $sums $field] + [dict get $bench $field]}]
            }
        }
        foreach field $fields {
            set sum [dict get $sums $field]
            if {abs($sum - [dict get $entry $field]) > 1e-6 * max(1.0, abs($sum))} {
                egwatt::fail "$where: kind $kind has $field [dict get $entry $field], its benches add up to $sum"
            }
        }
    }
    return $text
}

# Every field of a kind or bench entry, a count or a time.
proc egwatt::cost::check_fields {where what entry} {
    variable fields
    variable counts
    if {[catch {dict size $entry} entry_size] || [llength $entry] != 2 * $entry_size} {
        egwatt::fail "$where: $what is not a dict of fields"
    }
    foreach field $fields {
        if {![dict exists $entry $field]} {
            egwatt::fail "$where: $what has no $field"
        }
        set value [dict get $entry $field]
        if {$field in $counts} {
            set good [expr {[string is entier -strict $value] && $value >= 0}]
            set wanted "a count"
        } else {
            set good [expr {[string is double -strict $value] && $value >= 0}]
            set wanted "a time"
        }
        if {!$good} {
            egwatt::fail "$where: $what has $field '$value', not $wanted"
        }
    }
}

# accounts of a corner; each of the cells, where named, must have both
# processes, and only their accounts are read
proc egwatt::cost::read_corner {folder {cells {}}} {
    variable fields
    if {![file isdirectory $folder]} {
        egwatt::fail "$folder: no account folder"
    }
    set paths [lsort [glob -nocomplain -types f -directory $folder *.*.dict]]
    if {[llength $paths] == 0} {
        egwatt::fail "$folder: no account file (CELL.PROCESS.dict)"
    }
    foreach cell $cells {
        foreach process {characterize check} {
            if {[file join $folder $cell.$process.dict] ni $paths} {
                egwatt::fail "$folder: no account of $cell from its $process process"
            }
        }
    }

    # only the named cells, so that the account of a cell built earlier is not summed
    if {[llength $cells] > 0} {
        set paths [lmap path $paths {
            if {[lindex [split [file tail $path] .] 0] ni $cells} { continue }
            set path
        }]
    }
    # A bench read by two processes (the state writer, by the
    # characterisation and the check) is counted once, by its key.
    set kinds [dict create]
    set counted [dict create]
    foreach path $paths {
        dict for {kind entry} [read_account $path] {
            if {![dict exists $kinds $kind]} {
                dict set kinds $kind [dict create timepoints 0 least 0 simulated_ps 0.0 points 0 runs 0]
            }
            dict for {key bench} [dict get $entry benches] {
                if {[dict exists $counted $key]} {
                    if {[dict get $counted $key] ne $kind} {
                        egwatt::fail "$path: bench $key is of kind $kind here and of kind [dict get $counted $key] in another account"
                    }
                    continue
                }
                dict set counted $key $kind
                foreach field $fields {
                    dict set kinds $kind $field [expr {[dict get $kinds $kind $field] + [dict get $bench $field]}]
                }
            }
        }
    }
    return [dict create files [lmap path $paths {file tail $path}] kinds $kinds]
}

# ----------------------------------------------------------------------
# Rows and verdict
# ----------------------------------------------------------------------

proc egwatt::cost::description {kind} {
    variable names
    return [expr {[dict exists $names $kind] ? [dict get $names $kind] : $kind}]
}

# Ratio and result of one entry. A kind with least 0 but some work is
# infinitely past the bound. Least 0 and no work (the DC operating
# points) is no transient work and takes no part in the verdict. Work
# below the least cannot come from a sound account, because the least
# counts a subset of the same time points.
proc egwatt::cost::judge {entry} {
    variable bound
    set timepoints [dict get $entry timepoints]
    set least [dict get $entry least]
    if {$least == 0} {
        if {$timepoints == 0} {
            return [list "" none]
        }
        return [list Inf MISS]
    }
    set ratio [expr {double($timepoints) / $least}]
    if {$ratio > $bound || $timepoints < $least} {
        return [list $ratio MISS]
    }
    return [list $ratio pass]
}

# kind rows and corner total
proc egwatt::cost::rows {kinds} {
    set rows {}
    set total [dict create timepoints 0 least 0 simulated_ps 0.0 points 0 runs 0]
    foreach kind [kind_order $kinds] {
        set entry [dict get $kinds $kind]
        lassign [judge $entry] ratio result
        lappend rows [row $kind [description $kind] $entry $ratio $result]
        dict for {field value} $entry {
            if {[dict exists $total $field]} {
                dict set total $field [expr {[dict get $total $field] + $value}]
            }
        }
    }
    lassign [judge $total] ratio
    lappend rows [row total "corner total" $total $ratio ""]
    return $rows
}

proc egwatt::cost::row {kind description entry ratio result} {
    return [dict create kind $kind description $description \
                timepoints [dict get $entry timepoints] least [dict get $entry least] ratio $ratio \
                simulated_ns [expr {1e-3 * [dict get $entry simulated_ps]}] \
                points [dict get $entry points] runs [dict get $entry runs] result $result]
}

# display order, unknown kinds last
proc egwatt::cost::kind_order {kinds} {
    variable names
    set present [dict keys $kinds]
    set order {}
    foreach kind [dict keys $names] {
        if {$kind in $present} { lappend order $kind }
    }
    foreach kind [lsort $present] {
        if {$kind ni $order} { lappend order $kind }
    }
    return $order
}

# A corner with no transient work has no ratio to judge, so it fails.
proc egwatt::cost::verdict {rows} {
    set worst ""
    set missed {}
    foreach row $rows {
        if {[dict get $row kind] eq "total" || [dict get $row result] eq "none"} { continue }
        if {[dict get $row result] eq "MISS"} { lappend missed [dict get $row kind] }
        if {$worst eq "" || [dict get $row ratio] > [dict get $worst ratio]} {
            set worst $row
        }
    }
    if {$worst eq ""} {
        return [dict create worst "" ratio "" pass 0 missed {} note "no bench kind with transient work"]
    }
    return [dict create worst [dict get $worst kind] ratio [dict get $worst ratio] \
                pass [expr {[llength $missed] == 0}] missed $missed note ""]
}

# ----------------------------------------------------------------------
# Wall times
# ----------------------------------------------------------------------

# wall times file
proc egwatt::cost::read_times {path} {
    variable times_keys
    if {![file isfile $path] || ![file readable $path]} {
        egwatt::fail "$path: times file is missing or unreadable"
    }
    set times [dict create]
    set number 0
    foreach line [split [egwatt::read_text $path] \n] {
        incr number
        if {[string trim $line] eq ""} { continue }
        if {![regexp {^\s*(\S+)\s+(.*\S)\s*$} $line -> key value]} {
            egwatt::fail "$path:$number: '$line' is not a key and a value"
        }
        if {$key ne "run" && ![dict exists $times_keys $key]} {
            egwatt::fail "$path:$number: unknown key '$key'"
        }
        if {[dict exists $times $key]} {
            egwatt::fail "$path:$number: $key is given twice"
        }
        if {$key ne "run" && (![string is double -strict $value] || $value < 0)} {
            egwatt::fail "$path:$number: $key '$value' is not a number of seconds"
        }
        dict set times $key $value
    }
    foreach key [list {*}[dict keys $times_keys] run] {
        if {![dict exists $times $key]} {
            egwatt::fail "$path: no $key line"
        }
    }
    return $times
}

# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------

proc egwatt::cost::ratio_text {ratio} {
    if {$ratio eq ""} { return "none" }
    if {$ratio == Inf} { return "inf" }
    return [format %.4f $ratio]
}

proc egwatt::cost::result_text {result} {
    return [expr {$result eq "none" ? "no transient work" : $result}]
}

proc egwatt::cost::accounts {files} {
    set count [llength $files]
    return [expr {$count == 1 ? "1 account" : "$count accounts"}]
}

# cells and processes read
proc egwatt::cost::processes {files} {
    set cells [dict create]
    foreach file $files {
        regexp {^(.*)\.([^.]+)\.dict$} $file -> cell process
        dict lappend cells $cell $process
    }
    set parts {}
    dict for {cell list} $cells {
        lappend parts "$cell ([join $list {, }])"
    }
    return [join $parts {, }]
}

# Markdown report
proc egwatt::cost::report_text {corners times commit dirty date} {
    variable bound
    variable times_keys
    set state [expr {$dirty ? "with local changes in the working tree" : "with a clean working tree"}]

    # heading and bound
    set lines [list "# Cost of the Benches" "" \
        "This report is generated by `make bench` from the work accounts of the characterisation" \
        "and own-check processes, and must not be edited by hand. It was made on $date from commit" \
        "$commit, $state." \
        "" "## 1. Bound" "" \
        "Each bench kind must stay within $bound times its least work (Egwatt Design Review, R10)." \
        "The work of a kind is every ngspice time point it simulated, with the points voided by an" \
        "abort and run again on the retry ladder. Its least work is, for the points that succeeded," \
        "the time that their own rule needs in whole maximum steps of the step asked for, so a run" \
        "takes a few more points than its least after each breakpoint of its sources. The leakage" \
        "operating points are DC solutions with no time point, so they have no ratio." \
        "" "## 2. Work per Corner" ""]

    # one table per corner
    set section 0
    dict for {corner data} $corners {
        incr section
        set files [dict get $data files]
        lappend lines "### 2.$section $corner" "" \
            "The table below sums the [accounts $files] read for $corner, of [processes $files]." "" \
            "| Kind | Benches | Time points | Least | Ratio | Simulated (ns) | Points | Runs | Result |" \
            "|---|---|---:|---:|---:|---:|---:|---:|---|"
        foreach row [rows [dict get $data kinds]] {
            set kind [dict get $row kind]
            lappend lines [format "| %s | %s | %d | %d | %s | %.3f | %d | %d | %s |" \
                [expr {$kind eq "total" ? "total" : "`$kind`"}] [dict get $row description] \
                [dict get $row timepoints] [dict get $row least] [ratio_text [dict get $row ratio]] \
                [dict get $row simulated_ns] [dict get $row points] [dict get $row runs] \
                [result_text [dict get $row result]]]
        }
        lappend lines ""
    }

    # worst kind per corner
    lappend lines "## 3. Verdict" "" \
        "The worst bench kind of each corner is given below, against the bound of $bound." "" \
        "| Corner | Worst kind | Ratio | Result |" "|---|---|---:|---|"
    set failed {}
    dict for {corner data} $corners {
        set verdict [verdict [rows [dict get $data kinds]]]
        if {[dict get $verdict worst] eq ""} {
            lappend lines "| $corner | [dict get $verdict note] | none | MISS |"
        } else {
            lappend lines [format "| %s | `%s` | %s | %s |" $corner [dict get $verdict worst] \
                [ratio_text [dict get $verdict ratio]] [expr {[dict get $verdict pass] ? "pass" : "MISS"}]]
        }
        if {[dict get $verdict worst] eq ""} {
            lappend failed $corner
        } elseif {![dict get $verdict pass]} {
            lappend failed "$corner ([join [dict get $verdict missed] {, }])"
        }
    }
    lappend lines ""
    if {[llength $failed] == 0} {
        lappend lines "Every bench kind is within the bound at every corner."
    } else {
        lappend lines "The cost benchmark fails at [join $failed { and }]."
    }

    # wall times
    if {[dict size $times] > 0} {
        lappend lines "" "## 4. Wall Times" "" \
            "The wall times below were measured on [dict get $times run]." "" \
            "| Run | Seconds |" "|---|---:|"
        dict for {key description} $times_keys {
            lappend lines "| $description | [dict get $times $key] |"
        }
    }
    return "[join $lines \n]\n"
}

# terminal table of a corner
proc egwatt::cost::screen_text {corner data} {
    set format "%-12s %12s %12s %8s %14s %8s %8s  %s"
    set lines [list "cost of the benches at $corner ([accounts [dict get $data files]])" \
                   [format $format kind timepoints least ratio simulated_ns points runs result]]
    set rows [rows [dict get $data kinds]]
    foreach row $rows {
        lappend lines [format $format [dict get $row kind] [dict get $row timepoints] [dict get $row least] \
            [ratio_text [dict get $row ratio]] [format %.3f [dict get $row simulated_ns]] \
            [dict get $row points] [dict get $row runs] [result_text [dict get $row result]]]
    }
    set verdict [verdict $rows]
    if {[dict get $verdict worst] eq ""} {
        lappend lines "worst: [dict get $verdict note], MISS"
    } else {
        lappend lines [format "worst: %s %s, bound %s, %s" [dict get $verdict worst] \
            [ratio_text [dict get $verdict ratio]] $egwatt::cost::bound \
            [expr {[dict get $verdict pass] ? "pass" : "MISS"}]]
    }
    return [join $lines \n]
}

# ----------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------

# commit and tree state
proc egwatt::cost::commit {} {
    if {[catch {exec git -C $egwatt::root rev-parse --short HEAD} commit]} {
        egwatt::fail "cost: git rev-parse failed: $commit"
    }
    if {[catch {exec git -C $egwatt::root status --porcelain} status]} {
        egwatt::fail "cost: git status failed: $status"
    }
    return [list $commit [expr {$status ne ""}]]
}

# The report is written and the tables printed before a kind past the
# bound fails the command, so that the failing run can be read.
proc egwatt::cost::command {words {root ""}} {
    if {$root eq ""} { set root [file join $egwatt::build cost] }

    # options and corners
    egwatt::parse_key_args cost words keys {-corners -cells -times -output} flags {}
    egwatt::need cost keys {-corners}
    set output [expr {[info exists keys(-output)] ? $keys(-output) : [file join $egwatt::build reports cost.md]}]
    set cells [expr {[info exists keys(-cells)] ? $keys(-cells) : {}}]

    # accounts and times
    set corners [dict create]
    foreach corner $keys(-corners) {
        egwatt::corner $corner
        if {[dict exists $corners $corner]} {
            egwatt::fail "cost: corner $corner is given twice"
        }
        dict set corners $corner [read_corner [file join $root $corner] $cells]
    }
    set times [expr {[info exists keys(-times)] ? [read_times $keys(-times)] : {}}]

    # report, tables, verdict
    lassign [commit] commit dirty
    set date [clock format [clock seconds] -format %Y-%m-%d]
    egwatt::write_atomic $output [report_text $corners $times $commit $dirty $date]

    set missed {}
    dict for {corner data} $corners {
        puts [screen_text $corner $data]
        set verdict [verdict [rows [dict get $data kinds]]]
        if {[dict get $verdict pass]} { continue }
        if {[dict get $verdict worst] eq ""} {
            lappend missed "$corner has [dict get $verdict note]"
        }
        foreach kind [dict get $verdict missed] {
            set ratio [lindex [judge [dict get $data kinds $kind]] 0]
            lappend missed "$kind at $corner is [ratio_text $ratio] times its least work"
        }
    }
    puts "report: $output"
    if {[llength $missed] > 0} {
        egwatt::fail "cost: past the bound of $egwatt::cost::bound or inconsistent: [join $missed {; }]"
    }
    return $output
}
