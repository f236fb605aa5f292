# ----------------------------------------------------------------------
# commands.test      option parsing, help, command files, sets
# ----------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

# the package, also when this file runs in its own interpreter
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require egwatt

# the config files, read here as bin/egwatt reads them
namespace eval egwatt {
    source [file join $::root config corners.tcl]
    source [file join $::root config cells.tcl]
}

proc case_path {name} {
    return [file join [testsDirectory] cases $name]
}

# exit code, standard output and standard error of bin/egwatt
proc egwatt_run {args} {
    set output_file [makeFile {} commands_stdout.txt]
    set error_file [makeFile {} commands_stderr.txt]
    set code 0
    if {[catch {
        exec [info nameofexecutable] [file join $::root bin egwatt] {*}$args \
            >$output_file 2>$error_file
    } message options]} {
        lassign [dict get $options -errorcode] kind - code
        if {$kind ne "CHILDSTATUS"} { error $message }
    }
    set result [list $code [string trimright [viewFile $output_file]] \
                    [string trimright [viewFile $error_file]]]
    removeFile $output_file
    removeFile $error_file
    return $result
}

# parse_key_args into arrays of this frame, returned as sorted pairs
proc parse {words {keys {-cell -corner}} {flags {-written}}} {
    egwatt::parse_key_args case words key_values $keys flag_values $flags
    return [list [lsort -stride 2 [array get key_values]] \
                 [lsort -stride 2 [array get flag_values]] $words]
}

# ----------------------------------------------------------------------
# parse_key_args
# ----------------------------------------------------------------------

test parse-keys-1 {keys and a flag, arguments variable left empty} -body {
    parse {-corner tt -written -cell DFF}
} -result {{-cell DFF -corner tt} {-written 1} {}}

test parse-keys-2 {flag absent is 0, key absent is not set} -body {
    parse {-cell DFF}
} -result {{-cell DFF} {-written 0} {}}

test parse-keys-3 {a value may begin with a dash} -body {
    parse {-corner -40 -cell -written}
} -result {{-cell -written -corner -40} {-written 0} {}}

test parse-keys-4 {no words} -body {
    parse {}
} -result {{} {-written 0} {}}

test parse-keys-5 {arrays of an earlier parse are cleared} -body {
    set words {-cell A -written}
    egwatt::parse_key_args case words key_values {-cell -corner} flag_values {-written}
    set words {-corner B}
    egwatt::parse_key_args case words key_values {-cell -corner} flag_values {-written}
    list [array get key_values] [array get flag_values]
} -result {{-corner B} {-written 0}}

test parse-unknown-1 {unknown option names the command} -body {
    parse {-cell DFF -celll DFF}
} -returnCodes error -result {case: unknown option -celll}

test parse-unknown-2 {a flag is not a key of another command} -body {
    parse {-written} {-cell} {}
} -returnCodes error -result {case: unknown option -written}

test parse-value-1 {key without a value} -body {
    parse {-cell DFF -corner}
} -returnCodes error -result {case: -corner needs a value}

test parse-twice-1 {key given twice} -body {
    parse {-cell A -cell B}
} -returnCodes error -result {case: -cell is given twice}

test parse-positional-1 {positional word after the options} -body {
    parse {-cell DFF extra}
} -returnCodes error -result {case: unexpected argument 'extra'}

test parse-positional-2 {a negative number is a positional word} -body {
    parse {-40}
} -returnCodes error -result {case: unexpected argument '-40'}

test parse-positional-3 {a user command rejects a positional word} -body {
    egwatt::write_liberty -corner tt_0p70v_25c extra
} -returnCodes error -result {write_liberty: unexpected argument 'extra'}

test need-1 {missing required key names the command and key} -body {
    egwatt::merge_liberty -corner tt_0p70v_25c -output x.lib
} -returnCodes error -result {merge_liberty: -files is required}

# ----------------------------------------------------------------------
# Argument checks
# ----------------------------------------------------------------------

test check-float-1 {numbers, negative and exponent} -body {
    list [egwatt::check_float -temp -40] [egwatt::check_float -temp 1.5e2]
} -result {{} {}}

test check-float-2 {not a number} -body {
    egwatt::check_float "corner x: -temp" 25C
} -returnCodes error -result {corner x: -temp '25C' is not a number}

test check-float-3 {empty value} -body {
    egwatt::check_float -temp {}
} -returnCodes error -result {-temp '' is not a number}

test check-positive-1 {just above zero passes} -body {
    egwatt::check_positive_float -supply 1e-12
} -result {}

test check-positive-2 {zero fails} -body {
    egwatt::check_positive_float -supply 0
} -returnCodes error -result {-supply '0' is not a positive number}

test check-positive-3 {just below zero fails} -body {
    egwatt::check_positive_float -supply -1e-12
} -returnCodes error -result {-supply '-1e-12' is not a positive number}

test check-positive-4 {not a number} -body {
    egwatt::check_positive_float -supply_factor nine
} -returnCodes error -result {-supply_factor 'nine' is not a positive number}

# ----------------------------------------------------------------------
# Synopses and help
# ----------------------------------------------------------------------

# Every user command parses its options with parse_key_args. A new one
# without define_cmd_args fails here, and so does a synopsis or an export
# without the other.
test synopsis-1 {every procedure that parses options has a synopsis} -body {
    set missing {}
    foreach command [info procs ::egwatt::*] {
        set name [namespace tail $command]
        if {$name ne "parse_key_args" && [string match "*parse_key_args*" [info body $command]] &&
            ![dict exists $egwatt::synopses $name]} {
            lappend missing $name
        }
    }
    set missing
} -result {}

test synopsis-2 {exports and synopses are the same set} -body {
    set exported [namespace eval ::egwatt {namespace export}]
    set declared [dict keys $egwatt::synopses]
    list [lmap name $exported {expr {$name in $declared ? [continue] : $name}}] \
        [lmap name $declared {expr {$name in $exported ? [continue] : $name}}] \
        [expr {[llength $exported] > 0}]
} -result {{} {} 1}
test synopsis-3 {every synopsis names a procedure of the package} -body {
    lmap name [dict keys $egwatt::synopses] {
        if {[info procs ::egwatt::$name] ne ""} { continue }
        set name
    }
} -result {}

test synopsis-4 {the characterisation commands are all declared} -body {
    lmap name {define_corner define_cell characterize_power check_power write_liberty merge_liberty} {
        if {[dict exists $egwatt::synopses $name]} { continue }
        set name
    }
} -result {}

test synopsis-5 {user commands import into another namespace} -setup {
    namespace eval ::case_import { namespace import ::egwatt::* }
} -body {
    lsort [lmap command [info commands ::case_import::*] {namespace tail $command}]
} -cleanup {
    namespace delete ::case_import
} -result [lsort [dict keys $egwatt::synopses]]

# every line of the listing: name, then its synopsis in one column
proc help_columns {text} {
    lmap line [split $text \n] {
        regexp {^(\S+)( +)(.*)$} $line -> name gap synopsis
        list $name [expr {[string length $name] + [string length $gap]}] $synopsis
    }
}

test help-1 {every command listed once, sorted, in one column} -body {
    set rows [help_columns [egwatt::help]]
    list [lmap row $rows {lindex $row 0}] [lsort -unique [lmap row $rows {lindex $row 1}]] \
        [lmap row $rows {lindex $row 2}]
} -result [list [lsort [dict keys $egwatt::synopses]] \
               [expr {2 + [tcl::mathfunc::max {*}[lmap name [dict keys $egwatt::synopses] {string length $name}]]}] \
               [lmap name [lsort [dict keys $egwatt::synopses]] {dict get $egwatt::synopses $name}]]

# The column follows the longest name, whether it sorts first or last.
test help-2 {longest name sorted last} -setup {
    set saved $egwatt::synopses
    set egwatt::synopses {b_long_name {-x X} a {-y Y}}
} -body {
    egwatt::help
} -cleanup {
    set egwatt::synopses $saved
} -result "a            -y Y\nb_long_name  -x X"

test help-3 {longest name sorted first} -setup {
    set saved $egwatt::synopses
    set egwatt::synopses {b {-x X} a_long_name {-y Y}}
} -body {
    egwatt::help
} -cleanup {
    set egwatt::synopses $saved
} -result "a_long_name  -y Y\nb            -x X"

test help-4 {one command} -body {
    egwatt::help check_power
} -result {check_power -cell CELL -corner CORNER ?-written?}

test help-5 {unknown command fails and lists the known ones} -body {
    egwatt::help characterise_power
} -returnCodes error -match glob -result {help: unknown command 'characterise_power' (commands: cell, *, write_liberty)}

test help-6 {two names fail} -body {
    egwatt::help corner cell
} -returnCodes error -result {help: wants at most one command name}

test help-7 {bin/egwatt help prints the listing} -body {
    egwatt_run help
} -result [list 0 [egwatt::help] {}]

test help-8 {bin/egwatt help NAME} -body {
    egwatt_run help define_corner_set
} -result {0 {define_corner_set NAME CORNERS} {}}

test help-9 {bin/egwatt help of an unknown name exits 1} -body {
    egwatt_run help nokit
} -match glob -result {1 {} {egwatt: help: unknown command 'nokit' *}}

# ----------------------------------------------------------------------
# Command files
# ----------------------------------------------------------------------

test run-1 {a command file declares a corner and reads its words} -body {
    egwatt_run run [case_path commands_corner.tcl] -corners "ss tt"
} -result {0 {vdd 0.6300
argv 2 {-corners {ss tt}} commands_corner.tcl} {}}

test run-2 {error inside a loop names the file and the line of the call} -body {
    egwatt_run run [case_path commands_loop_error.tcl]
} -result [list 1 "corner case_tt\ncorner nokit" \
               "[case_path commands_loop_error.tcl]:10: unknown corner 'nokit' (defined: case_tt)"]

test run-3 {error inside the script's own procedure names the line of the call} -body {
    egwatt_run run [case_path commands_proc_error.tcl]
} -result [list 1 {} "[case_path commands_proc_error.tcl]:9: can't read \"undefined_value\": no such variable"]

test run-4 {define_corner error keeps its own place, named once} -body {
    egwatt_run run [case_path commands_define_error.tcl]
} -result [list 1 "vdd 0.6300\nargv 0 {} commands_define_error.tcl" \
               "[case_path commands_define_error.tcl]:6: corner case_ss needs exactly one of -supply and -supply_factor"]

test run-5 {missing command file} -body {
    egwatt_run run [case_path commands_absent.tcl]
} -result [list 1 {} "[case_path commands_absent.tcl]: command file is missing or unreadable"]

test run-6 {run without a file prints the usage} -body {
    lrange [egwatt_run run] 0 1
} -result {2 {}}

test run-7 {the production command file rejects an unknown option before any run} -body {
    egwatt_run run [file join $root config library.tcl] -cell DFFHQNx1_ASAP7_75t_R
} -result [list 1 {} "[file join $root config library.tcl]:11: library.tcl: unknown option -cell"]

test run-8 {the production command file looks names up before any run} -body {
    egwatt_run run [file join $root config library.tcl] -corners {tt_0p70v_25c nokit}
} -match glob -result [list 1 {} "[file join $root config library.tcl]:18: unknown corner 'nokit' *"]

test place-1 {trace without a file entry} -body {
    egwatt::script_place "top\n    while executing\n\"source x.tcl\""
} -result {}

test place-2 {body lines are added to the line of the loop} -body {
    egwatt::script_place [join {
        boom
        {    while executing}
        {"error boom"}
        {    ("foreach" body line 4)}
        {    invoked from within}
        {"foreach x {1} {...}"}
        {    (file "case.tcl" line 20)}
    } \n]
} -result {case.tcl:23}

test place-3 {a procedure entry ends the sum} -body {
    egwatt::script_place [join {
        boom
        {    ("foreach" body line 4)}
        {    (procedure "step" line 2)}
        {    invoked from within}
        {"step"}
        {    (file "case.tcl" line 20)}
    } \n]
} -result {case.tcl:20}

# ----------------------------------------------------------------------
# Sets
# ----------------------------------------------------------------------

set fresh_sets {
    set saved [list $egwatt::corner_sets $egwatt::cell_sets]
}
set restore_sets {
    lassign $saved egwatt::corner_sets egwatt::cell_sets
}

test set-corner-1 {empty corner set} -setup $fresh_sets -body {
    egwatt::define_corner_set case {}
} -cleanup $restore_sets -returnCodes error -match glob -result {*: corner set case is empty}

test set-corner-2 {corner set naming an undefined corner} -setup $fresh_sets -body {
    egwatt::define_corner_set case {tt_0p70v_25c nokit}
} -cleanup $restore_sets -returnCodes error -match glob \
    -result {*: corner set case names corner 'nokit', which is not defined}

test set-corner-3 {corner named twice} -setup $fresh_sets -body {
    egwatt::define_corner_set case {tt_0p70v_25c ss_0p63v_125c tt_0p70v_25c}
} -cleanup $restore_sets -returnCodes error -match glob -result {*: corner set case names a corner twice}

test set-corner-4 {unknown corner set} -body {
    egwatt::corner_set nokit
} -returnCodes error -match glob -result {unknown corner set 'nokit' (defined: *)}

test set-cell-1 {cell set keeps its order} -setup $fresh_sets -body {
    egwatt::define_cell_set case {ICGx1_ASAP7_75t_R DFFHQNx1_ASAP7_75t_R}
    egwatt::cell_set case
} -cleanup $restore_sets -result {ICGx1_ASAP7_75t_R DFFHQNx1_ASAP7_75t_R}

test set-cell-2 {cell set naming an undefined cell} -setup $fresh_sets -body {
    egwatt::define_cell_set case {NOCELLx1_ASAP7_75t_R}
} -cleanup $restore_sets -returnCodes error -match glob \
    -result {*: cell set case names cell 'NOCELLx1_ASAP7_75t_R', which is not defined}

test set-cell-3 {empty cell set} -setup $fresh_sets -body {
    egwatt::define_cell_set case {}
} -cleanup $restore_sets -returnCodes error -match glob -result {*: cell set case is empty}

test set-cell-4 {unknown cell set} -body {
    egwatt::cell_set nokit
} -returnCodes error -match glob -result {unknown cell set 'nokit' (defined: *)}

# ----------------------------------------------------------------------
# Lists of the launcher and the Makefile
# ----------------------------------------------------------------------

test list-1 {bin/egwatt list gives the sets of config/} -body {
    list [egwatt_run list cells built] [egwatt_run list corners release] \
        [egwatt_run list corners sample]
} -result [list [list 0 [egwatt::cell_set built] {}] [list 0 [egwatt::corner_set release] {}] \
               [list 0 [egwatt::corner_set sample] {}]]

test list-2 {bin/egwatt list without a set gives every defined name} -body {
    list [egwatt_run list cells] [egwatt_run list corners]
} -result [list [list 0 [dict keys $egwatt::cells] {}] [list 0 [dict keys $egwatt::corners] {}]]

test list-3 {unknown set exits 1} -body {
    egwatt_run list cells nokit
} -result {1 {} {egwatt: unknown cell set 'nokit' (defined: built)}}

test list-4 {unknown kind prints the usage} -body {
    lindex [egwatt_run list pins] 0
} -result 2

test list-5 {the Makefile's lists are the sets of config/} -body {
    exec make --no-print-directory -s -C $root -f Makefile -f [case_path commands_show.mk] show-lists
} -result [join [list [egwatt::cell_set built] [egwatt::corner_set release] \
                     [egwatt::corner_set sample]] \n]

cleanupTests
