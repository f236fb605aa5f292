# ----------------------------------------------------------------------
# power.test      window rule, leakage and internal energy
# ----------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

# the package, also when this file runs in its own interpreter
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require egwatt

# ----------------------------------------------------------------------
# Synthetic supply current with a leakage step
# ----------------------------------------------------------------------

# At 0.5 V, 40000 pW before the input's 50 % point (20 ps) is 8e-5 mA
# and 10000 pW after it is 2e-5 mA. The pulse is a triangle from 40 to
# 60 ps, 0.01 mA high, so 0.1 mA ps or 0.05 fJ at 0.5 V. The base
# window is 100 ps, the longest 759.375 ps.
set trace_times    {0.0    20.0   20.0   40.0   50.0     60.0   800.0}
set trace_currents {8e-5   8e-5   2e-5   2e-5   0.01002  2e-5   2e-5}

proc leakage_trace {before_pw after_pw} {
    egwatt::power::trace_energy $::trace_times $::trace_currents 0.5 0.0 20.0 100.0 $before_pw $after_pw
}

test window-trace-1 {leakage of each side: closes at the base window on the pulse energy} -body {
    set result [leakage_trace 40000.0 10000.0]
    list [dict get $result index] [dict get $result window] [format %.9f [dict get $result energy]]
} -result {0 100.0 0.050000000}

test window-trace-2 {after-state leakage on both sides: off by 30000 pW over 20 ps} -body {
    set result [leakage_trace 10000.0 10000.0]
    list [dict get $result index] [format %.9f [dict get $result energy]] \
        [format %.9f [expr {[dict get $result energy] - 0.05}]]
} -result {0 0.050600000 0.000600000}

test window-trace-3 {before-state leakage on both sides: the window never closes} -body {
    leakage_trace 40000.0 40000.0
} -returnCodes error -result {trace: energy window did not close after 5 windows}

test window-trace-4 {before-state leakage gives 0.0015 fJ an extension} -body {
    set energies [lmap length [egwatt::power::window_lengths 100.0] {
        expr {0.5 * [egwatt::power::integrate $trace_times $trace_currents 0.0 $length] - 1e-9 * 40000.0 * $length}
    }]
    format %.6f [expr {[lindex $energies 0] - [lindex $energies 1]}]
} -result 0.001500

test window-lengths-1 {base window and five extensions of 1.5} -body {
    egwatt::power::window_lengths 100.0
} -result {100.0 150.0 225.0 337.5 506.25 759.375}

test window-integrate-1 {trace outside the integral} -body {
    egwatt::power::integrate $trace_times $trace_currents 0.0 900.0
} -returnCodes error -result {integral from 0.0 to 900.0 lies outside the trace}

# ----------------------------------------------------------------------
# Closing rule
# ----------------------------------------------------------------------

test window-close-1 {relative step just under 0.2 % closes} -body {
    egwatt::power::closing_window {1.0 1.0019 1.5} test
} -result 0

test window-close-2 {relative step just over 0.2 % does not close} -body {
    egwatt::power::closing_window {1.0 1.0021 1.004} test
} -result 1

test window-close-3 {absolute step just under 0.001 fJ closes} -body {
    egwatt::power::closing_window {0.1 0.1009 0.5} test
} -result 0

test window-close-4 {absolute step just over 0.001 fJ does not close} -body {
    egwatt::power::closing_window {0.1 0.1011 0.1011} test
} -result 1

test window-close-5 {negative energy uses its size} -body {
    list [egwatt::power::closing_window {-1.0 -1.0019 0} test] \
         [egwatt::power::closing_window {-1.0 -1.0021 -1.0021} test]
} -result {0 1}

test window-close-6 {last extension closes} -body {
    egwatt::power::closing_window {0.0 0.01 0.02 0.03 0.04 0.0405} test
} -result 4

test window-close-7 {never closing is an error} -body {
    egwatt::power::closing_window {0.0 0.01 0.02 0.03 0.04 0.05} test
} -returnCodes error -result {test: energy window did not close after 5 windows}

# A held event's slow tail: the energy gains a nearly constant amount at
# each extension. Settled flags all 0, so only the tail rule can close.
test window-close-11 {held tail: the last extension under 0.005 fJ closes there} -body {
    egwatt::power::close_window {-0.1321 -0.1275 -0.1245 -0.1221 -0.1199 -0.1150} test {0 0 0 0 0}
} -result {index 4 reason tail}

test window-close-12 {held tail just past 0.005 fJ at the last extension is an error} -body {
    egwatt::power::close_window {-0.1321 -0.1275 -0.1245 -0.1221 -0.1199 -0.1148} test {0 0 0 0 0}
} -returnCodes error -result {test: energy window did not close after 5 windows}

test window-close-13 {an arc with the same tail has no tail rule} -body {
    egwatt::power::close_window {-0.1321 -0.1275 -0.1245 -0.1221 -0.1199 -0.1150} test
} -returnCodes error -result {test: energy window did not close after 5 windows}

test window-close-14 {a held run paused before the last extension is not closed by the tail rule} -body {
    egwatt::power::close_window {-0.1321 -0.1275 -0.1245 -0.1221} test {0 0 0}
} -returnCodes error -result {test: energy window did not close after 3 windows}

# An arc converging under the absolute floor is read at the longest
# window: 0.2 % of 0.066 fJ is under 0.001 fJ.
test window-close-15 {arc converged under the floor reads the longest window} -body {
    egwatt::power::close_window {0.0640 0.0643 0.0647 0.0650 0.0654 0.0658} test {} 1
} -result {index 5 reason floor}

test window-close-16 {arc converged under the floor before its last window stays open} -body {
    egwatt::power::close_window {0.0640 0.0643 0.0647} test {} 1
} -returnCodes error -result {test: energy window did not close after 3 windows (converged under the floor, read at the longest)}

test window-close-17 {arc converged by the relative bound closes there, just above 0.5 fJ} -body {
    egwatt::power::close_window {0.5010 0.50199 0.6 0.7 0.8 0.9} test {} 1
} -result {index 0 reason converged}

test window-close-18 {arc just under 0.5 fJ is under the floor and reads the longest window} -body {
    egwatt::power::close_window {0.4990 0.49990 0.6 0.7 0.8 0.9} test {} 1
} -result {index 5 reason floor}

test window-close-19 {a held event converging under the floor closes there} -body {
    egwatt::power::close_window {0.0640 0.0643 0.0647 0.0650 0.0654 0.0658} test {0 0 0 0 0} 0
} -result {index 0 reason converged}

test window-close-8 {energy that is not a number} -body {
    egwatt::power::closing_window {1.0 abc 1.0} test
} -returnCodes error -result {test: window energy 'abc' is not a number}

test window-close-9 {fewer than two windows} -body {
    egwatt::power::closing_window {1.0} test
} -returnCodes error -result {test: window rule needs at least two windows, got 1}

test window-close-10 {no windows} -body {
    egwatt::power::closing_window {} test
} -returnCodes error -result {test: window rule needs at least two windows, got 0}

# ----------------------------------------------------------------------
# Settled supply current
# ----------------------------------------------------------------------

# Energies at windows of 100, 150 and 225 ps at 0.7 V with a peak of
# 0.05 mA: the bound is 0.05 uA. The extension of 50 ps at 0.049 uA
# changes the energy by 0.001715 fJ, the one of 75 ps at 0.051 uA by
# 0.0026775 fJ.
test window-settle-1 {mean current just under 0.1 % of the peak is settled, just over is not} -body {
    egwatt::power::settled_extensions {1.0 1.001715 1.0043925} {100.0 150.0 225.0} 0.7 0.05
} -result {1 0}

test window-settle-2 {a falling current is judged by its size} -body {
    egwatt::power::settled_extensions {1.0 0.998285} {100.0 150.0} 0.7 -0.05
} -result 1

# At a peak of 1 mA the current bound (1 uA) is far off; an extension
# changing 0.3 fJ by 0.00299 fJ (just under 1 %) settles, by 0.00301
# fJ (just over) does not.
test window-settle-8 {the settled extension's energy just under and just over 1 % of the event} -body {
    list [egwatt::power::settled_extensions {0.3 0.30299} {100.0 150.0} 0.7 1.0] \
        [egwatt::power::settled_extensions {0.3 0.30301} {100.0 150.0} 0.7 1.0]
} -result {1 0}

test window-settle-3 {a settled extension closes a window that did not converge} -body {
    egwatt::power::close_window {0.3 0.3017 0.3034} test {0 1}
} -result {index 1 reason settled}

test window-settle-4 {convergence is tested before settling at the same window} -body {
    egwatt::power::close_window {1.0 1.0005 1.0010} test {1 1}
} -result {index 0 reason converged}

test window-settle-5 {an unsettled tail of 0.006 fJ an extension never closes} -body {
    egwatt::power::close_window {0.3 0.306 0.312 0.318 0.324 0.330 0.336} test {0 0 0 0 0 0}
} -returnCodes error -result {test: energy window did not close after 5 windows}

# Synthetic traces: a 20 ps wide pulse of 0.05 mA at 50 ps (0.35 fJ),
# then a tail. A tail of 50 nA x (100 ps / (t - 50 ps)) adds about
# 0.0015 fJ (0.4 %) at every extension, so the window never converges,
# and its mean current over the first extension (44 nA) lies under
# 0.1 % of the peak (50 nA). A steady tail of 60 nA neither converges
# nor settles.
proc tail_trace {shape} {
    set times {0.0 40.0 50.0 60.0}
    set currents {0.0 0.0 0.05 0.0}
    for {set t 61.0} {$t <= 2000.0} {set t [expr {$t * 1.02}]} {
        lappend times $t
        lappend currents [expr {$shape eq "falling" ? 5e-5 * 100.0 / ($t - 50.0) : 6e-5}]
    }
    return [list $times $currents]
}

test window-settle-6 {a slow tail under the settle share closes as settled} -body {
    lassign [tail_trace falling] times currents
    set result [egwatt::power::trace_energy $times $currents 0.7 40.0 50.0 100.0 0.0 0.0]
    list [dict get $result index] [dict get $result reason]
} -result {0 settled}

test window-settle-7 {a steady tail just over the settle share does not close} -body {
    lassign [tail_trace steady] times currents
    egwatt::power::trace_energy $times $currents 0.7 40.0 50.0 100.0 0.0 0.0
} -returnCodes error -match glob -result {trace: energy window did not close*}

# ----------------------------------------------------------------------
# Leakage and internal energy
# ----------------------------------------------------------------------

test leakage-energy-1 {each state over its side of the 50 % point} -body {
    format %.6g [egwatt::power::leakage_energy 0.0 100.0 40.0 1000.0 500.0]
} -result 7e-05

test leakage-energy-2 {50 % point before the window} -body {
    egwatt::power::leakage_energy 10.0 100.0 9.5 1000.0 500.0
} -returnCodes error -result {input 50 % point 9.5 ps lies outside the window 10.0 to 100.0 ps}

test leakage-energy-3 {50 % point after the window} -body {
    egwatt::power::leakage_energy 10.0 100.0 100.5 1000.0 500.0
} -returnCodes error -result {input 50 % point 100.5 ps lies outside the window 10.0 to 100.0 ps}

test internal-energy-1 {rising output: C V^2 of the load taken off} -body {
    format %.6f [egwatt::power::internal_energy 2.0 0.1 1.5 0.7 1]
} -result 1.165000

test internal-energy-2 {falling output: no C V^2 term} -body {
    format %.6f [egwatt::power::internal_energy 2.0 0.1 1.5 0.7 0]
} -result 1.900000

rename leakage_trace {}
# ----------------------------------------------------------------------
# Window rule on the internal energy of a rising output
# ----------------------------------------------------------------------

# A made-up arc record: a rise into 46.08 fF at 0.7 V, whose VDD energy
# holds C V^2 = 22.579 fJ and 1 fJ of internal energy, with a tail that
# adds 0.006 fJ at each window. That is 0.6 % of the internal energy but
# only 0.03 % of the VDD energy, so the window must not converge. The
# tail's mean current over the extensions (14 nA falling to 2.8 nA)
# lies above 0.1 % of the made-up peak of 1 uA, so it does not settle
# either.
proc rising_record {tail} {
    set vdd 0.7
    set values [dict create before_qn 0.0 after_qn 0.7 low_qn 0.0 high_qn 0.7 \
                    tin 55e-12 tout 150e-12 tlow 100e-12 thigh 300e-12 imin -1e-6 imax 1e-8]
    for {set k 0} {$k <= 5} {incr k} {
        set energy [expr {46.08 * $vdd * $vdd + 1.0 + $tail * $k}]
        dict set values q$k [expr {-$energy / $vdd * 1e-15}]
    }
    return [dict create bench made_up key none order {p} \
                points [dict create p [dict create values $values failed {} errors {}]]]
}

# A clock rise that raises QN.
set rise_event {label e pin CLK edge rise kind arc switches {QN rise} outputs QN
    before {CLK 0 D 0 QN 0} after {CLK 1 D 0 QN 1}}

test window-internal-1 {tail of 0.6 % of the internal energy keeps a rising window open} -body {
    set point [egwatt::bench::event_point p $rise_event 5.0 46.08]
    egwatt::bench::event_result [rising_record 0.006] $point 0.7 0.0 0.0
} -returnCodes error -match glob -result {*did not close*}

test window-internal-2 {tail of 0.1 % of the internal energy closes at the base window} -body {
    set point [egwatt::bench::event_point p $rise_event 5.0 46.08]
    set result [egwatt::bench::event_result [rising_record 0.001] $point 0.7 0.0 0.0]
    list [dict get $result closing] [format %.4f [dict get $result energy]]
} -result {0 1.0000}

# ----------------------------------------------------------------------
# Halving test with a point rescued by the retry ladder
# ----------------------------------------------------------------------

# The runs are replaced by a stub: at 2 ps the coarse point of the
# first arc is rescued on the first rung (it reports 1 ps), so 2 ps is
# not tested.
proc stub_measure_points {corner cell netlist name points step_ps leakage} {
    set results [dict create]
    foreach point $points {
        set step $step_ps
        if {$step_ps == 2.0 && [dict get $point label] eq "coarse_0"} { set step 1.0 }
        dict set results [dict get $point label] [dict create delay 100.0 energy 1.0 step_ps $step options ""]
    }
    return $results
}

test step-rescued-1 {a step whose coarse point was rescued is halved} -setup {
    rename egwatt::bench::measure_points real_measure_points
    rename stub_measure_points egwatt::bench::measure_points
} -body {
    set corner [dict create name c header [dict create slews {5.0} loads {46.08}]]
    set fall_event [dict replace $rise_event label f switches {QN fall}]
    set choice [egwatt::bench::choose_step $corner [dict create name x] none {} [list $rise_event $fall_event]]
    list [dict get $choice step_ps] [lmap trial [dict get $choice trials] {dict get $trial retried}]
} -cleanup {
    rename egwatt::bench::measure_points stub_measure_points
    rename real_measure_points egwatt::bench::measure_points
} -result {1.0 {1 0}}

# A stub whose held point moves by a given energy between a step and its
# half, and whose arcs do not move.
proc stub_held_points {moves corner cell netlist name points step_ps leakage} {
    set results [dict create]
    foreach point $points {
        set energy 1.0
        if {[string match held_* [dict get $point label]]} {
            lappend ::held_points [list [dict get $point slew] [dict get $point load]]
        }
        if {[string match held_coarse_* [dict get $point label]] && [dict exists $moves $step_ps]} {
            set energy [expr {1.0 + [dict get $moves $step_ps]}]
        }
        dict set results [dict get $point label] [dict create delay 100.0 energy $energy step_ps $step_ps options "" \
                                                        slew [dict get $point slew] load [dict get $point load]]
    }
    return $results
}

proc held_choice {moves} {
    rename egwatt::bench::measure_points real_measure_points
    interp alias {} egwatt::bench::measure_points {} stub_held_points $moves
    set code [catch {
        set corner [dict create name c header [dict create slews {5.0 10.0} loads {0.72 46.08}]]
        set fall_event [dict replace $::rise_event label f switches {QN fall}]
        set held_event [dict replace $::rise_event label h kind held switches {}]
        egwatt::bench::choose_step $corner [dict create name x] none {} [list $::rise_event $fall_event $held_event]
    } result]
    interp alias {} egwatt::bench::measure_points {}
    rename real_measure_points egwatt::bench::measure_points
    return -code $code $result
}

test step-held-1 {a held point that moves 0.0051 fJ at 2 ps halves the step} -body {
    set choice [held_choice {2.0 0.0051 1.0 0.0049}]
    list [dict get $choice step_ps] [lmap trial [dict get $choice trials] {format %.4f [dict get $trial energy_fj]}]
} -result {1.0 {0.0051 0.0049}}

test step-held-2 {a held point that moves 0.0049 fJ at 2 ps keeps it} -body {
    dict get [held_choice {2.0 0.0049}] step_ps
} -result 2.0

test step-held-3 {the held point is the middle of the first slew interval at the first load} -body {
    set ::held_points {}
    held_choice {}
    lsort -unique $::held_points
} -result {{7.5 0.72}}

test step-held-4 {held events with a header of one slew fail} -body {
    set corner [dict create name c header [dict create slews {5.0} loads {46.08}]]
    egwatt::bench::choose_step $corner [dict create name x] none {} [list $rise_event [dict replace $rise_event label h kind held]]
} -returnCodes error -result {x: the halving test of held events needs two slews, the header has {5.0}}

test step-no-arc-1 {a cell with no arc event has no halving test} -body {
    set corner [dict create name c header [dict create slews {5.0} loads {46.08}]]
    egwatt::bench::choose_step $corner [dict create name x] none {} [list [dict replace $rise_event kind held]]
} -returnCodes error -result {x: no arc event for the halving test}

cleanupTests
