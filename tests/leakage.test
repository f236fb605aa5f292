# ----------------------------------------------------------------------
# leakage.test      leakage states, operating points, holds and check
# ----------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

# the package, also when this file runs in its own interpreter
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require egwatt

set project [file dirname [file dirname [file normalize [info script]]]]

proc case_path {name} {
    return [file join [testsDirectory] cases $name]
}

# the project's cell list, and its corners where the kit is installed
testConstraint kit [expr {[info exists env(PDK_ROOT)] && [info exists env(FLOW_HOME)]}]
testConstraint ngspice [expr {[testConstraint kit] && [auto_execok ngspice] ne ""}]
set saved_cells $egwatt::cells
set saved_corners $egwatt::corners
namespace eval egwatt [list source [file join $project config cells.tcl]]
if {[testConstraint kit]} {
    namespace eval egwatt [list source [file join $project config corners.tcl]]
}

set dff [egwatt::cell DFFHQNx1_ASAP7_75t_R]
set tt [dict create name tt_0p70v_25c vdd 0.7]

# A record of a case log, as run_session returns it.
proc case_record {bench text} {
    set record [egwatt::measure::parse $text]
    dict set record bench $bench
    return $record
}

proc state_of {cell when} {
    foreach state [egwatt::leakage::states $cell] {
        if {[dict get $state when] eq $when} { return $state }
    }
    error "no state $when"
}

# ----------------------------------------------------------------------
# States and writer levels
# ----------------------------------------------------------------------

test states-1 {eight flop states, named by CLK, D and QN} -body {
    lmap state [egwatt::leakage::states $dff] { dict get $state when }
} -result {{(!CLK * !D * QN)} {(!CLK * !D * !QN)} {(!CLK * D * QN)} {(!CLK * D * !QN)} {(CLK * !D * QN)} {(CLK * !D * !QN)} {(CLK * D * QN)} {(CLK * D * !QN)}}

test states-2 {stored 1 under CLK high and D low: D writes 1, the clock stays high, D falls last} -body {
    set state [state_of $dff "(CLK * !D * !QN)"]
    list [dict get $state label] [dict get $state stored] [dict get $state phases]
} -result {CLK1_D0_QN0 1 {CLK {0 1 1 1} D {1 1 1 0}}}

test states-3 {stored 0 under CLK low: the clock falls after the edge, D keeps its level} -body {
    dict get [state_of $dff "(!CLK * !D * QN)"] phases
} -result {CLK {0 1 0 0} D {0 0 0 0}}

test states-4 {scan flop writes with the fewest pins off their state levels} -body {
    set sdfh [egwatt::cell SDFHx1_ASAP7_75t_R]
    list [llength [egwatt::leakage::states $sdfh]] \
        [dict get [state_of $sdfh "(!CLK * SE * D * !SI * !QN)"] phases]
} -result {32 {CLK {0 1 0 0} SE {0 0 0 1} D {1 1 1 1} SI {0 0 0 0}}}

test states-5 {latch writes with the enable on, closes it, then sets D last} -body {
    set latch [egwatt::cell DHLx1_ASAP7_75t_R]
    list [llength [egwatt::leakage::states $latch]] \
        [dict get [state_of $latch "(!CLK * !D * Q)"] phases] \
        [dict get [state_of $latch "(CLK * D * Q)"] phases]
} -result {6 {CLK {1 0 0 0} D {1 1 1 0}} {CLK {1 0 1 1} D {1 1 1 1}}}

# At 0.7 V, with 200 ps phases and 20 ps edges: a fifth level makes a
# fourth edge at 800 ps, and the writer stops 320 ps after it.
test states-7 {writer sources of five levels: the last edge at the fourth phase} -body {
    set state [dict create phases {CLK {0 1 1 1 1} D {0 0 0 1 0}}]
    list [split [egwatt::leakage::writer_sources $dff $state 0.7] \n] \
        [egwatt::leakage::writer_stop_ps] [egwatt::leakage::writer_stop_ps 5]
} -result {{{vCLK CLK 0 pwl(0 0 200p 0 220p 0.7 400p 0.7 420p 0.7 600p 0.7 620p 0.7 800p 0.7 820p 0.7)} {vD D 0 pwl(0 0 200p 0 220p 0 400p 0 420p 0 600p 0 620p 0.7 800p 0.7 820p 0)}} 920.0 1120.0}

test states-8 {a writer edge that is no edge of the state fails before any run} -body {
    lmap via {{D rise} {QN fall} {CLK rise} {SE fall}} {
        catch {egwatt::bench::state_nodeset {name c vdd 0.7} $dff /cell.sp {CLK 1 D 1 QN 1} ic $via} message
        set message
    }
} -result {{state writer: D rise is no edge from CLK1_D1_QN1} {state writer: QN fall is no edge from CLK1_D1_QN1} {state writer: CLK rise is no edge from CLK1_D1_QN1} {state writer: SE fall is no edge from CLK1_D1_QN1}}

test states-6 {clock gate stores through ENA or SE while CLK is low} -body {
    set gate [egwatt::cell ICGx1_ASAP7_75t_R]
    list [llength [egwatt::leakage::states $gate]] \
        [dict get [state_of $gate "(!ENA * !SE * CLK * GCLK)"] phases]
} -result {12 {CLK {0 1 1 1} ENA {0 0 0 0} SE {1 1 1 0}}}

# ----------------------------------------------------------------------
# Operating points from a logged session
# ----------------------------------------------------------------------

# The case log holds the point and value lines of a TT session. By
# hand, state (!CLK * D * !QN): 0.7 V x 250.688 pA = 175.4816 pW from
# VDD, and 0.7 V x 1.68321 pA more from D.
test op-results-1 {power from VDD and from every source, by hand} -body {
    set result [egwatt::leakage::op_results $tt $dff \
                    [case_record leakage [egwatt::read_text [case_path leakage_op_tt.log]]]]
    set state [dict get $result "(!CLK * D * !QN)"]
    list [dict size $result] [dict get $state values] \
        [format %.4f [dict get $state vdd_pw]] [format %.4f [dict get $state total_pw]]
} -result {8 {CLK 0 D 1 QN 0} 175.4816 176.6598}

test op-results-2 {both inputs high add their own power} -body {
    set result [egwatt::leakage::op_results $tt $dff \
                    [case_record leakage [egwatt::read_text [case_path leakage_op_tt.log]]]]
    format %.4f [dict get $result "(CLK * D * QN)" total_pw]
} -result {162.1164}

test op-results-3 {output just inside a tenth of the supply from its rail} -body {
    set text [string map {"v(qn) = 1.093832e-07" "v(qn) = 0.0699"} \
                  [egwatt::read_text [case_path leakage_op_tt.log]]]
    dict size [egwatt::leakage::op_results $tt $dff [case_record leakage $text]]
} -result 8

test op-results-4 {output just past a tenth of the supply from its rail} -body {
    set text [string map {"v(qn) = 1.093832e-07" "v(qn) = 0.0701"} \
                  [egwatt::read_text [case_path leakage_op_tt.log]]]
    egwatt::leakage::op_results $tt $dff [case_record leakage $text]
} -returnCodes error -result {leakage: DFFHQNx1_ASAP7_75t_R at tt_0p70v_25c, state (!CLK * D * !QN): QN is at 0.0701 V, not at its rail of 0 V}

test op-results-5 {missing input current fails} -body {
    set text [string map {"i(vd) = -1.68321e-12\nv(qn) = 1.093832e-07" "v(qn) = 1.093832e-07"} \
                  [egwatt::read_text [case_path leakage_op_tt.log]]]
    egwatt::leakage::op_results $tt $dff [case_record leakage $text]
} -returnCodes error -result {leakage point CLK0_D1_QN0: measure i(vd) is missing}

test op-results-6 {a state that ngspice voided fails} -body {
    set text [string map {"point = CLK1_D0_QN1\n" "point = CLK1_D0_QN1\nop simulation(s) aborted\n"} \
                  [egwatt::read_text [case_path leakage_op_tt.log]]]
    egwatt::leakage::op_results $tt $dff [case_record leakage $text]
} -returnCodes error -result {leakage point CLK1_D0_QN1: op simulation(s) aborted}

# ----------------------------------------------------------------------
# Holds from a logged session
# ----------------------------------------------------------------------

test hold-results-1 {settled where every later mean lies near the longest hold} -body {
    set result [egwatt::leakage::hold_results $tt $dff \
                    [case_record leakage_hold [egwatt::read_text [case_path leakage_hold_tt.log]]]]
    lmap when {"(!CLK * !D * QN)" "(CLK * !D * QN)"} {
        set state [dict get $result $when]
        list [format %.4f [dict get $state total_pw]] [dict get $state hold_ns]
    }
} -result {{162.9685 2000.0} {147.8491 16000.0}}

# (CLK * !D * QN) reads 147.8559 pW at 16 us, then X at 32 us; the 16 us
# mean must lie within 0.5 % of X.
test hold-results-2 {last doubling just inside the settle rule} -body {
    set text [string map {"1.478491e-10" "1.4859e-10"} \
                  [egwatt::read_text [case_path leakage_hold_tt.log]]]
    set result [egwatt::leakage::hold_results $tt $dff [case_record leakage_hold $text]]
    dict get $result "(CLK * !D * QN)" hold_ns
} -result 16000.0

test hold-results-3 {last doubling just past the settle rule} -body {
    set text [string map {"1.478491e-10" "1.4860e-10"} \
                  [egwatt::read_text [case_path leakage_hold_tt.log]]]
    egwatt::leakage::hold_results $tt $dff [case_record leakage_hold $text]
} -returnCodes error -result {leakage: DFFHQNx1_ASAP7_75t_R at tt_0p70v_25c, state (CLK * !D * QN): the hold stopped at 32000 ns without settling}

test hold-results-4 {failed hold measure fails} -body {
    set text [string map {"point = CLK0_D0_QN0\n" "point = CLK0_D0_QN0\n meas tran hold3 avg supplied failed!\n"} \
                  [egwatt::read_text [case_path leakage_hold_tt.log]]]
    egwatt::leakage::hold_results $tt $dff [case_record leakage_hold $text]
} -returnCodes error -result {leakage_hold point CLK0_D0_QN0: measure hold3 failed}

# ----------------------------------------------------------------------
# Check of the operating points against the holds
# ----------------------------------------------------------------------

proc pair {nodeset hold} {
    return [list [dict create total_pw $nodeset] [dict create total_pw $hold hold_ns 2000.0]]
}

# States from triples of when, operating point and hold.
proc check_of {args} {
    set nodeset [dict create]
    set holds [dict create]
    foreach {when op hold} $args {
        lassign [pair $op $hold] a b
        dict set nodeset $when $a
        dict set holds $when $b
    }
    egwatt::leakage::compare $nodeset $holds
}

test check-1 {5 % of the hold just inside} -body {
    dict get [check_of s1 104.999 100.0] pass
} -result 1

test check-2 {5 % of the hold just past} -body {
    set result [check_of s1 105.001 100.0]
    list [dict get $result pass] [format %.3f [dict get $result states s1 error_pct]] \
        [format %.3f [dict get $result states s1 error_pw]]
} -result {0 5.001 5.001}

test check-3 {1 pW floor just inside, where 5 % is 0.5 pW} -body {
    dict get [check_of s1 10.999 10.0] pass
} -result 1

test check-4 {1 pW floor just past} -body {
    dict get [check_of s1 11.001 10.0] pass
} -result 0

test check-5 {worst state, larger error second} -body {
    set result [check_of s1 103.0 100.0 s2 96.0 100.0]
    list [dict get $result worst] [format %.1f [dict get $result worst_pw]] [dict get $result pass]
} -result {s2 4.0 1}

test check-6 {worst state, larger error first} -body {
    set result [check_of s2 96.0 100.0 s1 103.0 100.0]
    list [dict get $result worst] [format %.1f [dict get $result worst_pct]]
} -result {s2 4.0}

test check-7 {state without a hold fails} -body {
    lassign [pair 100.0 100.0] a b
    egwatt::leakage::compare [dict create s1 $a s2 $a] [dict create s1 $b]
} -returnCodes error -result {leakage check: state s2 has an operating point but no hold}

test check-8 {state without an operating point fails} -body {
    lassign [pair 100.0 100.0] a b
    egwatt::leakage::compare [dict create s1 $a] [dict create s1 $b s3 $b]
} -returnCodes error -result {leakage check: state s3 has a hold but no operating point}

test check-9 {power that is not a number fails} -body {
    check_of s1 100.0 1.0e-1x
} -returnCodes error -result {leakage check: the hold of state s1 is '1.0e-1x', not a positive power}

test check-10 {zero power fails} -body {
    check_of s1 0.0 100.0
} -returnCodes error -result {leakage check: the operating point of state s1 is '0.0', not a positive power}

test check-11 {entry without total_pw fails} -body {
    egwatt::leakage::compare [dict create s1 {vdd_pw 100.0}] [dict create s1 {total_pw 100.0}]
} -returnCodes error -result {leakage check: the operating point of state s1 has no total_pw}

test check-12 {garbled entry fails} -body {
    egwatt::leakage::compare [dict create s1 {total_pw}] [dict create s1 {total_pw 100.0}]
} -returnCodes error -result {leakage check: the operating point of state s1 has no total_pw}

test check-13 {empty input fails} -body {
    lassign [pair 100.0 100.0] a b
    egwatt::leakage::compare [dict create] [dict create s1 $b]
} -returnCodes error -result {leakage check: no states to compare}

# ----------------------------------------------------------------------
# Operating points in ngspice
# ----------------------------------------------------------------------

# Hand figure from a deck run outside the kit: the same cell with its
# three 1e-5 ohm resistors at 1 mohm, the state written by a clock edge
# at D high, then .nodeset and op. i(vdd) = -250.69 pA (klu; 250.11 pA
# with the sparse solver), so 175.5 pW from VDD at 0.7 V. The prepared
# netlist as the kit gives it read -276.4 pA on the same deck.
test op-ngspice-1 {state (!CLK * D * !QN) at TT against the hand figure, 1 %} -constraints ngspice -body {
    set result [egwatt::leakage::operating_points [egwatt::corner tt_0p70v_25c] $dff]
    set vdd_pw [dict get $result "(!CLK * D * !QN)" vdd_pw]
    list [dict size $result] [expr {abs($vdd_pw - 175.5) <= 0.01 * 175.5}]
} -result {8 1}

set egwatt::cells $saved_cells
set egwatt::corners $saved_corners

# ----------------------------------------------------------------------
# Holds extended when a state wanders
# ----------------------------------------------------------------------

# A stub of the hold benches: every state holds 150 pW and its record
# holds the six means of a run judged at 32 us, but (CLK * !D * QN)
# wanders by 0.6 % at each doubling up to 32 us, so its run was resumed
# to 128 us and holds eight means, settled after 64 us. With
# wander_always set, it wanders at every length.
proc stub_records {method corner cell netlist} {
    set points [dict create]
    set order {}
    foreach state [egwatt::leakage::states $cell] {
        set values [dict create]
        set wanders [expr {[dict get $state when] eq "(CLK * !D * QN)"}]
        set count [expr {$wanders ? $::wandering_means : 6}]
        for {set k 0} {$k < $count} {incr k} {
            set power 150.0
            if {$wanders && ($::wander_always || $k <= 5)} {
                set power [expr {150.0 * pow(1.006, $k)}]
            } elseif {$wanders} {
                set power [expr {150.0 * pow(1.006, 5)}]
            }
            dict set values hold$k [expr {-$power * 1e-12}]
        }
        foreach pin [dict get $cell outputs] {
            dict set values out_[string tolower $pin] [expr {[dict get $state values $pin] ? 0.7 : 0.0}]
        }
        dict set points [dict get $state label] [dict create values $values failed {} errors {}]
        lappend order [dict get $state label]
    }
    return [dict create bench hold order $order points $points errors {}]
}

proc with_stub {body} {
    rename egwatt::leakage::state_records real_records
    rename stub_records egwatt::leakage::state_records
    try {
        uplevel 1 $body
    } finally {
        rename egwatt::leakage::state_records stub_records
        rename real_records egwatt::leakage::state_records
    }
}

test hold-extended-1 {a state that wanders to 32 us settles in the resumed run} -body {
    set ::wander_always 0
    set ::wandering_means 8
    with_stub {
        set holds [egwatt::leakage::holds $tt $dff]
    }
    set state [dict get $holds "(CLK * !D * QN)"]
    list [dict get $state hold_ns] [llength [dict get $state averages_pw]] \
        [llength [dict get $holds "(CLK * D * QN)" averages_pw]] [dict get $holds "(CLK * D * QN)" hold_ns]
} -result {32000.0 8 6 1000.0}

test hold-extended-2 {a state that still wanders after the extension fails} -body {
    set ::wander_always 1
    set ::wandering_means 8
    with_stub {
        egwatt::leakage::holds $tt $dff
    }
} -returnCodes error -match glob -result {*(CLK * !D * QN): the hold did not settle in 7 doublings up to 128000 ns*}

test hold-extended-3 {a run judged unsettled at 32 us but not resumed fails} -body {
    set ::wander_always 1
    set ::wandering_means 6
    with_stub {
        egwatt::leakage::holds $tt $dff
    }
} -returnCodes error -match glob -result {*(CLK * !D * QN): the hold stopped at 32000 ns without settling}

test hold-extended-4 {a hold with a count of means between the two judged lengths fails} -body {
    set ::wander_always 0
    set ::wandering_means 7
    with_stub {
        egwatt::leakage::holds $tt $dff
    }
} -returnCodes error -match glob -result {*(CLK * !D * QN): the hold has 7 means, expected 6 or 8}

# ----------------------------------------------------------------------
# Settle rule
# ----------------------------------------------------------------------

# The last mean is 100; the settle share is 0.5 %, so 99.5 lies just
# outside it (a difference of exactly 0.5 is not within) and 99.51 inside.
test settled-1 {settled from the first mean within 0.5 % of the last, up to the last but one} -body {
    list [egwatt::leakage::settled_from {90.0 99.51 99.6 100.0}] \
        [egwatt::leakage::settled_from {90.0 99.5 99.6 100.0}] \
        [egwatt::leakage::settled_from {99.9 99.0 99.8 100.0}]
} -result {1 2 2}

test settled-2 {a last but one mean outside the share leaves the hold unsettled} -body {
    list [egwatt::leakage::settled_from {100.0 100.0 99.4 100.0}] \
        [egwatt::leakage::settled_from {100.0 100.0 100.6 100.0}]
} -result {{} {}}

cleanupTests
