# ----------------------------------------------------------------------
# cost.test      work accounts, cost verdict and report
# ----------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

# the package, also when this file runs in its own interpreter
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require egwatt

proc case_path {name} {
    return [file join [testsDirectory] cases $name]
}

proc corner_case {name {corner tt_0p70v_25c}} {
    return [egwatt::cost::read_corner [file join [case_path $name] $corner]]
}

# worst kind, its ratio and the pass flag of a case corner
proc case_verdict {name} {
    set verdict [egwatt::cost::verdict [egwatt::cost::rows [dict get [corner_case $name] kinds]]]
    list [dict get $verdict worst] [egwatt::cost::ratio_text [dict get $verdict ratio]] \
        [dict get $verdict pass] [dict get $verdict missed]
}

proc row_of {name kind} {
    foreach row [egwatt::cost::rows [dict get [corner_case $name] kinds]] {
        if {[dict get $row kind] eq $kind} { return $row }
    }
    error "no row $kind"
}

# ----------------------------------------------------------------------
# Bound
# ----------------------------------------------------------------------

test cost-bound-1 {arcs at 11999 over 10000 time points is just inside 1.2} -body {
    case_verdict cost_inside
} -result {arcs 1.1999 1 {}}

test cost-bound-2 {arcs at 12001 over 10000 time points is just past 1.2 and fails} -body {
    case_verdict cost_past
} -result {arcs 1.2001 0 arcs}

test cost-bound-3 {exactly 1.2 is within the bound} -body {
    egwatt::cost::judge {timepoints 6 least 5}
} -result {1.2 pass}

test cost-bound-4 {work one time point below the least is an inconsistent account and fails} -body {
    list [case_verdict cost_below] [dict get [row_of cost_below arcs] result]
} -result {{states 1.0000 0 arcs} MISS}

# ----------------------------------------------------------------------
# Worst kind
# ----------------------------------------------------------------------

test cost-worst-1 {arcs 1.15 before held 1.05 in display order: arcs is the worst} -body {
    case_verdict cost_worst_arcs
} -result {arcs 1.1500 1 {}}

test cost-worst-2 {arcs 1.05 before held 1.15: held is the worst} -body {
    case_verdict cost_worst_held
} -result {held 1.1500 1 {}}

test cost-worst-3 {equal ratios name the first kind in display order} -body {
    set kinds {held {timepoints 11 least 10 simulated_ps 1 points 1 runs 1}
               arcs {timepoints 11 least 10 simulated_ps 1 points 1 runs 1}}
    dict get [egwatt::cost::verdict [egwatt::cost::rows $kinds]] worst
} -result arcs

# ----------------------------------------------------------------------
# Kinds without transient work
# ----------------------------------------------------------------------

test cost-zero-1 {probes with 50 time points and least 0 are infinitely past the bound} -body {
    list [case_verdict cost_zero] [dict get [row_of cost_zero probes] result]
} -result {{probes inf 0 probes} MISS}

test cost-zero-2 {the DC operating points are no transient work, not a pass} -body {
    set row [row_of cost_zero leakage]
    list [egwatt::cost::ratio_text [dict get $row ratio]] [egwatt::cost::result_text [dict get $row result]]
} -result {none {no transient work}}

test cost-zero-3 {a corner with only DC operating points has nothing to judge and fails} -body {
    set verdict [egwatt::cost::verdict [egwatt::cost::rows [dict get [corner_case cost_dc_only] kinds]]]
    list [dict get $verdict pass] [dict get $verdict note]
} -result {0 {no bench kind with transient work}}

# ----------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------

test cost-read-1 {a missing corner folder fails with its path} -body {
    corner_case cost_inside ss_0p63v_125c
} -returnCodes error -match glob -result {*/cases/cost_inside/ss_0p63v_125c: no account folder}

test cost-read-2 {a corner folder without account files fails} -setup {
    set folder [makeDirectory cost_empty_corner]
} -body {
    egwatt::cost::read_corner $folder
} -cleanup {
    removeDirectory cost_empty_corner
} -returnCodes error -match glob -result {*/cost_empty_corner: no account file (CELL.PROCESS.dict)}

test cost-read-3 {an unbalanced dict fails with the file named} -body {
    corner_case cost_garbled
} -returnCodes error -match glob \
    -result {*/cases/cost_garbled/tt_0p70v_25c/DFFHQNx1_ASAP7_75t_R.characterize.dict: not a dict of bench kinds}

test cost-read-4 {a kind without least fails with the file and line} -body {
    corner_case cost_field
} -returnCodes error -match glob \
    -result {*/cases/cost_field/tt_0p70v_25c/DFFHQNx1_ASAP7_75t_R.check.dict:2: kind offgrid has no least}

test cost-read-5 {a least that is not a whole count fails with the file and line} -body {
    corner_case cost_value
} -returnCodes error -match glob \
    -result {*/cost_value/tt_0p70v_25c/DFFHQNx1_ASAP7_75t_R.check.dict:2: kind hold has least '14.5e2', not a count}

test cost-read-6 {a kind written twice in one file fails} -setup {
    set path [makeFile {arcs {timepoints 1 least 1 simulated_ps 1 points 1 runs 1} arcs {timepoints 9 least 1 simulated_ps 1 points 1 runs 1}} twice.characterize.dict]
} -body {
    egwatt::cost::read_account $path
} -cleanup {
    removeFile twice.characterize.dict
} -returnCodes error -match glob -result {*/twice.characterize.dict: not a dict of bench kinds}

test cost-read-7 {accounts of two cells and two processes are summed per kind} -body {
    set data [corner_case cost_report]
    list [dict get $data files] [dict get $data kinds arcs]
} -result {{DFFHQNx1_ASAP7_75t_R.characterize.dict DFFHQNx1_ASAP7_75t_R.check.dict SDFHx1_ASAP7_75t_R.characterize.dict} {timepoints 11725 least 10000 simulated_ps 95000.0 points 98 runs 99}}

test cost-read-8 {an unknown kind follows the named ones under its own name} -body {
    lmap row [egwatt::cost::rows [dict get [corner_case cost_report] kinds]] {
        list [dict get $row kind] [dict get $row description]
    }
} -result {{states {state writer}} {leakage {leakage operating points}} {arcs {arc grid and added index rows}} {offgrid {off-grid direct runs}} {hold {long leakage holds}} {glitch glitch} {total {corner total}}}

# ----------------------------------------------------------------------
# Benches shared by two accounts
# ----------------------------------------------------------------------

# The characterisation wrote two states (946 time points each); the
# check read writer_a from the cache again, so states count 1892 once.
test cost-shared-1 {a bench in two accounts is counted once} -body {
    set row [row_of cost_shared states]
    list [dict get $row timepoints] [dict get $row least] [dict get $row runs] \
        [dict get [row_of cost_shared hold] timepoints]
} -result {1892 1892 2 3212}

test cost-shared-2 {a kind whose sums differ from its benches fails} -body {
    corner_case cost_sums
} -returnCodes error -match glob \
    -result {*cost_sums/tt_0p70v_25c/DFFHQNx1_ASAP7_75t_R.characterize.dict:1: kind arcs has timepoints 10100, its benches add up to 10000}

test cost-shared-3 {one bench under two kinds fails} -body {
    corner_case cost_kinds
} -returnCodes error -match glob -result {*: bench bench_a is of kind offgrid here and of kind arcs in another account}

test cost-cells-1 {every named cell needs its characterisation and check accounts} -body {
    set folder [file join [case_path cost_shared] tt_0p70v_25c]
    list [llength [dict get [egwatt::cost::read_corner $folder DFFHQNx1_ASAP7_75t_R] files]] \
        [catch {egwatt::cost::read_corner $folder {DFFHQNx1_ASAP7_75t_R SDFHx1_ASAP7_75t_R}} message] \
        [string match "*: no account of SDFHx1_ASAP7_75t_R from its characterize process" $message]
} -result {2 1 1}

test cost-cells-3 {an account of a cell not named is not summed} -body {
    set folder [file join [case_path cost_report] tt_0p70v_25c]
    set all [dict get [egwatt::cost::read_corner $folder] kinds arcs timepoints]
    set named [dict get [egwatt::cost::read_corner $folder DFFHQNx1_ASAP7_75t_R] kinds arcs timepoints]
    list $all $named
} -result {11725 6000}

test cost-cells-2 {a cell with its characterisation account but no check account fails} -body {
    egwatt::cost::read_corner [file join [case_path cost_report] tt_0p70v_25c] SDFHx1_ASAP7_75t_R
} -returnCodes error -match glob -result {*: no account of SDFHx1_ASAP7_75t_R from its check process}

# ----------------------------------------------------------------------
# Wall times
# ----------------------------------------------------------------------

test cost-times-1 {the times file gives both wall times and the run} -body {
    egwatt::cost::read_times [case_path cost_times.txt]
} -result {cold_check_s 865 cached_make_s 12.5 run {a clean clone held to two cores by taskset -c 0,1}}

test cost-times-2 {a wall time that is not a number fails with the file and line} -body {
    egwatt::cost::read_times [case_path cost_times_garbled.txt]
} -returnCodes error -match glob -result {*/cost_times_garbled.txt:2: cached_make_s 'twelve' is not a number of seconds}

test cost-times-3 {a times file without cached_make_s fails} -body {
    egwatt::cost::read_times [case_path cost_times_short.txt]
} -returnCodes error -match glob -result {*/cost_times_short.txt: no cached_make_s line}

test cost-times-4 {a missing times file fails} -body {
    egwatt::cost::read_times [case_path cost_times_none.txt]
} -returnCodes error -match glob -result {*/cost_times_none.txt: times file is missing or unreadable}

# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------

# Hand check of the arcs row at tt: (6000 + 5725) / (5000 + 5000) is
# 1.1725, over 48 + 47 ns simulated, 49 + 49 points and 49 + 50 runs.
# The total is 19725 over 17730 time points, 1.1125.
test cost-report-1 {the report holds the summed table of a hand-made corner} -body {
    set corners [dict create tt_0p70v_25c [corner_case cost_report] \
                     ss_0p63v_125c [corner_case cost_report ss_0p63v_125c]]
    set text [egwatt::cost::report_text $corners {} abc1234 1 2026-01-02]
    regexp {### 2\.1 tt_0p70v_25c\n\n[^\n]*\n\n((?:\|[^\n]*\n)+)} $text -> table
    string trimright $table
} -result {| Kind | Benches | Time points | Least | Ratio | Simulated (ns) | Points | Runs | Result |
|---|---|---:|---:|---:|---:|---:|---:|---|
| `states` | state writer | 4000 | 4000 | 1.0000 | 16.000 | 8 | 8 | pass |
| `leakage` | leakage operating points | 0 | 0 | none | 0.000 | 8 | 8 | no transient work |
| `arcs` | arc grid and added index rows | 11725 | 10000 | 1.1725 | 95.000 | 98 | 99 | pass |
| `offgrid` | off-grid direct runs | 2200 | 2000 | 1.1000 | 9.000 | 18 | 18 | pass |
| `hold` | long leakage holds | 1500 | 1450 | 1.0345 | 400.000 | 8 | 8 | pass |
| `glitch` | glitch | 300 | 280 | 1.0714 | 2.000 | 2 | 2 | pass |
| total | corner total | 19725 | 17730 | 1.1125 | 522.000 | 142 | 143 |  |}

test cost-report-2 {the report names its maker, commit and date, and gives the verdict per corner} -body {
    set corners [dict create tt_0p70v_25c [corner_case cost_report] \
                     ss_0p63v_125c [corner_case cost_report ss_0p63v_125c]]
    set text [egwatt::cost::report_text $corners {} abc1234 1 2026-01-02]
    list [regexp {generated by `make bench`} $text] \
        [regexp {on 2026-01-02 from commit\sabc1234, with local changes in the working tree\.} $text] \
        [regexp -line {^\| tt_0p70v_25c \| `arcs` \| 1\.1725 \| pass \|$} $text] \
        [regexp -line {^\| ss_0p63v_125c \| `arcs` \| 1\.0900 \| pass \|$} $text] \
        [regexp {Every bench kind is within the bound at every corner\.} $text] \
        [regexp {Wall Times} $text]
} -result {1 1 1 1 1 0}

test cost-report-3 {a failing corner is named in the verdict with its kind} -body {
    set corners [dict create tt_0p70v_25c [corner_case cost_past]]
    set text [egwatt::cost::report_text $corners {} abc1234 0 2026-01-02]
    list [regexp -line {^\| tt_0p70v_25c \| `arcs` \| 1\.2001 \| MISS \|$} $text] \
        [regexp {The cost benchmark fails at tt_0p70v_25c \(arcs\)\.} $text] \
        [regexp {commit\sabc1234, with a clean working tree\.} $text]
} -result {1 1 1}

test cost-report-4 {the wall times section comes from the times file} -body {
    set corners [dict create tt_0p70v_25c [corner_case cost_inside]]
    set times [egwatt::cost::read_times [case_path cost_times.txt]]
    set text [egwatt::cost::report_text $corners $times abc1234 0 2026-01-02]
    regexp {## 4\. Wall Times\n\n(.*)$} $text -> section
    set section
} -result {The wall times below were measured on a clean clone held to two cores by taskset -c 0,1.

| Run | Seconds |
|---|---:|
| `make -j2 check` from an empty build | 865 |
| `make -j2 sample` after touching config/corners.tcl, every bench cached | 12.5 |
}

# ----------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------

set saved_corners $egwatt::corners
dict set egwatt::corners tt_0p70v_25c [dict create name tt_0p70v_25c]

test cost-command-1 {a kind past the bound fails the command after the report and table} -setup {
    set output [file join [temporaryDirectory] cost_past.md]
    file delete $output
} -body {
    set status [catch {egwatt::cost::command [list -output $output -corners tt_0p70v_25c] [case_path cost_past]} message]
    list $status $message [file exists $output]
} -cleanup {
    file delete $output
} -match glob -output {*arcs*12001*10000*1.2001*MISS*worst: arcs 1.2001, bound 1.2, MISS*} \
    -result {1 {cost: past the bound of 1.2 or inconsistent: arcs at tt_0p70v_25c is 1.2001 times its least work} 1}

test cost-command-2 {a kind inside the bound passes and returns the report path} -setup {
    set output [file join [temporaryDirectory] cost_inside.md]
} -body {
    set path [egwatt::cost::command [list -output $output -corners tt_0p70v_25c] [case_path cost_inside]]
    list [expr {$path eq $output}] [regexp {Every bench kind is within} [egwatt::read_text $output]]
} -cleanup {
    file delete $output
} -match glob -output {*worst: arcs 1.1999, bound 1.2, pass*} -result {1 1}

test cost-command-3 {a corner that is not defined fails} -body {
    egwatt::cost::command {-corners nokit} [case_path cost_inside]
} -returnCodes error -match glob -result {unknown corner 'nokit'*}

test cost-command-4 {an unknown option, a key without a value and a missing corner list fail} -body {
    list [catch {egwatt::cost::command {-format md -corners tt_0p70v_25c}} first] $first \
        [catch {egwatt::cost::command {-times}} second] $second \
        [catch {egwatt::cost::command {-output x.md}} third] $third
} -result {1 {cost: unknown option -format} 1 {cost: -times needs a value} 1 {cost: -corners is required}}

test cost-command-5 {a times file given by option that is missing fails before any report} -setup {
    set output [file join [temporaryDirectory] cost_times.md]
    file delete $output
} -body {
    list [catch {egwatt::cost::command [list -times [case_path cost_times_none.txt] -output $output -corners tt_0p70v_25c] \
                     [case_path cost_inside]} message] [string match *cost_times_none.txt* $message] [file exists $output]
} -result {1 1 0}

set egwatt::corners $saved_corners

cleanupTests
