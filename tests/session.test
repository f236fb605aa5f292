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

# synthetic traces, mA and ps; the arc that closes at window 2 draws
# about 1.4 fJ, so that the relative bound and not the floor closes it
set closes_at_2 "pin=clk peak=0.2 tau=10 tail=0.1 slow=50 leak=20000 output=qn:fall delay=20 transition=15"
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

# point whose least work is counted at the step asked for
proc bench_point {label event slew load {least_step 1.0}} {
    return [dict replace [egwatt::bench::event_point $label $event $slew $load] least_step $least_step]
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

# the fake's timepoints from 0 to past a time, at a step
proc fake_grid {step_ps until_ps} {
    set fake::step $step_ps
    set fake::tstop 1e9
    set fake::first [fake::rounded [expr {$step_ps / 100.0}]]
    set times {0.0}
    while {[lindex $times end] <= $until_ps} {
        lappend times [fake::next_time [lindex $times end]]
    }
    return $times
}

# window rule on the whole trace, at the fake's timepoints
proc reference {settings slew load} {
    set described [fake::describe "* fake: $settings"]
    set times [fake_grid 1.0 1300.0]
    set currents [lmap t $times { fake::supply_ma $described $t }]
    return [egwatt::power::trace_energy $times $currents 0.7 40.0 [expr {50.0 + 0.5 * $slew / 0.8}] \
                [egwatt::power::base_window $slew $load] 20000.0 20000.0]
}

# counts of the fake's log
proc fake_counts {} {
    set counts [dict create start 0 tran 0 resume 0 points 0 crash 0 answers {} exit 0 pids {}]
    if {![file exists $::env(FAKE_NGSPICE_LOG)]} { return $counts }
    set number 0
    foreach line [split [string trimright [egwatt::read_text $::env(FAKE_NGSPICE_LOG)] \n] \n] {
        incr number
        if {[regexp {^start (\d+)$} $line -> pid]} {
            dict incr counts start
            dict lappend counts pids $pid
        } elseif {[regexp {^(tran|resume) (\d+)$} $line -> what added]} {
            dict incr counts $what
            dict incr counts points $added
        } elseif {[regexp {^crash \S+$} $line]} {
            dict incr counts crash
        } elseif {[regexp {^answer (.*)$} $line -> answer]} {
            dict lappend counts answers $answer
        } elseif {$line eq "exit 1"} {
            dict incr counts exit
        } elseif {$line ni {quit "end of input" "gave up" "no answer"}} {
            error "$::env(FAKE_NGSPICE_LOG):$number: unknown line '$line'"
        }
    }
    return $counts
}

# A process that has ended, or ended and waits to be reaped.
proc ended {pid} {
    set status [file join /proc $pid stat]
    if {![file exists $status]} { return 1 }
    return [expr {[catch {egwatt::read_text $status} text] || [lindex $text 2] eq "Z"}]
}

proc value {record name} {
    return [egwatt::measure::value $record p1 $name]
}

# ----------------------------------------------------------------------
# Window rule across stop and resume
# ----------------------------------------------------------------------

# Windows of 159, 238.5, 357.75 and 536.625 ps from 40 ps. The rule
# needs window 3 to close window 2, so the run pauses at the first
# timepoints past 279, 398 and 577 ps. The fake's timepoints lie 0.28 ps
# past whole steps after its first steps, as ngspice's do, so the run
# ends at 577.28 ps with 585 timepoints, and its least work is the 577
# whole steps up to the end of window 3.
test session-rule-1 {closes at window 2 as on the whole trace, with one tran and two resumes} \
    -setup $session_setup -body {
    set point [bench_point p1 [arc_event fall] 20.0 1.0]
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
        [expr {round([value $record least])}] [format %.2f [expr {1e12 * [value $record simulated]}]] \
        [format %.6f [dict get $result half]] [format %.6f [dict get $result delay]] [format %.6f [dict get $result slew]]
} -cleanup $session_cleanup \
    -result {2 2 357.75 converged 1 4 1 1 2 585 585 577 577.28 62.500000 20.000000 15.000000}

# first pause past 279 ps; least 279 steps, to the end of window 1
test session-rule-2 {closes at window 0: no resume, timepoints to the first pause} -setup $session_setup -body {
    set point [bench_point p1 [held_event] 20.0 1.0]
    set record [run_points held.zero $closes_at_0 [list $point]]
    set result [result_of $record $point]
    set whole [reference $closes_at_0 20.0 1.0]
    set counts [fake_counts]
    list [dict get $result closing] [dict get $whole index] [dict get $result window] \
        [expr {abs([dict get $result energy] - [dict get $whole energy]) < 1e-5}] \
        [dict get $counts tran] [dict get $counts resume] \
        [expr {round([value $record timepoints])}] [dict get $counts points] \
        [expr {round([value $record least])}]
} -cleanup $session_cleanup -result {0 0 159.0 1 1 0 287 287 279}

# one run to the first timepoint past 1248 ps, the end of window 5
test session-rule-3 {never closes: did not close, every window simulated once} -setup $session_setup -body {
    set point [bench_point p1 [arc_event rise] 20.0 1.0]
    set record [run_points arcs.never $never_closes [list $point]]
    set status [catch {result_of $record $point} message]
    set counts [fake_counts]
    list $status $message [dict get $counts tran] [dict get $counts resume] \
        [expr {round([value $record timepoints])}] [dict get $counts points] \
        [expr {round([value $record least])}] \
        [llength [lsearch -all -regexp [dict keys [dict get $record points p1 values]] {^q\d+$}]]
} -cleanup $session_cleanup \
    -result {1 {arcs.never point p1: energy window did not close after 5 windows} 1 4 1256 1256 1248 6}

test session-rule-4 {two points of a bench: one transient each, each from time 0} -setup $session_setup -body {
    set first [bench_point p1 [arc_event fall] 20.0 1.0]
    set second [bench_point p2 [arc_event fall] 40.0 1.0]
    set record [run_points arcs.pair $closes_at_2 [list $first $second]]
    set counts [fake_counts]
    set timepoints [lmap label {p1 p2} {
        expr {round([egwatt::measure::value $record $label timepoints])}
    }]
    list [dict get $counts tran] [expr {[tcl::mathop::+ {*}$timepoints] == [dict get $counts points]}] \
        [format %.6f [dict get [result_of $record $second] half]]
} -cleanup $session_cleanup -result {2 1 75.000000}

# The run is the same at 1 ps; only the least work is counted at the
# step asked for (2 ps), 577 ps in 289 whole steps.
test session-rule-5 {least work is counted at the point's least_step, not at the run's step} \
    -setup $session_setup -body {
    set point [bench_point p1 [arc_event fall] 20.0 1.0 2.0]
    set record [run_points arcs.least $closes_at_2 [list $point]]
    list [expr {round([value $record timepoints])}] [expr {round([value $record least])}]
} -cleanup $session_cleanup -result {585 289}

test session-rule-6 {a point without least_step fails} -setup $session_setup -body {
    set point [egwatt::bench::event_point p1 [arc_event fall] 20.0 1.0]
    run_points arcs.nostep $closes_at_2 [list $point]
} -cleanup $session_cleanup -returnCodes error -result {key "least_step" not known in dictionary}

# ----------------------------------------------------------------------
# Least work
# ----------------------------------------------------------------------

# a millionth of a step
test session-least-1 {least is the needed time in whole steps, just inside and just past a millionth} -body {
    lmap needed {576.625 577.0000005 577.000002} {
        lindex [egwatt::bench::work_lines $needed 1.0] 1
    }
} -result {{let least = 577} {let least = 577} {let least = 578}}

test session-least-2 {work lines free the plot last} -body {
    lindex [egwatt::bench::work_lines 100.0 0.5] end
} -result {destroy all}

# ----------------------------------------------------------------------
# Aborts
# ----------------------------------------------------------------------

# The first pause is past 279 ps and the run aborts at 300.28 ps, in the
# resume to 398 ps, with ngspice's wording of a resumed run.
test session-abort-1 {an abort during a resume voids the point, for the retry ladder} -setup $session_setup -body {
    set point [bench_point p1 [arc_event fall] 20.0 1.0]
    set record [run_points arcs.resumed "$closes_at_2 abort=300" [list $point]]
    set errors [dict get $record points p1 errors]
    set status [catch {result_of $record $point} message]
    set counts [fake_counts]
    list [dict get $counts tran] [dict get $counts resume] [egwatt::bench::aborted $errors] \
        [lsearch -inline $errors "simulation aborted"] \
        [string match "doAnalyses: TRAN:  Timestep too small; time = 3.0028e-10, *" [lindex $errors 0]] \
        $status [string match "*did not close*" $message] [string match "arcs.resumed point p1: doAnalyses: *" $message]
} -cleanup $session_cleanup -result {1 1 1 {simulation aborted} 1 1 0 1}

# ngspice 45 prints the last error of the run in place of "pause
# requested", also an error that a shorter step recovered from (a small
# circuit whose steps failed to converge printed "doAnalyses: Too many
# iterations without convergence", then "tran simulation interrupted",
# and resumed). Such a pause is no abort.
test session-abort-2 {a pause after a recovered step is a pause, not an abort} -setup $session_setup -body {
    set point [bench_point p1 [arc_event fall] 20.0 1.0]
    set record [run_points arcs.recovered "$closes_at_2 unconverged=1" [list $point]]
    set counts [fake_counts]
    list [dict get $record points p1 errors] [dict get $counts resume] \
        [dict get [result_of $record $point] closing]
} -cleanup $session_cleanup -result {{} 2 2}

# ----------------------------------------------------------------------
# Synthetic simulator
# ----------------------------------------------------------------------

# The fake cuts the interval to the data as ngspice does, so the parse
# check is what catches a measure past the pause (here at 101.28 ps).
test session-fake-1 {an integral past the pause is caught by the parse, one inside it is kept} \
    -setup $session_setup -body {
    egwatt::write_atomic [file join $egwatt::session::folder fake.sp] [fake_circuit $closes_at_2]
    set output [egwatt::session::send [list "source fake.sp" "stop when v(tick) > 1.01e-10" \
        "tran 1p 1000p 0 1p" "meas tran inside integ i(vdd) from=40p to=101p" \
        "meas tran past integ i(vdd) from=40p to=102p"] "fake check"]
    set record [egwatt::measure::parse [join [concat {{point = p1}} $output] \n]]
    list [dict exists $record points p1 values inside] [dict get $record points p1 failed] \
        [regexp {from=  4.00000e-11 to=  1.01280e-10$} [lsearch -inline $output "past *"]] \
        [dict get $record points p1 errors]
} -cleanup $session_cleanup \
    -result {1 past 1 {{measure past ended at 1.0128e-10 s, before the 1.02e-10 s asked for}}}

# ngspice 45 prints "0.00000e+00 from=  nan" for such an integral
test session-fake-2 {an integral that begins past the data fails} -setup $session_setup -body {
    egwatt::write_atomic [file join $egwatt::session::folder fake.sp] [fake_circuit $closes_at_2]
    set output [egwatt::session::send [list "source fake.sp" "stop when v(tick) > 1e-10" \
        "tran 1p 1000p 0 1p" "meas tran late integ i(vdd) from=200p to=300p"] "fake check"]
    set record [egwatt::measure::parse [join [concat {{point = p1}} $output] \n]]
    list [lsearch -inline $output "late *"] [dict get $record points p1 failed] \
        [dict exists $record points p1 values late]
} -cleanup $session_cleanup \
    -result {{late                =  0.00000e+00 from=  nan to=  1.00280e-10} late 0}

# ngspice 45 prints an average's to= as the first timepoint at or past
# the one asked for (a hold asked to 1000 ns printed to= 1.002800e-06),
# which is no cut: the data runs on past it.
test session-fake-3 {an average whose end falls between timepoints keeps its value} -setup $session_setup -body {
    egwatt::write_atomic [file join $egwatt::session::folder fake.sp] [fake_circuit $closes_at_2]
    set output [egwatt::session::send [list "source fake.sp" "stop when v(tick) > 1e-10" \
        "tran 1p 1000p 0 1p" "meas tran mean avg i(vdd) from=40p to=60p"] "fake check"]
    set record [egwatt::measure::parse [join [concat {{point = p1}} $output] \n]]
    list [regexp {from=  4.000000e-11 to=  6.028000e-11$} [lsearch -inline $output "mean *"]] \
        [dict get $record points p1 failed] [dict get $record points p1 errors] \
        [dict exists $record points p1 values mean]
} -cleanup $session_cleanup -result {1 {} {} 1}

# The values are those that ngspice 45 printed for let a = 20p and so on.
test session-fake-4 {the fake and measure::number read SPICE numbers as ngspice does} -body {
    set words {20p 1.5n 3.2e+07p 0.72f 1e-12}
    list [lmap word $words { format %.6g [fake::number $word] }] \
        [lmap word $words { format %.6g [egwatt::measure::number $word] }]
} -result {{2e-11 1.5e-09 3.2e+07 7.2e-16 1e-12} {2e-11 1.5e-09 3.2e+07 7.2e-16 1e-12}}

# As in ngspice 45: each line read that is not y or n asks again, and n
# ends the process with its fatal error.
test session-fake-5 {undefined parameter: the question, asked again after a wrong answer, n exits} \
    -setup $session_setup -body {
    set circuit [makeFile "* undefined\n.param vdd=0.7\nvin in 0 {slew}\n.end\n" undefined.sp $scratch]
    set status [catch {exec [info nameofexecutable] [case_path fake_ngspice.tcl] -p -n \
                           << "source $circuit\nmaybe\nn\necho after\n"} output options]
    set lines [split $output \n]
    list $status [lrange [dict get $options -errorcode] 0 0] [lindex [dict get $options -errorcode] 2] \
        [lrange $lines 4 end-1] [dict get [fake_counts] answers]
} -cleanup $session_cleanup -result {1 CHILDSTATUS 1 {{Netlist line no. 3:} {Undefined parameter [slew]} {Netlist line no. 3:} {Cannot compute substitute} {Numparam expansion errors: Run Spice anyway? y/n ?} {Numparam expansion errors: Run Spice anyway? y/n ?} {} {ERROR: fatal error in ngspice, exit(1)}} {maybe n}}

# ----------------------------------------------------------------------
# Scale suffixes
# ----------------------------------------------------------------------

test session-scaled-1 {a value just under a million takes its suffix} -body {
    egwatt::bench::scaled 999999 p
} -result 999999p

test session-scaled-2 {a million would print an exponent and fails} -body {
    egwatt::bench::scaled 1e6 p
} -returnCodes error -result {1e6p cannot be written for ngspice with a scale suffix}

# ----------------------------------------------------------------------
# Long holds
# ----------------------------------------------------------------------

# a hold bench of the fake, its inputs and outputs
proc run_hold {bench settings outputs} {
    set point [dict create label p1 inputs CLK outputs $outputs]
    return [egwatt::session::run_bench hold $bench [fake_circuit $settings] [list $point] \
                [list egwatt::leakage::drive_hold] [list $::model $::netlist]]
}

proc hold_means {record} {
    return [lmap name [lsort -dictionary [dict keys [dict get $record points p1 values]]] {
        if {![string match hold* $name]} { continue }
        format %.4f [expr {1e12 * [value $record $name]}]
    }]
}

# 150 pW throughout: judged at 32 us and settled from the first doubling
test session-hold-1 {settled at 32 us: one tran, no resume, six means, least 3200 steps} \
    -setup $session_setup -body {
    set record [run_hold hold.flat "pin=clk leak=150 output=qn:high" QN]
    set counts [fake_counts]
    list [dict get $record points p1 errors] [dict get $counts tran] [dict get $counts resume] \
        [hold_means $record] [expr {round([value $record least])}] \
        [expr {round([value $record timepoints]) == [dict get $counts points]}]
} -cleanup $session_cleanup \
    -result {{} 1 0 {150.0000 150.0000 150.0000 150.0000 150.0000 150.0000} 3200 1}

# A tail of 70 pW falling over 8 us: the means of 16 and 32 us differ by
# 8 %, those of 64 and 128 us by 0.2 %.
test session-hold-2 {wandering to 32 us, then settled: one resume, eight means, least 12800 steps} \
    -setup $session_setup -body {
    set record [run_hold hold.wander "pin=clk leak=150 tail=1e-7 slow=8e6 output=qn:high" QN]
    set counts [fake_counts]
    set means [lmap mean [hold_means $record] { expr {double($mean)} }]
    list [dict get $record points p1 errors] [dict get $counts tran] [dict get $counts resume] \
        [llength $means] [egwatt::leakage::settled_from [lrange $means 0 5]] \
        [egwatt::leakage::settled_from $means] [expr {round([value $record least])}]
} -cleanup $session_cleanup -result {{} 1 1 8 {} 6 12800}

test session-hold-3 {every output is read at the judged length} -setup $session_setup -body {
    set record [run_hold hold.outputs "pin=clk leak=150 output=qn:high,q:low" {QN Q}]
    list [value $record out_qn] [value $record out_q]
} -cleanup $session_cleanup -result {0.7 0.0}

# ----------------------------------------------------------------------
# Capacitance bench
# ----------------------------------------------------------------------

# The pin of 0.5 fF rises at 50 ps and falls at 325 ps over 25 ps
# ramps, whose corners fall between timepoints the same way, so that
# the trapezoids carry exactly 0.35 fC each way. The stop of 600.4 ps
# is 601 whole steps.
test session-capacitance-1 {charge over the rise and fall intervals, least in whole steps to the stop} \
    -setup $session_setup -body {
    set point [dict create label cap_p1 pin clk output qn step 1.0 stop 600.4 \
                   rise_from 40.0 rise_to 315.0 fall_from 315.0 fall_to 600.4]
    set circuit "* synthetic capacitance bench\n* fake: pin=clk fall=325 cpin=0.5 output=qn:high\n.param vdd=0.7 slew=20p\n.end\n"
    set record [egwatt::session::run_bench capacitance cap.fake $circuit [list $point] \
                    [list egwatt::bench::drive_capacitance] [list $model $netlist]]
    set value [list egwatt::measure::value $record cap_p1]
    list [format %.6g [expr {1e15 * [{*}$value qrise]}]] [format %.6g [expr {1e15 * [{*}$value qfall]}]] \
        [{*}$value outmax] [{*}$value outmin] [expr {round([{*}$value least])}] \
        [format %.2f [expr {1e12 * [{*}$value simulated]}]]
} -cleanup $session_cleanup -result {-0.35 0.35 0.7 0.7 601 601.00}

# ----------------------------------------------------------------------
# Retry ladder
# ----------------------------------------------------------------------

# A cell of the fake: the state writer runs at 0.5 ps and the event at
# the 1 ps asked for, which aborts at the edge, then at 0.5 ps on the
# first rung. The netlist carries the fake's settings into both.
test session-ladder-1 {a point that aborts at the step asked for is measured at half on rung 1} \
    -setup $session_setup -body {
    set saved_step $egwatt::default_step_ps
    set egwatt::default_step_ps 0.5
    makeFile "* session netlist\n* fake: $closes_at_0 abort_above_step=0.6\n" session_netlist.sp $scratch
    egwatt::define_cell FAKEx1 -pins {VSS VDD CLK D QN} -ff {IQ IQN clocked_on CLK next_state D} \
        -function {QN IQN}
    set cell [egwatt::cell FAKEx1]
    set corner [dict create name fake_corner vdd 0.7 temp 25 model_file $model]
    set event [held_event]
    set leakage [dict create]
    foreach side {before after} {
        dict set leakage [egwatt::logic::when {CLK D QN} [dict get $event $side]] [dict create total_pw 20000.0]
    }
    try {
        set point [egwatt::bench::event_point p1 $event 20.0 1.0]
        set results [egwatt::bench::measure_points $corner $cell $netlist held.ladder [list $point] 1.0 $leakage]
    } finally {
        set egwatt::default_step_ps $saved_step
        array unset egwatt::bench::memo
    }
    set result [dict get $results p1]
    set held [dict get $egwatt::session::work held]
    set benches [dict values [dict get $held benches]]
    list [dict get $result step_ps] [dict get $result closing] \
        [lsort [lmap path [glob -directory $egwatt::session::folder *.sp] {file tail $path}]] \
        [dict get $held runs] [dict get $held points] [dict get $held least] \
        [expr {[dict get $held timepoints] == [dict get [lindex $benches 0] timepoints] + [dict get [lindex $benches 1] timepoints]}] \
        [lmap bench $benches {dict get $bench least}]
} -cleanup $session_cleanup \
    -result {0.5 0 {held.ladder.d_rise.sp held.ladder.retry1.d_rise.sp state.clk0_d0_qn1.sp} 2 1 279 1 {0 279}}

# ----------------------------------------------------------------------
# Cache
# ----------------------------------------------------------------------

proc cached_rerun {change} {
    set point [bench_point p1 [arc_event fall] 20.0 1.0]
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
    set point [bench_point p1 [arc_event fall] 20.0 1.0]
    file delete $netlist
    set status [catch {run_points arcs.missing $closes_at_2 [list $point]} message]
    list $status $message [egwatt::session::running] [dict get [fake_counts] start]
} -cleanup $session_cleanup \
    -result [list 1 "session input [file join $scratch session_netlist.sp] is missing" 0 0]

# A copy of the fake with the same text reads the record that the copy
# wrote; once a comment is added to it, the same bench runs again. The
# original runs between the copy's runs, because the session keeps a
# simulator's identity for as long as its command stays the same.
proc simulated_with {program point} {
    egwatt::session::finish
    set egwatt::session::program $program
    return [dict get [run_points held.simulator $::closes_at_0 [list $point]] cached]
}

test session-cache-8 {the simulator's text is in the cache key} -setup $session_setup -body {
    set original $egwatt::session::program
    set copy [file join $scratch fake_copy.tcl]
    file copy [case_path fake_ngspice.tcl] $copy
    set copied [list [info nameofexecutable] $copy]
    set point [bench_point p1 [held_event] 20.0 1.0]
    set cached [lmap program [list $copied $original $copied] { simulated_with $program $point }]

    # comment added
    set channel [open $copy a]
    puts $channel "# a comment"
    close $channel
    lappend cached [simulated_with $original $point] [simulated_with $copied $point]
    list $cached [dict get [fake_counts] start]
} -cleanup $session_cleanup -result {{0 0 1 1 0} 3}

# ----------------------------------------------------------------------
# Failures of the process and the circuit
# ----------------------------------------------------------------------

test session-crash-1 {process ends at the first resume: error names bench and point, nothing cached} \
    -setup $session_setup -body {
    set env(FAKE_NGSPICE_CRASH) resume
    set point [bench_point p1 [arc_event fall] 20.0 1.0]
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
    set point [bench_point p1 [arc_event fall] 20.0 1.0]
    run_points arcs.garbled "pin=clk peak" [list $point]
} -cleanup $session_cleanup -returnCodes error \
    -result "bench arcs.garbled in [file join $scratch build runs FAKEx1 fake_corner]: circuit arcs.garbled.sp: Error: fake line: cannot read 'peak'"

# The simulator asks "Run Spice anyway? y/n ?" and waits. The session
# answers n and closes the pipe, so the fake ends, by the answer or by
# the closed pipe; a session that kept waiting would leave the fake
# asking until its fifth answer, and the test would still end.
test session-circuit-2 {circuit with an undefined parameter: error names the bench, the process ends} \
    -setup $session_setup -body {
    set point [bench_point p1 [held_event] 20.0 1.0]
    set circuit "* synthetic event bench\n* fake: $closes_at_0\n.param vdd=0.7\nvd d 0 {slew}\n.end\n"
    set driver [list egwatt::bench::drive_event 0.7 QN 1.0 rule {20000.0 20000.0}]
    set status [catch {egwatt::session::run_bench arcs held.undefined $circuit [list $point] $driver \
                           [list $model $netlist]} message]
    set pid [lindex [dict get [fake_counts] pids] 0]
    for {set wait 0} {$wait < 50 && ![ended $pid]} {incr wait} { after 100 }
    list $status $message [egwatt::session::running] [ended $pid] \
        [llength [glob -nocomplain -directory [file join $egwatt::build cache] *.json]]
} -cleanup $session_cleanup \
    -result {1 {ngspice stopped at 'Undefined parameter [slew]' during bench held.undefined; the circuit has an undefined parameter} 0 1 0}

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
    set point [bench_point p1 [arc_event fall] 20.0 1.0]
    run_points arcs.progress $closes_at_2 [list $point]
    run_points arcs.progress $closes_at_2 [list $point]
    return
} -cleanup $session_cleanup -match regexp -output [join {
    {^\d\d:\d\d:\d\d FAKEx1 fake_corner: arcs arcs\.progress: 0 of 1 points}
    {\d\d:\d\d:\d\d FAKEx1 fake_corner: arcs arcs\.progress: 1 of 1 points, 0\.577 ns simulated, 585 timepoints \(run\)}
    {\d\d:\d\d:\d\d FAKEx1 fake_corner: arcs arcs\.progress: 0 of 1 points}
    {\d\d:\d\d:\d\d FAKEx1 fake_corner: arcs arcs\.progress: 1 of 1 points, 0\.577 ns simulated, 585 timepoints \(cached\)}
    {$}} \n]

# p2 aborts, as in session-account-1
test session-progress-2 {the end line names the voided points} -setup $session_setup -body {
    set first [bench_point p1 [held_event] 20.0 1.0]
    set second [bench_point p2 [held_event] 20.0 4.0]
    run_points held.voided "$closes_at_0 abort=290" [list $first $second]
    return
} -cleanup $session_cleanup -match regexp -output [join {
    {^\d\d:\d\d:\d\d FAKEx1 fake_corner: arcs held\.voided: 0 of 2 points}
    {\d\d:\d\d:\d\d FAKEx1 fake_corner: arcs held\.voided: 1 of 2 points, 1 voided, 0\.569 ns simulated, 584 timepoints \(run\)}
    {$}} \n]

# ----------------------------------------------------------------------
# Work account
# ----------------------------------------------------------------------

# p1 closes at window 0 and pauses past 279 ps; p2 at 4 fF would pause
# first past 387 ps, but the run aborts past 290 ps, so p2 is voided.
test session-account-1 {timepoints of every point, least only of the point without errors} \
    -setup $session_setup -body {
    set first [bench_point p1 [held_event] 20.0 1.0]
    set second [bench_point p2 [held_event] 20.0 4.0]
    set record [run_points held.abort "$closes_at_0 abort=290" [list $first $second]]
    set entry [dict get $egwatt::session::work arcs]
    list [llength [dict get $record points p1 errors]] [expr {[llength [dict get $record points p2 errors]] > 0}] \
        [dict remove $entry benches] [dict get $entry benches [dict get $record key]] \
        [dict get [fake_counts] points]
} -cleanup $session_cleanup -result [list 0 1 \
    {timepoints 584 least 279 simulated_ps 568.56 points 1 runs 2} \
    {timepoints 584 least 279 simulated_ps 568.56 points 1 runs 2} 584]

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
