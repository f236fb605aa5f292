# ----------------------------------------------------------------------
# events.test      event table, event bench decks, index points
# ----------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

# the package, also when this file runs in its own interpreter
set project [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $project tcl]
package require egwatt
namespace eval egwatt [list source [file join $project config cells.tcl]]

proc event_of {cell label} {
    foreach event [egwatt::logic::events [egwatt::cell $cell]] {
        if {[dict get $event label] eq $label} { return $event }
    }
    error "no event $label"
}

# ----------------------------------------------------------------------
# Event table
# ----------------------------------------------------------------------

# The counts table of the method document, by cell.
proc documented_counts {} {
    set counts [dict create]
    set text [egwatt::read_text [file join $::project doc method.rst]]
    foreach line [split $text \n] {
        if {[regexp {^(\S+_ASAP7_75t_R)\s+(\d+)\s+(\d+)\s+(\d+)\s+(\d+)\s*$} $line -> cell states edges arc held]} {
            dict set counts $cell [dict create states $states edges $edges arc $arc held $held]
        }
    }
    return $counts
}

test events-counts-1 {every cell of the cell list against the method document} -body {
    set documented [documented_counts]
    set differ {}
    foreach cell [dict keys $egwatt::cells] {
        if {![dict exists $documented $cell]} {
            lappend differ "$cell: not in the document"
            continue
        }
        set derived [egwatt::logic::event_counts [egwatt::cell $cell]]
        if {$derived ne [dict get $documented $cell]} {
            lappend differ "$cell: derived {$derived}, documented {[dict get $documented $cell]}"
        }
    }
    list [dict size $documented] $differ
} -result {6 {}}

test events-flop-1 {flop clock rise: held where next state equals the stored value} -body {
    lmap label {clk_rise_clk0_d1_qn0 clk_rise_clk0_d1_qn1 clk_rise_clk0_d0_qn0} {
        set event [event_of DFFHQNx1_ASAP7_75t_R $label]
        list [dict get $event kind] [dict get $event switches] [dict get $event when]
    }
} -result {{held {} {(D * !QN)}} {arc {QN fall} {(D * QN)}} {arc {QN rise} {(!D * !QN)}}}

test events-flop-2 {flop clock fall with D unequal to the stored value is held} -body {
    set event [event_of DFFHQNx1_ASAP7_75t_R clk_fall_clk1_d1_qn1]
    list [dict get $event kind] [dict get $event stored] [dict get $event after_stored] [dict get $event when]
} -result {held 0 0 {(D * QN)}}

test events-flop-3 {data whens name the clock and the output} -body {
    lsort -unique [lmap event [egwatt::logic::events [egwatt::cell DFFHQNx1_ASAP7_75t_R]] {
        if {[dict get $event pin] ne "D"} { continue }
        dict get $event when
    }]
} -result {{(!CLK * !QN)} {(!CLK * QN)} {(CLK * !QN)} {(CLK * QN)}}

test events-latch-1 {transparent latch: a data edge switches Q} -body {
    set event [event_of DHLx1_ASAP7_75t_R d_rise_clk1_d0_q0]
    list [dict get $event kind] [dict get $event switches] [dict get $event after]
} -result {arc {Q rise} {CLK 1 D 1 Q 1}}

test events-latch-2 {latch that opens on the clock fall holds under a data edge with CLK high} -body {
    dict get [event_of DLLx2_ASAP7_75t_R d_rise_clk1_d0_q0] kind
} -result held

test events-gate-1 {clock gate whens name inputs only} -body {
    set named {}
    foreach event [egwatt::logic::events [egwatt::cell ICGx1_ASAP7_75t_R]] {
        if {[string match *GCLK* [dict get $event when]]} { lappend named [dict get $event label] }
    }
    set named
} -result {}

test events-gate-2 {clock gate: an enable edge with CLK low moves the latch, GCLK held} -body {
    set event [event_of ICGx1_ASAP7_75t_R ena_rise_ena0_se0_clk0_gclk0]
    list [dict get $event kind] [dict get $event stored] [dict get $event after_stored]
} -result {held 0 1}

test events-groups-1 {flop groups book their one event, but for the two returning D edges} -body {
    set booking [egwatt::logic::bookings [egwatt::cell DFFHQNx1_ASAP7_75t_R] \
                     [egwatt::logic::events [egwatt::cell DFFHQNx1_ASAP7_75t_R]] {}]
    set single 0
    dict for {key group} [dict get $booking groups] {
        if {[dict get $group terms] eq [list [list [dict get $group event] 1]] ||
            ([dict get $group kind] eq "arc" && [dict get $group terms] eq "")} { incr single }
    }
    list [dict size [dict get $booking groups]] $single [dict get $booking unbooked]
} -result {16 14 {}}

proc icg_booking {} {
    set cell [egwatt::cell ICGx1_ASAP7_75t_R]
    return [egwatt::logic::bookings $cell [egwatt::logic::events $cell] \
                {rise clk_rise_ena1_se0_clk0_gclk0 fall clk_fall_ena1_se0_clk1_gclk1}]
}

test events-groups-2 {clock gate: a 0 to 1 flip with GCLK held is booked on the CLK fall of its when, the enable rise on its own edge} -body {
    set groups [dict get [icg_booking] groups]
    list [dict get $groups [list ENA {(!SE * CLK)} rise] terms] \
        [dict get $groups [list CLK {(ENA * !SE)} fall] terms] \
        [dict get $groups [list CLK {(ENA * !SE)} fall] settled]
} -result {{{ena_rise_ena0_se0_clk1_gclk0 1}} {{clk_fall_ena1_se0_clk1_gclk0 1}} clk_fall_ena1_se0_clk1_gclk1}

test events-groups-3 {clock gate: a disabling flip books its excess over the gated fall and GCLK's fall at the clock slew} -body {
    dict get [icg_booking] groups [list SE {(!ENA * CLK)} fall] terms
} -result {{se_fall_ena0_se1_clk1_gclk1 1} {clk_fall_ena0_se0_clk1_gclk1 1 clock} {clk_fall_ena0_se0_clk1_gclk0 -1 clock} {clk_fall_ena1_se0_clk1_gclk1 -1 clock} {clk_fall_ena1_se0_clk1_gclk0 1 clock}}

test events-groups-4 {clock gate: enabling CLK falls hold the flip, enabled rises are arcs, gated edges held} -body {
    set groups [dict get [icg_booking] groups]
    lmap key {{CLK {(ENA * !SE)} fall} {CLK {(!ENA * SE)} fall} {CLK {(ENA * SE)} fall} {CLK {(!ENA * SE)} rise} {CLK {(!ENA * !SE)} rise} {CLK {(!ENA * !SE)} fall}} {
        dict get $groups $key kind
    }
} -result {held held held arc held held}

test events-groups-8 {clock gate: GCLK's fall is the enabled fall less the flip of its when, the rise its arc alone} -body {
    set outputs [dict get [icg_booking] outputs]
    list [dict get $outputs fall] [dict get $outputs rise]
} -result {{{clk_fall_ena1_se0_clk1_gclk1 1} {clk_fall_ena1_se0_clk1_gclk0 -1}} {{clk_rise_ena1_se0_clk0_gclk0 1}}}

test events-groups-9 {clock gate: another energy event takes back the flip of its own when} -body {
    set cell [egwatt::cell ICGx1_ASAP7_75t_R]
    dict get [egwatt::logic::bookings $cell [egwatt::logic::events $cell] \
                  {rise clk_rise_ena1_se0_clk0_gclk0 fall clk_fall_ena1_se1_clk1_gclk1}] outputs fall
} -result {{clk_fall_ena1_se1_clk1_gclk1 1} {clk_fall_ena1_se1_clk1_gclk0 -1}}

test events-groups-5 {clock gate: events whose charge the booking does not make exact} -body {
    lsort [dict get [icg_booking] unbooked]
} -result {ena_fall_ena1_se0_clk1_gclk0 ena_fall_ena1_se1_clk1_gclk0 ena_rise_ena0_se0_clk1_gclk1 ena_rise_ena0_se1_clk1_gclk0 se_fall_ena0_se1_clk1_gclk0 se_fall_ena1_se1_clk1_gclk0 se_rise_ena0_se0_clk1_gclk1 se_rise_ena1_se0_clk1_gclk0}

test events-groups-10 {an arc group of GCLK's fall without a held flip fails} -body {
    set cell [egwatt::cell ICGx1_ASAP7_75t_R]
    set events [lmap event [egwatt::logic::events $cell] {
        if {[dict get $event label] eq "clk_fall_ena1_se1_clk1_gclk0"} { continue }
        set event
    }]
    egwatt::logic::bookings $cell $events {rise clk_rise_ena1_se0_clk0_gclk0 fall clk_fall_ena1_se0_clk1_gclk1}
} -returnCodes error -result {ICGx1_ASAP7_75t_R: CLK fall under (ENA * SE) holds no flip with the outputs held, while other groups of its arc do}

test events-groups-11 {an arc energy event whose group holds no flip fails} -body {
    set cell [egwatt::cell ICGx1_ASAP7_75t_R]
    egwatt::logic::bookings $cell [egwatt::logic::events $cell] \
        {rise clk_rise_ena1_se0_clk0_gclk0 fall clk_fall_ena0_se0_clk1_gclk1}
} -returnCodes error -result {ICGx1_ASAP7_75t_R: the fall arc energy event clk_fall_ena0_se0_clk1_gclk1 has no flip on its clock group}

test events-groups-6 {a disabling flip needs the output's arc energy event} -body {
    set cell [egwatt::cell ICGx1_ASAP7_75t_R]
    egwatt::logic::bookings $cell [egwatt::logic::events $cell] {rise clk_rise_ena1_se0_clk0_gclk0}
} -returnCodes error -result {no arc energy event for GCLK fall}

test events-groups-7 {a group with two settled events fails} -body {
    set cell [egwatt::cell ICGx1_ASAP7_75t_R]
    set events [lmap event [egwatt::logic::events $cell] {
        if {[dict get $event label] eq "ena_rise_ena0_se0_clk1_gclk1"} { dict set event stored 0 }
        set event
    }]
    egwatt::logic::bookings $cell $events {rise clk_rise_ena1_se0_clk0_gclk0 fall clk_fall_ena1_se0_clk1_gclk1}
} -returnCodes error -match glob -result {ICGx1_ASAP7_75t_R: ENA rise under (!SE * CLK) has 2 events from a settled state (*), one is needed}

test events-returns-1 {flop: the clock fall and the data edge back after each data edge that returns D to the level it had at the clock rise, and their twins from the writer, all read longest} -body {
    set cell [egwatt::cell DFFHQNx1_ASAP7_75t_R]
    lmap event [egwatt::logic::returns $cell [egwatt::logic::events $cell]] {
        list [dict get $event label] [dict get $event of] [dict get $event read] \
            [expr {[dict exists $event via] ? [dict get $event via] : "-"}] [dict get $event before] [dict get $event kind]
    }
} -result {{clk_fall_clk1_d1_qn0_after_d_rise clk_fall_clk1_d1_qn0 longest {label d_rise_clk1_d0_qn0 pin D edge rise before {CLK 1 D 0 QN 0}} {CLK 1 D 1 QN 0} held} {clk_fall_clk1_d1_qn0_longest clk_fall_clk1_d1_qn0 longest - {CLK 1 D 1 QN 0} held} {d_fall_clk1_d1_qn0_after_d_rise d_fall_clk1_d1_qn0 longest {label d_rise_clk1_d0_qn0 pin D edge rise before {CLK 1 D 0 QN 0}} {CLK 1 D 1 QN 0} held} {d_fall_clk1_d1_qn0_longest d_fall_clk1_d1_qn0 longest - {CLK 1 D 1 QN 0} held} {clk_fall_clk1_d0_qn1_after_d_fall clk_fall_clk1_d0_qn1 longest {label d_fall_clk1_d1_qn1 pin D edge fall before {CLK 1 D 1 QN 1}} {CLK 1 D 0 QN 1} held} {clk_fall_clk1_d0_qn1_longest clk_fall_clk1_d0_qn1 longest - {CLK 1 D 0 QN 1} held} {d_rise_clk1_d0_qn1_after_d_fall d_rise_clk1_d0_qn1 longest {label d_fall_clk1_d1_qn1 pin D edge fall before {CLK 1 D 1 QN 1}} {CLK 1 D 0 QN 1} held} {d_rise_clk1_d0_qn1_longest d_rise_clk1_d0_qn1 longest - {CLK 1 D 0 QN 1} held}}

# The scan flop's SE, SI and D edges return in pairs, which the booking
# of the data edge back does not cover; it is not built yet.
test events-returns-2 {every cell of the cell list: returns of flops only, and the scan flop stops} -body {
    lmap name [dict keys $egwatt::cells] {
        set cell [egwatt::cell $name]
        if {[catch {egwatt::logic::returns $cell [egwatt::logic::events $cell]} after]} {
            list $name $after
        } else {
            list $name [llength $after]
        }
    }
} -result {{DFFHQNx1_ASAP7_75t_R 8} {DFFHQNx3_ASAP7_75t_R 8} {SDFHx1_ASAP7_75t_R {SDFHx1_ASAP7_75t_R: se_fall_clk1_se1_d0_si0_qn1 after se_rise_clk1_se0_d0_si0_qn1 returns too; the booking of a data edge back that returns is not derived}} {DHLx1_ASAP7_75t_R 0} {DLLx2_ASAP7_75t_R 0} {ICGx1_ASAP7_75t_R 0}}

# The latches' tables stop on their CLK groups, as they did before the
# returning edges, and the scan flop on its returning pairs; neither is
# built yet.
test events-returns-5 {bookings of every cell of the cell list: groups, sums, clock edges after returning edges, unbooked} -body {
    lmap name [dict keys $egwatt::cells] {
        set cell [egwatt::cell $name]
        set events [egwatt::logic::events $cell]
        set arc_energy [dict create]
        foreach event $events {
            if {[dict get $event kind] eq "arc" && [egwatt::logic::settled_input $cell $event]} {
                set edge [lindex [dict get $event switches] 1]
                if {![dict exists $arc_energy $edge]} { dict set arc_energy $edge [dict get $event label] }
            }
        }
        if {[catch {egwatt::logic::bookings $cell $events $arc_energy} booking]} {
            list $name $booking
        } else {
            set sums 0
            dict for {key group} [dict get $booking groups] {
                if {[llength [dict get $group terms]] > 1} { incr sums }
            }
            list $name [dict size [dict get $booking groups]] $sums [llength [dict get $booking after]] \
                [llength [dict get $booking unbooked]]
        }
    }
} -result {{DFFHQNx1_ASAP7_75t_R 16 2 8 0} {DFFHQNx3_ASAP7_75t_R 16 2 8 0} {SDFHx1_ASAP7_75t_R {SDFHx1_ASAP7_75t_R: se_fall_clk1_se1_d0_si0_qn1 after se_rise_clk1_se0_d0_si0_qn1 returns too; the booking of a data edge back that returns is not derived}} {DHLx1_ASAP7_75t_R {DHLx1_ASAP7_75t_R: CLK rise under (!D * Q) has 0 events from a settled state (clk_rise_clk0_d0_q1), one is needed}} {DLLx2_ASAP7_75t_R {DLLx2_ASAP7_75t_R: CLK fall under (!D * Q) has 0 events from a settled state (clk_fall_clk1_d0_q1), one is needed}} {ICGx1_ASAP7_75t_R 24 2 0 8}}

test events-returns-6 {a data edge whose state has no writer fails} -body {
    set cell [egwatt::cell DFFHQNx1_ASAP7_75t_R]
    set events [lmap event [egwatt::logic::events $cell] {
        if {[dict get $event label] eq "d_fall_clk1_d1_qn1"} { dict unset event before QN }
        set event
    }]
    egwatt::logic::returns $cell $events
} -returnCodes error -result {no writer state for {CLK 1 D 1}}

test events-returns-7 {a writer state with a via edge: a fifth phase, the pin's new level, its own stem} -body {
    set cell [egwatt::cell DFFHQNx1_ASAP7_75t_R]
    set state [egwatt::bench::find_state $cell {CLK 1 D 1 QN 1}]
    set plain [egwatt::bench::via_state $cell $state {}]
    set via [egwatt::bench::via_state $cell $state {D fall}]
    list [dict get $plain stem] [dict get $plain phases] [dict get $via stem] [dict get $via phases] \
         [dict get $via values] [dict get $via when]
} -result {clk1_d1_qn1 {CLK {0 1 1 1} D {0 0 0 1}} clk1_d1_qn1_then_d_fall {CLK {0 1 1 1 1} D {0 0 0 1 0}} {CLK 1 D 0 QN 1} {(CLK * D * QN) then D fall}}

test events-returns-8 {a returning edge whose group books an arc fails} -setup {
    rename egwatt::logic::returns saved_returns
    proc egwatt::logic::returns {cell events} {
        list [dict create label clk_fall_x_after_clk_rise of clk_fall_clk1_d0_qn1 via {label clk_rise_clk0_d0_qn0}]
    }
} -body {
    set cell [egwatt::cell DFFHQNx1_ASAP7_75t_R]
    egwatt::logic::bookings $cell [egwatt::logic::events $cell] {}
} -cleanup {
    rename egwatt::logic::returns {}
    rename saved_returns egwatt::logic::returns
} -returnCodes error -result {DFFHQNx1_ASAP7_75t_R: CLK rise under (!D * !QN) does not book clk_rise_clk0_d0_qn0}

test events-returns-9 {a clock edge after a returning edge that its group charges with other terms fails} -setup {
    rename egwatt::logic::returns saved_returns
    proc egwatt::logic::returns {cell events} {
        list [dict create label clk_fall_x_after_ena_fall of clk_fall_ena0_se0_clk1_gclk1 via {label ena_fall_ena1_se0_clk1_gclk1}]
    }
} -body {
    icg_booking
} -cleanup {
    rename egwatt::logic::returns {}
    rename saved_returns egwatt::logic::returns
} -returnCodes error -result {ICGx1_ASAP7_75t_R: clk_fall_ena0_se0_clk1_gclk1 is charged clk_fall_ena0_se0_clk1_gclk0 too; only an edge booked alone is taken back}

test events-returns-3 {a clock edge after a returning data edge that switches an output fails} -body {
    set cell [egwatt::cell DFFHQNx1_ASAP7_75t_R]
    set events [lmap event [egwatt::logic::events $cell] {
        if {[dict get $event label] eq "clk_fall_clk1_d0_qn1"} { dict set event kind arc }
        set event
    }]
    egwatt::logic::returns $cell $events
} -returnCodes error -result {DFFHQNx1_ASAP7_75t_R: clk_fall_clk1_d0_qn1 after d_fall_clk1_d1_qn1 switches an output; only held clock edges after a returning data edge are booked}

test events-returns-10 {a data edge back after a returning data edge that switches an output fails} -body {
    set cell [egwatt::cell DFFHQNx1_ASAP7_75t_R]
    set events [lmap event [egwatt::logic::events $cell] {
        if {[dict get $event label] eq "d_rise_clk1_d0_qn1"} { dict set event kind arc }
        set event
    }]
    egwatt::logic::returns $cell $events
} -returnCodes error -result {DFFHQNx1_ASAP7_75t_R: d_rise_clk1_d0_qn1 after d_fall_clk1_d1_qn1 switches an output; only held data edges back are booked}

test events-returns-11 {a returning edge without a data edge back, or without a clock edge after it, fails} -body {
    set cell [egwatt::cell DFFHQNx1_ASAP7_75t_R]
    lmap drop {d_rise_clk1_d0_qn1 clk_fall_clk1_d0_qn1} {
        set events [lmap event [egwatt::logic::events $cell] {
            if {[dict get $event label] eq $drop} { continue }
            set event
        }]
        catch {egwatt::logic::returns $cell $events} message
        set message
    }
} -result {{DFFHQNx1_ASAP7_75t_R: 0 data edges back after d_fall_clk1_d1_qn1, where the halves of the booking need one} {DFFHQNx1_ASAP7_75t_R: 0 clock edges after d_fall_clk1_d1_qn1, where the halves of the booking need one}}

test events-returns-13 {a returning edge with two data edges back fails} -body {
    set cell [egwatt::cell DFFHQNx1_ASAP7_75t_R]
    set events [egwatt::logic::events $cell]
    foreach event $events {
        if {[dict get $event label] eq "d_rise_clk1_d0_qn1"} { lappend events [dict replace $event label d_rise_twice] }
    }
    catch {egwatt::logic::returns $cell $events} message
    set message
} -result {DFFHQNx1_ASAP7_75t_R: 2 data edges back after d_fall_clk1_d1_qn1, where the halves of the booking need one}

# With a writer of (CLK * D * QN) that holds D high from the clock rise
# on, the D rise into that state returns too.
test events-returns-12 {a data edge back that returns itself fails} -setup {
    rename egwatt::leakage::states egwatt::leakage::saved_states
    proc egwatt::leakage::states {cell} {
        lmap state [saved_states $cell] {
            if {[dict get $state values] eq {CLK 1 D 1 QN 1}} { dict set state phases D {1 1 1 1} }
            set state
        }
    }
} -body {
    set cell [egwatt::cell DFFHQNx1_ASAP7_75t_R]
    egwatt::logic::returns $cell [egwatt::logic::events $cell]
} -cleanup {
    rename egwatt::leakage::states {}
    rename egwatt::leakage::saved_states egwatt::leakage::states
} -returnCodes error -match glob -result {DFFHQNx1_ASAP7_75t_R: * after * returns too; the booking of a data edge back that returns is not derived}

test events-returns-4 {flop: each returning D edge books half the excess of the clock fall after it at the clock slew, and half that of the D edge back at its own slew, each over its twin read at its longest window} -body {
    set cell [egwatt::cell DFFHQNx1_ASAP7_75t_R]
    set booking [egwatt::logic::bookings $cell [egwatt::logic::events $cell] {}]
    list [dict get $booking groups [list D {(CLK * QN)} fall] terms] \
         [dict get $booking groups [list D {(CLK * QN)} fall] armed] \
         [dict get $booking groups [list D {(CLK * QN)} rise] terms] \
         [dict get $booking groups [list D {(CLK * !QN)} rise] terms] \
         [lmap event [dict get $booking after] {dict get $event label}]
} -result {{{d_fall_clk1_d1_qn1 1} {clk_fall_clk1_d0_qn1_after_d_fall 0.5 clock} {clk_fall_clk1_d0_qn1_longest -0.5 clock} {d_rise_clk1_d0_qn1_after_d_fall 0.5} {d_rise_clk1_d0_qn1_longest -0.5}} {clk_fall_clk1_d0_qn1_after_d_fall d_rise_clk1_d0_qn1_after_d_fall} {{d_rise_clk1_d0_qn1 1}} {{d_rise_clk1_d0_qn0 1} {clk_fall_clk1_d1_qn0_after_d_rise 0.5 clock} {clk_fall_clk1_d1_qn0_longest -0.5 clock} {d_fall_clk1_d1_qn0_after_d_rise 0.5} {d_fall_clk1_d1_qn0_longest -0.5}} {clk_fall_clk1_d1_qn0_after_d_rise clk_fall_clk1_d1_qn0_longest d_fall_clk1_d1_qn0_after_d_rise d_fall_clk1_d1_qn0_longest clk_fall_clk1_d0_qn1_after_d_fall clk_fall_clk1_d0_qn1_longest d_rise_clk1_d0_qn1_after_d_fall d_rise_clk1_d0_qn1_longest}}

test events-settled-1 {settled input: stored value against the data input, both ways} -body {
    set cell [egwatt::cell ICGx1_ASAP7_75t_R]
    lmap label {clk_fall_ena1_se0_clk1_gclk0 clk_fall_ena1_se0_clk1_gclk1 clk_fall_ena0_se0_clk1_gclk1 clk_fall_ena0_se0_clk1_gclk0} {
        egwatt::logic::settled_input $cell [event_of ICGx1_ASAP7_75t_R $label]
    }
} -result {0 1 0 1}

test events-print-1 {printed table: a header, a title row and one row an edge} -body {
    set lines [egwatt::logic::event_lines [egwatt::cell DFFHQNx1_ASAP7_75t_R]]
    list [llength $lines] [lindex $lines 0] [regexp {^CLK1_D1_QN1\s+CLK\s+fall\s+CLK0_D1_QN1\s+held\s+CLK fall\s+\(D \* QN\)$} [lindex $lines end-3]] \
        [regexp {^CLK1_D0_QN1\s+CLK\s+fall\s+CLK0_D0_QN1\s+held\s+CLK fall\s+\(!D \* QN\)\s+half its excess after D fall on D fall \(CLK \* QN\)$} [lindex $lines end-7]] \
        [regexp {^CLK1_D0_QN1\s+D\s+rise\s+CLK1_D1_QN1\s+held\s+D rise\s+\(CLK \* QN\)\s+half its excess after D fall on D fall \(CLK \* QN\)$} [lindex $lines end-6]]
} -result {18 {DFFHQNx1_ASAP7_75t_R: 8 states, 16 edges, 2 arc events, 14 held events} 1 1 1}

test events-print-2 {clock gate table: where each flip is charged, and the events not exact} -body {
    set lines [egwatt::logic::event_lines [egwatt::cell ICGx1_ASAP7_75t_R]]
    list [llength $lines] \
        [llength [lsearch -all $lines "*charged at every enabled fall of its when"]] \
        [llength [lsearch -all $lines "*not exact"]] \
        [regexp {^ENA0_SE0_CLK1_GCLK1\s+CLK\s+fall\s+ENA0_SE0_CLK0_GCLK0\s+arc\s+GCLK fall, related CLK\s+-\s+excess on SE fall \(!ENA \* CLK\), excess on ENA fall \(!SE \* CLK\)$} \
             [lindex [lsearch -all -inline $lines "ENA0_SE0_CLK1_GCLK1  CLK*"] 0]]
} -result {38 3 8 1}

test events-capacitance-1 {capacitance cases: clock with D equal to the stored value, data in every state} -body {
    lmap event [egwatt::bench::capacitance_cases [egwatt::logic::events [egwatt::cell DFFHQNx1_ASAP7_75t_R]]] {
        dict get $event label
    }
} -result {clk_rise_clk0_d0_qn1 d_rise_clk0_d0_qn1 d_rise_clk0_d0_qn0 clk_rise_clk0_d1_qn0 d_rise_clk1_d0_qn1 d_rise_clk1_d0_qn0}

# ----------------------------------------------------------------------
# Held-event decks, rendered without simulating
# ----------------------------------------------------------------------

set corner [dict create name tt_test model_file /model.pm temp 25 vdd 0.7]

proc deck_of {cell label} {
    set event [event_of $cell $label]
    egwatt::bench::event_deck $::corner [egwatt::cell $cell] /cell.sp $event "" /state.nodeset
}

proc source_lines {deck} {
    lmap line [split $deck \n] {
        if {![regexp {^[vc][A-Z]+ } $line]} { continue }
        set line
    }
}

test events-deck-1 {clock gate, CLK rise with the gate closed: ENA and SE low, CLK ramps, GCLK loaded} -body {
    source_lines [deck_of ICGx1_ASAP7_75t_R clk_rise_ena0_se0_clk0_gclk0]
} -result {{vENA ENA 0 0} {vSE SE 0 0} {vCLK CLK 0 pwl(0 0 {tedge} 0 {tedge+slew/0.8} {vdd})} {cGCLK GCLK 0 {cload}}}

test events-deck-2 {scan flop, SE fall with CLK high: the others at their state levels} -body {
    source_lines [deck_of SDFHx1_ASAP7_75t_R se_fall_clk1_se1_d1_si0_qn0]
} -result {{vCLK CLK 0 0.7} {vSE SE 0 pwl(0 {vdd} {tedge} {vdd} {tedge+slew/0.8} 0)} {vD D 0 0.7} {vSI SI 0 0} {cQN QN 0 {cload}}}

# Control lines that the event driver sends for one point at 20 ps and
# 0.72 fF, with the process replaced by a recorder that prints nothing,
# so the driver stops after its first pause.
proc driven_lines {cell label {read ""}} {
    set event [event_of $cell $label]
    if {$read ne ""} { dict set event read $read }
    set point [dict replace [egwatt::bench::event_point p1 $event 20.0 0.72] least_step 1.0]
    set ::sent {}
    rename egwatt::session::send real_send
    proc egwatt::session::send {lines where} { lappend ::sent {*}$lines; return {} }
    try {
        egwatt::bench::drive_event 0.7 [dict get [egwatt::cell $cell] outputs] 1.0 rule {0.0 0.0} $point here
    } finally {
        rename egwatt::session::send {}
        rename real_send egwatt::session::send
    }
    return [join $::sent \n]
}

test events-deck-3 {held point measures energy and the output, no delay} -body {
    set deck [deck_of SDFHx1_ASAP7_75t_R se_fall_clk1_se1_d1_si0_qn0]
    set lines [driven_lines SDFHx1_ASAP7_75t_R se_fall_clk1_se1_d1_si0_qn0]
    list [regexp -line {^meas tran tin when v\(se\)=0.35 fall=1 td=49p$} $lines] \
        [regexp {tout} $lines] [regexp -line {^meas tran high_qn max v\(qn\)} $lines] \
        [regexp -line {^\.include "/state.nodeset"$} $deck]
} -result {1 0 1 1}

test events-deck-4 {arc point measures delay on the switching output} -body {
    set lines [driven_lines DFFHQNx1_ASAP7_75t_R clk_rise_clk0_d0_qn0]
    regexp -line {^meas tran tout when v\(qn\)=0.35 rise=1 td=49p$} $lines
} -result 1

# Base window at 20 ps and 0.72 fF: 10 + 25 + 100 + 17.28 = 152.28 ps,
# so the first pause after one extension lies at 40 + 228.42 ps, rounded
# up to 269 ps, and the transient's own stop at twice the longest
# window's end, 2 x ceil(40 + 152.28 x 1.5^5) = 2 x 1197 ps.
test events-deck-5 {first pause at the whole step past one extension, stop never reached} -body {
    set lines [driven_lines DFFHQNx1_ASAP7_75t_R clk_rise_clk0_d0_qn0]
    list [regexp -line -inline {^stop when .*$} $lines] [regexp -line -inline {^tran .*$} $lines]
} -result {{{stop when v(tick) > 2.69e-10}} {{tran 1p 2394p 0 1p}}}

# A flip read longest pauses once, at the end of the longest window,
# ceil(40 + 152.28 x 1.5^5) = 1197 ps, and measures all six windows.
test events-deck-6 {a point read longest runs to its longest window and measures every window} -body {
    set lines [driven_lines ICGx1_ASAP7_75t_R clk_fall_ena1_se0_clk1_gclk0 longest]
    list [regexp -line -all -inline {^stop when .*$} $lines] [llength [regexp -line -all -inline {^meas tran q[0-9] } $lines]] \
        [regexp -line -inline {^resume$} $lines]
} -result {{{stop when v(tick) > 1.197e-09}} 6 {}}

# ----------------------------------------------------------------------
# Event results
# ----------------------------------------------------------------------

# A made-up held record at 0.7 V: the output stays at 0.7 V, the VDD
# charge is -1 fC at every window, so the energy is 0.7 fJ less leakage.
proc held_record {after high} {
    set values [dict create before_qn 0.7 after_qn $after low_qn 0.68 high_qn $high tin 60e-12 imin -2e-5 imax 1e-7]
    for {set k 0} {$k <= 5} {incr k} { dict set values q$k -1e-15 }
    return [dict create bench made_up key none order {p} \
                points [dict create p [dict create values $values failed {} errors {}]]]
}

test events-result-1 {held result: energy less leakage, no delay, excursion kept} -body {
    set point [egwatt::bench::event_point p [event_of DFFHQNx1_ASAP7_75t_R d_rise_clk1_d0_qn1] 20.0 0.72]
    set result [egwatt::bench::event_result [held_record 0.7 0.71] $point 0.7 1000.0 1000.0]
    list [format %.6f [dict get $result energy]] [dict exists $result delay] [format %.3f [dict get $result excursion]]
} -result {0.699848 0 0.020}

test events-result-2 {a held output that moved fails} -body {
    set point [egwatt::bench::event_point p [event_of DFFHQNx1_ASAP7_75t_R d_rise_clk1_d0_qn1] 20.0 0.72]
    egwatt::bench::event_result [held_record 0.2 0.7] $point 0.7 1000.0 1000.0
} -returnCodes error -result {made_up point p: QN went from 0.7 V to 0.2 V, expected 0.7 V to 0.7 V}

# A made-up record with a slow tail: 0.47 fJ at the base window and
# 0.0015 fJ more at each extension, a peak of 50 uA. At 20 ps and
# 0.72 fF the first extension is 76 ps long, so the mean tail current
# is 28 nA, under 0.1 % of the peak.
proc tail_record {before after {imin -5e-5} {imax 1e-7} {gain 0.0015}} {
    set values [dict create before_qn $before after_qn $after low_qn 0.0 high_qn 0.7 \
                    tin 62.5e-12 tout 80e-12 tlow 70e-12 thigh 95e-12 imin $imin imax $imax]
    for {set k 0} {$k <= 5} {incr k} { dict set values q$k [expr {-(0.47 + $gain * $k) / 0.7 * 1e-15}] }
    return [dict create bench made_up key none order {p} \
                points [dict create p [dict create values $values failed {} errors {}]]]
}

test events-result-3 {a held point with a settled tail closes at its base window} -body {
    set point [egwatt::bench::event_point p [event_of DFFHQNx1_ASAP7_75t_R d_fall_clk0_d1_qn1] 20.0 0.72]
    set result [egwatt::bench::event_result [tail_record 0.7 0.7] $point 0.7 0.0 0.0]
    list [dict get $result closing] [dict get $result closed_by] [format %.4f [dict get $result energy]]
} -result {0 settled 0.4700}

test events-result-4 {an arc point with the same tail must converge, so it fails} -body {
    set point [egwatt::bench::event_point p [event_of DFFHQNx1_ASAP7_75t_R clk_rise_clk0_d1_qn1] 20.0 0.72]
    egwatt::bench::event_result [tail_record 0.7 0.0] $point 0.7 0.0 0.0
} -returnCodes error -match glob -result {made_up point p: energy window did not close*}

test events-result-5 {a tail judged against the larger returned peak settles} -body {
    set point [egwatt::bench::event_point p [event_of DFFHQNx1_ASAP7_75t_R d_fall_clk0_d1_qn1] 20.0 0.72]
    set result [egwatt::bench::event_result [tail_record 0.7 0.7 -1e-7 5e-5] $point 0.7 0.0 0.0]
    list [dict get $result closing] [dict get $result closed_by]
} -result {0 settled}

test events-result-6 {the same tail with both peaks small closes on the tail at the last extension} -body {
    set point [egwatt::bench::event_point p [event_of DFFHQNx1_ASAP7_75t_R d_fall_clk0_d1_qn1] 20.0 0.72]
    set result [egwatt::bench::event_result [tail_record 0.7 0.7 -1e-7 1e-7] $point 0.7 0.0 0.0]
    list [dict get $result closing] [dict get $result closed_by]
} -result {4 tail}

test events-result-7 {a tail of 0.006 fJ an extension with small peaks does not close} -body {
    set point [egwatt::bench::event_point p [event_of DFFHQNx1_ASAP7_75t_R d_fall_clk0_d1_qn1] 20.0 0.72]
    egwatt::bench::event_result [tail_record 0.7 0.7 -1e-7 1e-7 0.006] $point 0.7 0.0 0.0
} -returnCodes error -match glob -result {made_up point p: energy window did not close*}

test events-result-8 {a flip read longest takes the last window, not the settled base} -body {
    set event [dict replace [event_of ICGx1_ASAP7_75t_R clk_fall_ena1_se0_clk1_gclk0] read longest]
    set point [egwatt::bench::event_point p $event 20.0 0.72]
    set values [dict create before_gclk 0.0 after_gclk 0.0 low_gclk 0.0 high_gclk 0.01 \
                    tin 62.5e-12 imin -5e-5 imax 1e-7]
    for {set k 0} {$k <= 5} {incr k} { dict set values q$k [expr {-(1.28 + 0.0015 * $k) / 0.7 * 1e-15}] }
    set record [dict create bench made_up key none order {p} \
                    points [dict create p [dict create values $values failed {} errors {}]]]
    set result [egwatt::bench::event_result $record $point 0.7 0.0 0.0]
    list [dict get $point read] [dict get $result closing] [dict get $result closed_by] [format %.4f [dict get $result energy]]
} -result {longest 5 longest 1.2875}

test events-result-9 {a point read longest is another run than the same point read by the rule} -body {
    set event [event_of ICGx1_ASAP7_75t_R clk_fall_ena1_se0_clk1_gclk0]
    set corner [dict create name tt_test]
    set cell [dict create name ICGx1_ASAP7_75t_R]
    set rule [egwatt::bench::point_identity $corner $cell [egwatt::bench::event_point p $event 7.5 0.72] 0.5]
    set longest [egwatt::bench::point_identity $corner $cell \
                     [egwatt::bench::event_point p [dict replace $event read longest] 7.5 0.72] 0.5]
    list [lindex $rule end] [lindex $longest end] [expr {$rule eq $longest}]
} -result {rule longest 0}

test events-result-10 {an event read any other way fails} -body {
    egwatt::bench::event_point p [dict replace [event_of ICGx1_ASAP7_75t_R clk_fall_ena1_se0_clk1_gclk0] read closing] 20.0 0.72
} -returnCodes error -result {event clk_fall_ena1_se0_clk1_gclk0 is read 'closing'}

# ----------------------------------------------------------------------
# Index points
# ----------------------------------------------------------------------

# A synthetic held table: energy is 1 fJ up to 162.5 ps and grows by
# 0.01 fJ a ps beyond, so that a table on {5, 320} misses at 162.5 ps
# and a table with 162.5 added is exact. The measure command counts
# the points it is asked for.
proc kinked {slew} { expr {$slew <= 162.5 ? 1.0 : 1.0 + 0.01 * ($slew - 162.5)} }
proc synthetic_measure {shape name points} {
    incr ::measured [llength $points]
    set results [dict create]
    foreach point $points {
        dict set results [dict get $point label] [dict create energy [$shape [dict get $point slew]]]
    }
    return $results
}

proc refine {shape slews} {
    set event [event_of DFFHQNx1_ASAP7_75t_R clk_fall_clk1_d1_qn0]
    set loads {0.72}
    set ::measured 0
    set results [synthetic_measure $shape grid [egwatt::event_grid [list $event] $slews $loads]]
    set added [egwatt::refine_grid held [list $event] {energy} [list synthetic_measure $shape] slews loads results]
    list [lmap entry $added {dict get $entry value}] $slews $::measured \
        [dict exists $results [egwatt::bench::point_label $event 162.5 0.72]]
}

test events-refine-1 {a missed middle joins the index and is run} -body {
    refine kinked {5.0 320.0}
} -result {162.5 {5.0 162.5 320.0} 6 1}

test events-refine-2 {a table that meets the rule gains no point} -body {
    proc straight {slew} { expr {1.0 + 0.001 * $slew} }
    refine straight {5.0 320.0}
} -result {{} {5.0 320.0} 3 0}

test events-refine-3 {a miss in the last round is an error} -body {
    proc curved {slew} { expr {1.0 + 1e-5 * $slew * $slew} }
    refine curved {5.0 320.0}
} -returnCodes error -match glob -result {held: interpolation still misses after 2 rounds of index points*}

test events-refine-4 {the probe just past half the energy bound adds a point, just inside does not} -body {
    # middle 162.5 ps: the table reads 1.0 fJ, the probe 1.026 (2.6 %) or 1.024 (2.4 %)
    proc past {slew} { expr {$slew == 162.5 ? 1.026 : 1.0} }
    proc inside {slew} { expr {$slew == 162.5 ? 1.024 : 1.0} }
    list [lindex [refine past {5.0 320.0}] 0] [lindex [refine inside {5.0 320.0}] 0]
} -result {162.5 {}}

# A real table: the CLK fall of DFFHQNx1 at tt_0p70v_25c with D unequal
# to the stored value (the master flips), on the index {5, 320} ps.
# Its energy bends with the slew, so the middle at 162.5 ps misses and
# is added and run; the rounds are raised for this coarse index so that
# the table can close.
test events-refine-real-1 {ngspice: a real held table gains an index point and runs it} -setup {
    namespace eval egwatt [list source [file join $::project config corners.tcl]]
    set saved $egwatt::refine_rounds
    set egwatt::refine_rounds 4
} -body {
    set cell [egwatt::cell DFFHQNx1_ASAP7_75t_R]
    set corner [egwatt::corner tt_0p70v_25c]
    set netlist [egwatt::prepare_netlist DFFHQNx1_ASAP7_75t_R]
    set leakage [egwatt::leakage::operating_points $corner $cell $netlist]
    set event [event_of DFFHQNx1_ASAP7_75t_R clk_fall_clk1_d1_qn1]
    set measure [list apply {{corner cell netlist leakage name points} {
        egwatt::bench::measure_points $corner $cell $netlist test.$name $points 1.0 $leakage
    }} $corner $cell $netlist $leakage]
    set slews {5.0 320.0}
    set loads {0.72}
    set results [{*}$measure grid [egwatt::event_grid [list $event] $slews $loads]]
    set added [egwatt::refine_grid held [list $event] {energy} $measure slews loads results]
    set first [lindex $added 0]
    list [dict get $first value] [dict get $first round] [expr {[llength $slews] > 2}] \
        [dict exists $results [egwatt::bench::point_label $event 162.5 0.72]]
} -cleanup {
    set egwatt::refine_rounds $saved
} -result {162.5 1 1 1}

# ----------------------------------------------------------------------
# Written held groups
# ----------------------------------------------------------------------

set held_model {
    D {
        {(!CLK * QN)} {rise {kind held slews {5 20 320} energy {0.1 0.2 0.4}} fall {kind held slews {5 20 320} energy {0.3 0.5 0.9}}}
    }
    CLK {
        {(D * QN)} {rise {kind arc arc {QN fall}} fall {kind held slews {5 20 320} energy {1.1 1.2 1.6}}}
    }
}

test events-liberty-1 {an arc edge is a scalar 0, a held edge a passive table} -body {
    set text [egwatt::liberty::held_text [dict get $held_model CLK]]
    list [regexp {when : "\(D \* QN\)";} $text] [regexp {rise_power \(scalar\) \{\s+values \("0"\);} $text] \
        [regexp {fall_power \(passive_power_template_7x1\) \{\s+index_1 \("5, 20, 320"\);\s+values \( \\\s+"1.1, 1.2, 1.6" \\\s+\);} $text]
} -result {1 1 1}

test events-liberty-2 {an edge that no state allows is a scalar 0} -body {
    set text [egwatt::liberty::held_text {{(D * QN)} {fall {kind held slews {5 10} energy {1 2}}}}]
    list [regexp {rise_power \(scalar\) \{\s+values \("0"\);} $text] [regexp {fall_power \(passive} $text]
} -result {1 1}

test events-liberty-3 {a group of arc edges only is left out} -body {
    egwatt::liberty::held_text {{(CLK * !Q)} {rise {kind arc arc {Q rise}}}}
} -result {}

test events-liberty-4 {an unknown edge fails} -body {
    egwatt::liberty::held_text {{(D * QN)} {up {kind held slews {5} energy {1}}}}
} -returnCodes error -result {internal power group (D * QN) has an edge 'up'}

proc held_cell {} {
    set text "cell (x) \{\n  pin (D) \{\n[egwatt::liberty::held_text [dict get $::held_model D]]  \}\n  pin (CLK) \{\n[egwatt::liberty::held_text [dict get $::held_model CLK]]  \}\n\}\n"
    return [lindex [egwatt::lib::parse $text held] 0]
}

test events-written-1 {written groups read back, and a 1-D lookup off the grid in the first and last interval} -body {
    set rise [egwatt::check::held_table [held_cell] D {(!CLK * QN)} rise_power]
    set fall [egwatt::check::held_table [held_cell] D {(!CLK * QN)} fall_power]
    lmap value [list [egwatt::check::lookup_slew $rise 12.5] [egwatt::check::lookup_slew $rise 170.0] \
                    [egwatt::check::lookup_slew $fall 12.5] [egwatt::check::lookup_slew $fall 170.0]] {format %.4f $value}
} -result {0.1500 0.3000 0.4000 0.7000}

test events-written-4 {a scalar of more than one value and a table of two rows fail} -body {
    list [catch {egwatt::check::lookup_slew {values {{1 2}}} 10.0} one] $one \
        [catch {egwatt::check::lookup_slew {index_1 {5 10} values {{1 2} {3 4}}} 10.0} two] $two
} -result {1 {scalar power table has values {{1 2}}} 1 {passive power table has 2 rows}}

test events-written-2 {a when that is not written fails} -body {
    egwatt::check::held_table [held_cell] D {(CLK * QN)} rise_power
} -returnCodes error -result {written pin D has 0 internal_power groups with when (CLK * QN), expected one}

test events-written-3 {a scalar reads as one value} -body {
    dict get [egwatt::check::held_table [held_cell] CLK {(D * QN)} rise_power] values
} -result 0.0


# ----------------------------------------------------------------------
# Side states
# ----------------------------------------------------------------------

# Synthetic delays: each event's delay is its entry in the dict, the
# same at every grid corner.
proc side_measure {delays name points} {
    set results [dict create]
    foreach point $points {
        dict set results [dict get $point label] [dict create delay [dict get $delays [dict get $point event label]]]
    }
    return $results
}

proc icg_arcs {} {
    set cell [egwatt::cell ICGx1_ASAP7_75t_R]
    return [egwatt::arc_events $cell [egwatt::logic::events $cell]]
}

test events-sides-1 {the slowest side state times the arc, the slowest settled one books its energy} -body {
    set delays {clk_rise_ena0_se1_clk0_gclk0 17.2 clk_rise_ena1_se0_clk0_gclk0 17.3 clk_rise_ena1_se1_clk0_gclk0 17.1
                clk_fall_ena0_se0_clk1_gclk1 18.0 clk_fall_ena0_se1_clk1_gclk1 17.0 clk_fall_ena1_se0_clk1_gclk1 17.5
                clk_fall_ena1_se1_clk1_gclk1 17.4}
    lassign [egwatt::side_states [egwatt::cell ICGx1_ASAP7_75t_R] [icg_arcs] {5 320} {0.72 46.08} \
                 [list side_measure $delays]] sides
    lmap edge {rise fall} { list [dict get $sides $edge timing] [dict get $sides $edge energy] }
} -result {{clk_rise_ena1_se0_clk0_gclk0 clk_rise_ena1_se0_clk0_gclk0} {clk_fall_ena0_se0_clk1_gclk1 clk_fall_ena1_se0_clk1_gclk1}}

test events-sides-2 {unequal delays in the other order pick the other states} -body {
    set delays {clk_rise_ena0_se1_clk0_gclk0 17.3 clk_rise_ena1_se0_clk0_gclk0 17.2 clk_rise_ena1_se1_clk0_gclk0 17.1
                clk_fall_ena0_se0_clk1_gclk1 17.0 clk_fall_ena0_se1_clk1_gclk1 17.5 clk_fall_ena1_se0_clk1_gclk1 17.4
                clk_fall_ena1_se1_clk1_gclk1 17.45}
    lassign [egwatt::side_states [egwatt::cell ICGx1_ASAP7_75t_R] [icg_arcs] {5 320} {0.72 46.08} \
                 [list side_measure $delays]] sides
    lmap edge {rise fall} { list [dict get $sides $edge timing] [dict get $sides $edge energy] }
} -result {{clk_rise_ena0_se1_clk0_gclk0 clk_rise_ena0_se1_clk0_gclk0} {clk_fall_ena0_se1_clk1_gclk1 clk_fall_ena0_se1_clk1_gclk1}}

test events-sides-3 {a flop's single arc per edge runs no selection} -body {
    set cell [egwatt::cell DFFHQNx1_ASAP7_75t_R]
    set ::measured 0
    lassign [egwatt::side_states $cell [egwatt::arc_events $cell [egwatt::logic::events $cell]] {5 320} {0.72 46.08} \
                 {apply {{name points} { error "no run expected" }}}] sides results
    list [dict get $sides rise timing] [dict get $sides fall energy] [dict size $results]
} -result {clk_rise_clk0_d0_qn0 clk_rise_clk0_d1_qn1 0}

test events-sides-4 {a missing delay in a side state's result fails} -body {
    egwatt::side_states [egwatt::cell ICGx1_ASAP7_75t_R] [icg_arcs] {5 320} {0.72 46.08} \
        {apply {{name points} { set r {}; foreach p $points { dict set r [dict get $p label] {energy 1.0} }; set r }}}
} -returnCodes error -match glob -result {*delay*}

# ----------------------------------------------------------------------
# Booked sums
# ----------------------------------------------------------------------

proc term_energy {table label slew} { dict get $table $label $slew }

test events-booked-1 {a booked group is the signed sum of its terms at each slew} -body {
    set table {a {5 0.04 20 0.05} b {5 1.28 20 1.30} c {5 0.63 20 0.62}}
    lmap value [egwatt::booked_energies here {{a 1} {b 1} {c -1}} [list term_energy $table] {5 20}] {format %.6f $value}
} -result {0.690000 0.730000}

test events-booked-2 {an armed flip that makes a sum just negative fails} -body {
    set table {a {20 0.35} b {20 1.47} c {20 0.63} d {20 1.1901}}
    egwatt::booked_energies "ENA fall" {{a 1} {b 1} {c -1} {d -1}} [list term_energy $table] {20}
} -returnCodes error -result {ENA fall books an excess to a negative energy (-0.0001 fJ at 20 ps)}

test events-booked-3 {a group whose own event is negative stays negative, with an excess of either sign} -body {
    set table {a {20 -0.0830} b {20 0.7342} c {20 0.7343} d {20 0.7344}}
    list [format %.4f [lindex [egwatt::booked_energies "D rise" {{a 1} {b 1} {c -1}} [list term_energy $table] {20}] 0]] \
         [format %.4f [lindex [egwatt::booked_energies "D rise" {{a 1} {d 1} {c -1}} [list term_energy $table] {20}] 0]]
} -result {-0.0831 -0.0829}

test events-booked-7 {a group whose own event is exactly 0 fails where an excess makes it just negative} -body {
    set table {a {20 0.0} b {20 0.7342} c {20 0.7343}}
    egwatt::booked_energies "D fall" {{a 1} {b 1} {c -1}} [list term_energy $table] {20}
} -returnCodes error -result {D fall books an excess to a negative energy (-0.0001 fJ at 20 ps)}

test events-booked-4 {a term with its own slew is read there at every slew of the table} -body {
    set table {a {5 0.04 20 0.05} b {5 1.28 20 1.30 160 1.40} c {5 0.63 20 0.62 160 0.70}}
    lmap value [egwatt::booked_energies here {{a 1} {b 1 160} {c -1 160}} [list term_energy $table] {5 20}] {format %.6f $value}
} -result {0.740000 0.750000}

# A returning D fall at 5 and 20 ps: its own event 0.10 and 0.12, half
# the clock excess at 160 ps (0.5 * (1.46 - 1.38) = 0.04) and half the
# D rise's excess at the table's slew (0.5 * (0.30 - 0.36) = -0.03 at
# 5 ps, 0.5 * (0.31 - 0.35) = -0.02 at 20 ps): 0.11 and 0.14 fJ.
test events-booked-8 {a returning edge's group by hand: half-weighted terms at the clock slew and at the table's slew} -body {
    set table {own {5 0.10 20 0.12} after {160 1.46} twin {160 1.38} back {5 0.30 20 0.31} back_twin {5 0.36 20 0.35}}
    lmap value [egwatt::booked_energies here {{own 1} {after 0.5 160} {twin -0.5 160} {back 0.5} {back_twin -0.5}} \
                    [list term_energy $table] {5 20}] {format %.6f $value}
} -result {0.110000 0.140000}

test events-booked-5 {a term read at a slew that is no number fails} -body {
    set table {a {20 0.05} b {20 1.30}}
    egwatt::booked_energies here {{a 1} {b 1 clock}} [list term_energy $table] {20}
} -returnCodes error -result {here: term b is read at slew 'clock'}

test events-booked-6 {an output table that takes a flip back may be negative} -body {
    set table {a {20 1.00} b {20 1.28}}
    list [format %.4f [lindex [egwatt::booked_energies out {{a 1} {b -1}} [list term_energy $table] {20} allowed] 0]] \
        [catch {egwatt::booked_energies out {{a 1} {b -1}} [list term_energy $table] {20}}]
} -result {-0.2800 1}

# sums 0.88 0.89 0.90 0.97 at 5 20 80 320 ps: 80 ps lies nearest the
# middle 0.925 (worst 0.07 against 0.08 at 20 ps)
test events-clock-slew-1 {the clock slew of an excess bounds its worst difference} -body {
    set table {a {5 1.00 20 1.00 80 1.00 320 1.00} b {5 0.12 20 0.11 80 0.10 320 0.03}}
    egwatt::clock_slew {{a 1} {b -1}} [list term_energy $table] {5 20 80 320}
} -result 80

test events-clock-slew-2 {the same sums in the other order pick the other end's neighbour} -body {
    set table {a {5 1.00 20 1.00 80 1.00 320 1.00} b {5 0.03 20 0.10 80 0.11 320 0.12}}
    egwatt::clock_slew {{a 1} {b -1}} [list term_energy $table] {5 20 80 320}
} -result 20

test events-clock-slew-3 {a middle sum wins, a tie goes to the first slew, and no slews fail} -body {
    set table {a {5 0.90 20 0.95 80 1.00}}
    list [egwatt::clock_slew {{a 1}} [list term_energy $table] {5 20 80}] \
        [egwatt::clock_slew {{a 1}} [list term_energy {a {5 0.9 20 1.0}}] {5 20}] \
        [catch {egwatt::clock_slew {{a 1}} [list term_energy $table] {}} message] $message
} -result {20 5 1 {clock slew of no slews}}

test events-booked-3 {a sum of exactly 0 and a single negative measured event are written} -body {
    set table {a {20 0.35} b {20 1.47} c {20 0.63} d {20 1.19} e {20 -0.29}}
    list [format %.6f [lindex [egwatt::booked_energies x {{a 1} {b 1} {c -1} {d -1}} [list term_energy $table] {20}] 0]] \
        [egwatt::booked_energies y {{e 1}} [list term_energy $table] {20}]
} -result {0.000000 -0.29}

cleanupTests
