# ----------------------------------------------------------------------
# session.test      session layer against a synthetic ngspice
# ----------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

# the package, also when this file runs in its own interpreter
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require egwatt

proc case_path {name} {
    return [file join [testsDirectory] cases $name]
}

# the synthetic simulator's own trace, for the reference figures
source [case_path fake_ngspice.tcl]

# ----------------------------------------------------------------------
# Build folder, kit and inputs of their own
# ----------------------------------------------------------------------

# bench progress lines dropped
namespace eval quiet {
    proc initialize {handle mode} { return {initialize finalize write} }
    proc finalize {handle} {}
    proc write {handle buffer} { return "" }
    namespace export *
    namespace ensemble create
}

# A folder of this process's own, because make check and an engineer
# may run this file at the same time in the same temporary folder.
set scratch [file join [temporaryDirectory] session_[pid]]

# fresh build folder and kit
set session_setup {
    set saved_build $egwatt::build
    set saved_program $egwatt::session::program
    set saved_kit [array get env PDK_ROOT]
    file delete -force $scratch
    set egwatt::build [makeDirectory build $scratch]
    set env(PDK_ROOT) [makeDirectory kit $scratch]
    set osdi_dir [file join $env(PDK_ROOT) asap7 models osdi]
    file mkdir $osdi_dir
    set osdi [makeFile "osdi one" bsimcmg.osdi $osdi_dir]
    set model [makeFile "* session model\n" session_model.pm $scratch]
    set netlist [makeFile "* session netlist\n" session_netlist.sp $scratch]
    set env(FAKE_NGSPICE_LOG) [file join $scratch fake.log]
    set egwatt::file_digests [dict create]
    set egwatt::session::program [list [info nameofexecutable] [case_path fake_ngspice.tcl]]
    egwatt::session::reset_work
    egwatt::session::use FAKEx1 fake_corner
    chan push stdout quiet
}
set session_cleanup {
    chan pop stdout
    egwatt::session::finish
    set egwatt::session::folder ""
    set egwatt::session::context ""
    set egwatt::session::program $saved_program
    set egwatt::build $saved_build
    removeFile session_model.pm $scratch
    removeFile session_netlist.sp $scratch
    removeDirectory build $scratch
    removeDirectory kit $scratch
    file delete -force $scratch
    unset env(FAKE_NGSPICE_LOG)
    unset env(PDK_ROOT)
    array set env $saved_kit
}

# ----------------------------------------------------------------------
# Benches on the synthetic simulator
# ----------------------------------------------------------------------

# synthetic traces, mA and ps
set closes_at_2 "pin=clk peak=0.02 tau=10 tail=0.01 slow=50 leak=20000 output=qn:fall delay=20 transition=15"
set closes_at_0 "pin=d peak=0.05 tau=5 leak=20000 output=qn:high"
set never_closes "pin=clk peak=0.02 tau=10 tail=0.01 slow=2000 leak=20000 output=qn:rise"

# The deck's slew differs from every point's, so that a point measured
# without alterparam and reset would show it.
proc fake_circuit {settings} {
    return "* synthetic event bench\n* fake: $settings\n.param vdd=0.7 slew=10p cload=1f tedge=50p\n.end\n"
}

proc arc_event {output_edge} {
    set after_qn [expr {$output_edge eq "rise"}]
    return [dict create label clk_rise pin CLK edge rise kind arc switches [list QN $output_edge] \
                outputs QN before [dict create CLK 0 D $after_qn QN [expr {!$after_qn}]] \
                after [dict create CLK 1 D $after_qn QN $after_qn]]
}

proc held_event {} {
    return [dict create label d_rise pin D edge rise kind held switches {} outputs QN \
                before {CLK 0 D 0 QN 1} after {CLK 0 D 1 QN 1}]
}

# rule mode, 0.7 V, 1 ps
proc run_points {bench settings points} {
    set driver [list egwatt::bench::drive_event 0.7 QN 1.0 rule {20000.0 20000.0}]
    return [egwatt::session::run_bench arcs $bench [fake_circuit $settings] $points $driver \
                [list $::model $::netlist]]
}

proc result_of {record point} {
    return [egwatt::bench::event_result $record $point 0.7 20000.0 20000.0]
}

# window rule on the whole trace
proc reference {settings slew load} {
    set described [fake::describe "* fake: $settings"]
    set times {}
    set currents {}
    for {set i 0} {$i <= 1300} {incr i} {
        lappend times [expr {double($i)}]
        lappend currents [fake::supply_ma $described $i]
    }
    return [egwatt::power::trace_energy $times $currents 0.7 40.0 [expr {50.0 + 0.5 * $slew / 0.8}] \
                [egwatt::power::base_window $slew $load] 20000.0 20000.0]
}

# counts of the fake's log
proc fake_counts {} {
    set counts [dict create start 0 tran 0 resume 0 points 0 crash 0]
    if {![file exists $::env(FAKE_NGSPICE_LOG)]} { return $counts }
    set number 0
    foreach line [split [string trimright [egwatt::read_text $::env(FAKE_NGSPICE_LOG)] \n] \n] {
        incr number
        if {[regexp {^start \d+$} $line]} {
            dict incr counts start
        } elseif {[regexp {^(tran|resume) (\d+)$} $line -> what added]} {
            dict incr counts $what
            dict incr counts points $added
        } elseif {[regexp {^crash \S+$} $line]} {
            dict incr counts crash
        } elseif {$line ni {quit "end of input"}} {
            error "$::env(FAKE_NGSPICE_LOG):$number: unknown line '$line'"
        }
    }
    return $counts
}

proc value {record name} {
    return [egwatt::measure::value $record p1 $name]
}

# ----------------------------------------------------------------------
# Window rule across stop and resume
# ----------------------------------------------------------------------

# Windows of 159, 238.5, 357.75 and 536.625 ps from 40 ps. The rule
# needs window 3 to close window 2, so the run pauses at 279, 398 and
# 577 ps and ends one step past, at 578 ps.
test session-rule-1 {closes at window 2 as on the whole trace, with one tran and two resumes} \
    -setup $session_setup -body {
    set point [egwatt::bench::event_point p1 [arc_event fall] 20.0 1.0]
    set record [run_points arcs.two $closes_at_2 [list $point]]
    set result [result_of $record $point]

    # same trace, whole
    set whole [reference $closes_at_2 20.0 1.0]
    set window [egwatt::bench::window_close $record $point 0.7 20000.0 20000.0]
    # the record holds six digits of each integral, as ngspice prints them
    set spread 0.0
    foreach measured [dict get $window energies] expected [lrange [dict get $whole energies] 0 3] {
        set spread [expr {max($spread, abs($measured - $expected))}]
    }

    # closing, work, edges
    set counts [fake_counts]
    list [dict get $result closing] [dict get $whole index] [dict get $result window] \
        [dict get $result closed_by] [expr {abs([dict get $result energy] - [dict get $whole energy]) < 1e-5}] \
        [llength [dict get $window energies]] [expr {$spread < 1e-5}] \
        [dict get $counts tran] [dict get $counts resume] \
        [expr {round([value $record timepoints])}] [dict get $counts points] \
        [expr {round([value $record least])}] [format %.1f [expr {1e12 * [value $record simulated]}]] \
        [format %.6f [dict get $result half]] [format %.6f [dict get $result delay]] [format %.6f [dict get $result slew]]
} -cleanup $session_cleanup \
    -result {2 2 357.75 converged 1 4 1 1 2 579 579 577 578.0 62.500000 20.000000 15.000000}

# first pause at 279 ps
test session-rule-2 {closes at window 0: no resume, timepoints to the first pause} -setup $session_setup -body {
    set point [egwatt::bench::event_point p1 [held_event] 20.0 1.0]
    set record [run_points held.zero $closes_at_0 [list $point]]
    set result [result_of $record $point]
    set whole [reference $closes_at_0 20.0 1.0]
    set counts [fake_counts]
    list [dict get $result closing] [dict get $whole index] [dict get $result window] \
        [expr {abs([dict get $result energy] - [dict get $whole energy]) < 1e-5}] \
        [dict get $counts tran] [dict get $counts resume] \
        [expr {round([value $record timepoints])}] [dict get $counts points] \
        [expr {round([value $record least])}]
} -cleanup $session_cleanup -result {0 0 159.0 1 1 0 281 281 279}

# one run to 1249 ps
test session-rule-3 {never closes: did not close, every window simulated once} -setup $session_setup -body {
    set point [egwatt::bench::event_point p1 [arc_event rise] 20.0 1.0]
    set record [run_points arcs.never $never_closes [list $point]]
    set status [catch {result_of $record $point} message]
    set counts [fake_counts]
    list $status $message [dict get $counts tran] [dict get $counts resume] \
        [expr {round([value $record timepoints])}] [dict get $counts points] \
        [llength [lsearch -all -regexp [dict keys [dict get $record points p1 values]] {^q\d+$}]]
} -cleanup $session_cleanup \
    -result {1 {arcs.never point p1: energy window did not close after 5 windows} 1 4 1250 1250 6}

test session-rule-4 {two points of a bench: one transient each, each from time 0} -setup $session_setup -body {
    set first [egwatt::bench::event_point p1 [arc_event fall] 20.0 1.0]
    set second [egwatt::bench::event_point p2 [arc_event fall] 40.0 1.0]
    set record [run_points arcs.pair $closes_at_2 [list $first $second]]
    set counts [fake_counts]
    set timepoints [lmap label {p1 p2} {
        expr {round([egwatt::measure::value $record $label timepoints])}
    }]
    list [dict get $counts tran] [expr {[tcl::mathop::+ {*}$timepoints] == [dict get $counts points]}] \
        [format %.6f [dict get [result_of $record $second] half]]
} -cleanup $session_cleanup -result {2 1 75.000000}

# ----------------------------------------------------------------------
# Synthetic simulator
# ----------------------------------------------------------------------

# ngspice itself clips such a span to the data, so the driver tests
# above rely on this failure to catch a measure past the pause.
test session-fake-1 {an integral past the pause fails, one inside it does not} -setup $session_setup -body {
    egwatt::write_atomic [file join $egwatt::session::folder fake.sp] [fake_circuit $closes_at_2]
    set output [egwatt::session::send [list "source fake.sp" "stop when v(tick) > 1e-10" \
        "tran 1p 1000p 0 1p" "meas tran inside integ i(vdd) from=40p to=101p" \
        "meas tran past integ i(vdd) from=40p to=102p"] "fake check"]
    set record [egwatt::measure::parse [join [concat {{point = p1}} $output] \n]]
    list [dict exists $record points p1 values inside] [dict get $record points p1 failed]
} -cleanup $session_cleanup -result {1 past}

# ----------------------------------------------------------------------
# Cache
# ----------------------------------------------------------------------

proc cached_rerun {change} {
    set point [egwatt::bench::event_point p1 [arc_event fall] 20.0 1.0]
    run_points arcs.cache $::closes_at_2 [list $point]
    egwatt::session::finish
    uplevel 1 $change
    set record [run_points arcs.cache $::closes_at_2 [list $point]]
    return [list [dict get $record cached] [egwatt::session::running] [dict get [fake_counts] start]]
}

test session-cache-1 {same bench again: the record, and no process started} -setup $session_setup -body {
    cached_rerun {}
} -cleanup $session_cleanup -result {1 0 1}

test session-cache-2 {changed netlist reruns} -setup $session_setup -body {
    cached_rerun { makeFile "* session netlist, changed\n" session_netlist.sp $scratch }
} -cleanup $session_cleanup -result {0 1 2}

test session-cache-3 {changed model reruns} -setup $session_setup -body {
    cached_rerun { makeFile "* session model, changed\n" session_model.pm $scratch }
} -cleanup $session_cleanup -result {0 1 2}

test session-cache-4 {changed OSDI model of the same size reruns} -setup $session_setup -body {
    cached_rerun { makeFile "osdi two" bsimcmg.osdi $osdi_dir }
} -cleanup $session_cleanup -result {0 1 2}

test session-cache-5 {changed window rule setting reruns} -setup $session_setup -body {
    set saved $egwatt::power::close_relative
    try {
        cached_rerun { set egwatt::power::close_relative 0.0021 }
    } finally {
        set egwatt::power::close_relative $saved
    }
} -cleanup $session_cleanup -result {0 1 2}

# The state writer's transient step is egwatt::default_step_ps, read by
# drive_writer, so a changed step must not find the old record.
test session-cache-6 {changed writer step reruns the state writer} -setup $session_setup -body {
    set saved $egwatt::default_step_ps
    set point [dict create label state stop 920.0 output qn]
    set circuit [fake_circuit "pin=clk output=qn:high"]
    try {
        egwatt::session::run_bench states state.fake $circuit [list $point] \
            [list egwatt::bench::drive_writer] [list $model $netlist]
        set egwatt::default_step_ps 0.5
        set record [egwatt::session::run_bench states state.fake $circuit [list $point] \
                        [list egwatt::bench::drive_writer] [list $model $netlist]]
    } finally {
        set egwatt::default_step_ps $saved
    }
    list [dict get $record cached] [dict get [fake_counts] tran]
} -cleanup $session_cleanup -result {0 2}

test session-cache-7 {missing input names the file and starts no process} -setup $session_setup -body {
    set point [egwatt::bench::event_point p1 [arc_event fall] 20.0 1.0]
    file delete $netlist
    set status [catch {run_points arcs.missing $closes_at_2 [list $point]} message]
    list $status $message [egwatt::session::running] [dict get [fake_counts] start]
} -cleanup $session_cleanup \
    -result [list 1 "session input [file join $scratch session_netlist.sp] is missing" 0 0]

# ----------------------------------------------------------------------
# Failures of the process and the circuit
# ----------------------------------------------------------------------

test session-crash-1 {process ends at the first resume: error names bench and point, nothing cached} \
    -setup $session_setup -body {
    set env(FAKE_NGSPICE_CRASH) resume
    set point [egwatt::bench::event_point p1 [arc_event fall] 20.0 1.0]
    try {
        set status [catch {run_points arcs.crash $closes_at_2 [list $point]} message]
    } finally {
        unset env(FAKE_NGSPICE_CRASH)
    }
    list $status [string match "ngspice ended during bench arcs.crash point p1 (*" $message] \
        [egwatt::session::running] [dict get [fake_counts] crash] \
        [llength [glob -nocomplain -directory [file join $egwatt::build cache] *.json]]
} -cleanup $session_cleanup -result {1 1 0 1 0}

test session-circuit-1 {circuit that the simulator cannot read: error names bench and circuit file} \
    -setup $session_setup -body {
    set point [egwatt::bench::event_point p1 [arc_event fall] 20.0 1.0]
    run_points arcs.garbled "pin=clk peak" [list $point]
} -cleanup $session_cleanup -returnCodes error \
    -result "bench arcs.garbled in [file join $scratch build runs FAKEx1 fake_corner]: circuit arcs.garbled.sp: Error: fake line: cannot read 'peak'"

test session-start-1 {first bench with no cell and corner chosen} -setup $session_setup -body {
    egwatt::session::finish
    set egwatt::session::folder ""
    egwatt::session::send [list "echo one"] "bench arcs.none"
} -cleanup $session_cleanup -returnCodes error \
    -result {session: no cell and corner chosen before the first bench}

# ngspice prints each command after its prompt, the osdi line with it.
test session-start-2 {a kit folder whose name holds the word error loads} -setup $session_setup -body {
    set kit [makeDirectory error_kit $scratch]
    file mkdir [file join $kit asap7 models osdi]
    makeFile "osdi one" bsimcmg.osdi [file join $kit asap7 models osdi]
    set env(PDK_ROOT) $kit
    lsearch -inline [egwatt::session::send [list "echo one"] "bench arcs.kit"] one
} -cleanup {
    removeDirectory error_kit $scratch
    eval $session_cleanup
} -result one

# ----------------------------------------------------------------------
# Whole steps
# ----------------------------------------------------------------------

test session-step-1 {stop time off the grid is rounded up} -body {
    egwatt::session::whole_step 173.53 1.0
} -result 174.0

test session-step-2 {whole step kept, also with float noise} -body {
    list [egwatt::session::whole_step 174.0 1.0] \
        [format %.12g [egwatt::session::whole_step [expr {0.1 * 3}] 0.1]] \
        [format %.12g [egwatt::session::whole_step 0.3 0.1]]
} -result {174.0 0.3 0.3}

# a millionth of a step
test session-step-3 {just inside and just past a millionth of a step} -body {
    list [egwatt::session::whole_step 3.0000005 1.0] [egwatt::session::whole_step 3.000002 1.0]
} -result {3.0 4.0}

test session-step-4 {zero step} -body {
    egwatt::session::whole_step 10.0 0.0
} -returnCodes error -result {step 0.0 ps is not positive}

test session-step-5 {negative step} -body {
    egwatt::session::whole_step 10.0 -0.5
} -returnCodes error -result {step -0.5 ps is not positive}

# ----------------------------------------------------------------------
# Progress lines
# ----------------------------------------------------------------------

test session-progress-1 {one start and one end line per bench, run and then cached} -setup $session_setup -body {
    set point [egwatt::bench::event_point p1 [arc_event fall] 20.0 1.0]
    run_points arcs.progress $closes_at_2 [list $point]
    run_points arcs.progress $closes_at_2 [list $point]
    return
} -cleanup $session_cleanup -match regexp -output [join {
    {^\d\d:\d\d:\d\d FAKEx1 fake_corner: arcs arcs\.progress: 0 of 1 points}
    {\d\d:\d\d:\d\d FAKEx1 fake_corner: arcs arcs\.progress: 1 of 1 points, 0\.578 ns simulated, 579 timepoints \(run\)}
    {\d\d:\d\d:\d\d FAKEx1 fake_corner: arcs arcs\.progress: 0 of 1 points}
    {\d\d:\d\d:\d\d FAKEx1 fake_corner: arcs arcs\.progress: 1 of 1 points, 0\.578 ns simulated, 579 timepoints \(cached\)}
    {$}} \n]

# ----------------------------------------------------------------------
# Work account
# ----------------------------------------------------------------------

# p1 closes at window 0 and pauses at 280 ps; p2 at 4 fF pauses first
# at 387 ps and the run aborts past 290 ps, so p2 is voided.
test session-account-1 {timepoints of every point, least only of the point without errors} \
    -setup $session_setup -body {
    set first [egwatt::bench::event_point p1 [held_event] 20.0 1.0]
    set second [egwatt::bench::event_point p2 [held_event] 20.0 4.0]
    set record [run_points held.abort "$closes_at_0 abort=290" [list $first $second]]
    set entry [dict get $egwatt::session::work arcs]
    list [llength [dict get $record points p1 errors]] [expr {[llength [dict get $record points p2 errors]] > 0}] \
        [dict remove $entry benches] [dict get $entry benches [dict get $record key]] \
        [dict get [fake_counts] points]
} -cleanup $session_cleanup -result [list 0 1 \
    {timepoints 572 least 279 simulated_ps 570.0 points 1 runs 2} \
    {timepoints 572 least 279 simulated_ps 570.0 points 1 runs 2} 572]

# one good point, one voided
proc account_record {key} {
    set record [egwatt::measure::parse [egwatt::read_text [case_path session_account.out]]]
    dict set record key $key
    return $record
}

test session-account-2 {benches add up, a bench already counted adds nothing} -setup {
    egwatt::session::reset_work
} -body {
    egwatt::session::account arcs [account_record first]
    egwatt::session::account arcs [account_record first]
    egwatt::session::account arcs [account_record second]
    egwatt::session::account held [account_record first]
    set arcs [dict get $egwatt::session::work arcs]
    list [dict remove $arcs benches] [dict keys [dict get $arcs benches]] \
        [dict get $arcs benches second] [dict remove [dict get $egwatt::session::work held] benches]
} -cleanup {
    egwatt::session::reset_work
} -result {{timepoints 1000 least 300 simulated_ps 1000.0 points 2 runs 4} {first second} {timepoints 500 least 150 simulated_ps 500.0 points 1 runs 2} {timepoints 500 least 150 simulated_ps 500.0 points 1 runs 2}}

cleanupTests
