# ----------------------------------------------------------------------
# kit.test      comparison with the kit's shipped tables
# ----------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

# the package, also when this file runs in its own interpreter
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require egwatt

# ----------------------------------------------------------------------
# Case libraries
# ----------------------------------------------------------------------

proc case_file {name} {
    return [file join [testsDirectory] cases $name]
}

proc shipped {} {
    return [egwatt::check::kit_tables [dict create header_file [case_file kit_shipped.lib]] KITx1]
}

proc written {} {
    return [egwatt::check::read_cell [case_file kit_written.lib] KITx1]
}

proc case_cell {} {
    return [dict create name KITx1 pins {VSS VDD CLK D QN} kind ff state {IQ IQN} \
                attributes {clocked_on CLK next_state D} function {QN IQN} inputs {CLK D} outputs QN]
}

proc icg_shipped {} {
    return [egwatt::check::kit_tables [dict create header_file [case_file kit_icg_shipped.lib]] KITICG]
}

proc icg_written {} {
    return [egwatt::check::read_cell [case_file kit_icg_written.lib] KITICG]
}

proc icg_cell {} {
    return [dict create name KITICG pins {VSS VDD ENA SE CLK GCLK} kind clock_gate state {IQ IQN} \
                attributes {enable !CLK data_in "ENA + SE"} function {GCLK "CLK * IQ"} \
                inputs {ENA SE CLK} outputs GCLK]
}

proc event_of {cell label} {
    foreach event [egwatt::logic::events $cell] {
        if {[dict get $event label] eq $label} { return $event }
    }
    error "no event $label"
}

proc medians {kit_file written {cell ""}} {
    if {$cell eq ""} { set cell [case_cell] }
    set corner [dict create header_file $kit_file]
    set result {}
    foreach verdict [egwatt::check::kit_medians $corner $cell {} $written] {
        lappend result [list [dict get $verdict name] [llength [dict get $verdict rows]] \
                            [format %.2f [dict get $verdict median]] [dict get $verdict pass]]
    }
    return $result
}

# rows of one verdict (arc or held) from the kit comparison
proc rows_of {kit file cell written verdict} {
    return [dict get [egwatt::check::event_rows $kit $file $cell $written] rows $verdict]
}

# Cell with the groups of one type under a pin (or the cell itself for
# pin "") replaced by what a command makes of each: none, it, or more.
proc map_groups {cell pin_name type command} {
    if {$pin_name eq ""} {
        set children {}
        foreach child [dict get $cell groups] {
            if {[dict get $child type] eq $type} {
                lappend children {*}[{*}$command $child]
            } else {
                lappend children $child
            }
        }
        dict set cell groups $children
        return $cell
    }
    set groups {}
    foreach group [dict get $cell groups] {
        if {[dict get $group type] eq "pin" && [lindex [dict get $group args] 0] eq $pin_name} {
            set group [map_groups $group "" $type $command]
        }
        lappend groups $group
    }
    dict set cell groups $groups
    return $cell
}

proc matches {group when rail} {
    expr {[egwatt::lib::attr $group when ""] eq $when && [egwatt::lib::attr $group related_pg_pin ""] eq $rail}
}

proc drop {when rail group} {
    expr {[matches $group $when $rail] ? {} : [list $group]}
}

proc twice {when rail group} {
    expr {[matches $group $when $rail] ? [list $group $group] : [list $group]}
}

# rise and fall tables of a group exchanged
proc swap {when group} {
    if {[egwatt::lib::attr $group when ""] ne $when} { return [list $group] }
    set children [lmap child [dict get $group groups] {
        set type [dict get $child type]
        dict set child type [dict get {rise_power fall_power fall_power rise_power} $type]
    }]
    dict set group groups $children
    return [list $group]
}

# one edge of a group replaced by a copy of the other edge
proc copy_edge {when from to group} {
    if {[egwatt::lib::attr $group when ""] ne $when} { return [list $group] }
    set source [egwatt::lib::first $group ${from}_power]
    dict set source type ${to}_power
    set children [lmap child [dict get $group groups] {
        if {[dict get $child type] eq "${to}_power"} { set source } else { set child }
    }]
    dict set group groups $children
    return [list $group]
}

proc set_attr {when name value group} {
    if {[egwatt::lib::attr $group when ""] eq $when} {
        dict set group attrs $name $value
    }
    return [list $group]
}

# ----------------------------------------------------------------------
# Rail reconstruction, worked by hand
# ----------------------------------------------------------------------

# The case library's CLK fall of (D * !QN) is 0.173412 fJ on VDD at
# 20 ps, so the kit charges 2 x 0.173412 = 0.346824 fJ. At 10 ps it lies
# a third of the way from 0.178 (5 ps) to 0.173412 (20 ps):
# 2 x (0.178 - 0.004588 / 3) = 0.352941.
test kit-rail-1 {held CLK fall from (CLK * D * !QN) is twice the VDD group} -body {
    set event [event_of [case_cell] clk_fall_clk1_d1_qn0]
    set booking [egwatt::check::kit_booking [shipped] kit_shipped.lib [case_cell] $event 1]
    list [format %.6f [lindex [dict get $booking pin values] 1]] \
        [format %.6f [egwatt::check::charge $booking 10.0 {}]]
} -result {0.346824 0.352941}

# QN rise on VDD: 0.57 fJ at (20 ps, 4 fF) gives 1.14 fJ. At (10 ps,
# 2 fF) both axes sit a third of the way: 0.51 + 0.04 / 3 + 0.02 / 3 =
# 0.53, so 1.06 fJ, and the CLK rise of (!D * !QN) adds its scalar 0.
test kit-rail-2 {QN arc is twice the VDD group, on and off the grid} -body {
    set event [event_of [case_cell] clk_rise_clk0_d0_qn0]
    set booking [egwatt::check::kit_booking [shipped] kit_shipped.lib [case_cell] $event 0]
    lassign [dict get $booking outputs] output edge table
    list $output $edge [dict get $booking pin] [format %.6f [lindex [dict get $table values] 1 1]] \
        [format %.6f [egwatt::check::charge $booking 10.0 2.0]]
} -result {QN rise zero 1.140000 1.060000}

test kit-rail-3 {both QN states of a D edge meet the kit's CLK group} -body {
    lmap label {d_rise_clk1_d0_qn1 d_rise_clk1_d0_qn0} {
        dict get [egwatt::check::kit_booking [shipped] kit_shipped.lib [case_cell] \
                      [event_of [case_cell] $label] 1] pin values
    }
} -result {{-0.041 -0.0412 -0.042} {-0.041 -0.0412 -0.042}}

test kit-rail-4 {an edge the kit books on the arc reads as zero} -body {
    lmap label {clk_rise_clk0_d1_qn1 clk_rise_clk0_d0_qn0} {
        dict get [egwatt::check::kit_booking [shipped] kit_shipped.lib [case_cell] \
                      [event_of [case_cell] $label] 0] pin
    }
} -result {zero zero}

test kit-rail-5 {kit leakage sums the VDD and VSS groups of each when} -body {
    egwatt::check::kit_leakage [shipped] kit_shipped.lib
} -result {{(CLK * !QN)} 120.0 {(!CLK * QN)} 50.0}

# A slew that the characteriser added (10 ps) meets the kit by linear
# lookup, at the 0.352941 fJ worked above.
test kit-rail-6 {an added written slew meets the kit's table by lookup} -body {
    set text [string map {
        {values ("0.34888, 0.33988752, 0.35672")}
        {index_1 ("5, 10, 20, 80"); values ("0.34888, 0.345, 0.33988752, 0.35672")}
    } [egwatt::read_text [case_file kit_written.lib]]]
    set text [string map {{index_1 ("5, 20, 80"); index_1} index_1} $text]
    set cell [lindex [egwatt::lib::parse [egwatt::lib::cell_text $text KITx1] case.lib] 0]
    foreach row [rows_of [shipped] kit_shipped.lib [case_cell] $cell held] {
        if {[lindex $row 0] eq "CLK fall from (CLK * D * !QN) 10"} {
            return [list [lindex $row 1] [format %.6f [lindex $row 2]]]
        }
    }
    return none
} -result {0.345 0.352941}

# ----------------------------------------------------------------------
# Events compared alone and within cycles
# ----------------------------------------------------------------------

proc compared_labels {cell} {
    set compared [egwatt::check::compared_events $cell]
    list [lmap event [dict get $compared alone] {dict get $event label}] \
        [lmap cycle [dict get $compared cycles] {
            list [dict get $cycle kind] {*}[lmap event [dict get $cycle events] {dict get $event label}]
        }] \
        [lmap event [dict get $compared apart] {dict get $event label}]
}

test kit-events-1 {every flop event is compared alone} -body {
    lassign [compared_labels [case_cell]] alone cycles apart
    list [llength $alone] $cycles $apart
} -result {16 {} {}}

# 36 events: 14 alone, two enabling and two disabling arming cycles
# (7 events, the disabling flip in both), three enabled clock cycles
# (6 events), and 9 events from an armed state outside these cycles.
test kit-events-2 {clock gate events alone, in cycles and apart} -body {
    compared_labels [icg_cell]
} -result {{ena_rise_ena0_se0_clk0_gclk0 se_rise_ena0_se0_clk0_gclk0 clk_rise_ena0_se0_clk0_gclk0 clk_fall_ena0_se0_clk1_gclk0 ena_rise_ena0_se1_clk0_gclk0 se_fall_ena0_se1_clk0_gclk0 ena_rise_ena0_se1_clk1_gclk1 ena_fall_ena1_se0_clk0_gclk0 se_rise_ena1_se0_clk0_gclk0 se_rise_ena1_se0_clk1_gclk1 ena_fall_ena1_se1_clk0_gclk0 se_fall_ena1_se1_clk0_gclk0 ena_fall_ena1_se1_clk1_gclk1 se_fall_ena1_se1_clk1_gclk1} {{arming ena_rise_ena0_se0_clk1_gclk0 clk_fall_ena1_se0_clk1_gclk0} {arming se_rise_ena0_se0_clk1_gclk0 clk_fall_ena0_se1_clk1_gclk0} {clock clk_rise_ena0_se1_clk0_gclk0 clk_fall_ena0_se1_clk1_gclk1} {arming se_fall_ena0_se1_clk1_gclk1 clk_fall_ena0_se0_clk1_gclk1} {clock clk_rise_ena1_se0_clk0_gclk0 clk_fall_ena1_se0_clk1_gclk1} {arming ena_fall_ena1_se0_clk1_gclk1 clk_fall_ena0_se0_clk1_gclk1} {clock clk_rise_ena1_se1_clk0_gclk0 clk_fall_ena1_se1_clk1_gclk1}} {ena_rise_ena0_se0_clk1_gclk1 se_rise_ena0_se0_clk1_gclk1 ena_rise_ena0_se1_clk1_gclk0 se_fall_ena0_se1_clk1_gclk0 ena_fall_ena1_se0_clk1_gclk0 se_rise_ena1_se0_clk1_gclk0 ena_fall_ena1_se1_clk1_gclk0 se_fall_ena1_se1_clk1_gclk0 clk_fall_ena1_se1_clk1_gclk0}}

# ----------------------------------------------------------------------
# Clock gate cycles, worked by hand
# ----------------------------------------------------------------------

# Disabling by ENA: ENA falls with CLK high and SE low, then CLK falls
# and GCLK falls with it. The cycle is compared with the held events,
# at the first load (1 fF). At 20 ps the case kit charges 2 x 0.174
# (ENA fall, (CLK * !SE)) + nothing on CLK (no group meets GCLK high)
# + 2 x 0.74 (GCLK fall, (!ENA * !SE)) = 1.828 fJ. The case written
# library charges 0.138 (ENA fall, (!SE * CLK)) + 0.631 (CLK fall,
# (!ENA * !SE)) + 1.04 (GCLK fall) = 1.809 fJ.
test kit-cycle-1 {disabling cycle charged by both libraries, on the grid} -body {
    foreach row [rows_of [icg_shipped] kit_icg_shipped.lib [icg_cell] [icg_written] held] {
        if {[lindex $row 0] eq "ENA fall then CLK fall from (ENA * !SE * CLK * GCLK) 20 1"} {
            return [lmap value [lrange $row 1 2] {format %.6f $value}]
        }
    }
    return none
} -result {1.809000 1.828000}

# Off the grid at (10 ps, 2 fF), a third of the way along both axes.
# Kit: ENA fall 0.18 - 0.006 / 3 = 0.178, GCLK fall 0.76 + 0.01 / 3 -
# 0.02 / 3 = 0.756667, so 2 x (0.178 + 0.756667) = 1.869333. Written:
# ENA fall 0.14 - 0.002 / 3 = 0.139333, CLK fall 0.636 - 0.005 / 3 =
# 0.634333, GCLK fall 1.06 + 0.02 / 3 - 0.02 / 3 - 0.01 / 9 = 1.058889,
# so 1.832556.
test kit-cycle-2 {disabling cycle charged by both libraries, off the grid} -body {
    set cell [icg_cell]
    set sums {0.0 0.0}
    foreach label {ena_fall_ena1_se0_clk1_gclk1 clk_fall_ena0_se0_clk1_gclk1} {
        set event [event_of $cell $label]
        set held [expr {[dict get $event kind] eq "held"}]
        set ours [egwatt::check::written_booking [icg_written] $event 0]
        set theirs [egwatt::check::kit_booking [icg_shipped] kit_icg_shipped.lib $cell $event $held]
        set sums [list [expr {[lindex $sums 0] + [egwatt::check::charge $ours 10.0 2.0]}] \
                      [expr {[lindex $sums 1] + [egwatt::check::charge $theirs 10.0 2.0]}]]
    }
    lmap value $sums {format %.6f $value}
} -result {1.832556 1.869333}

# Enabling by ENA: the written ENA rise of (!SE * CLK) holds the flip
# (1.324 fJ at 20 ps) and no written CLK group meets the flip's state.
# The kit charges 2 x 0.02 (ENA rise) + 2 x 0.65 (CLK fall of
# (ENA * !GCLK) + (!ENA * SE * !GCLK)) = 1.34 fJ.
test kit-cycle-3 {enabling cycle charged by both libraries} -body {
    foreach row [rows_of [icg_shipped] kit_icg_shipped.lib [icg_cell] [icg_written] held] {
        if {[lindex $row 0] eq "ENA rise then CLK fall from (!ENA * !SE * CLK * !GCLK) 20"} {
            return [lmap value [lrange $row 1 2] {format %.6f $value}]
        }
    }
    return none
} -result {1.324000 1.340000}

# Enabled clock: the kit's CLK rise and GCLK rise are 0, and its GCLK
# fall at (5 ps, 1 fF) is 2 x 0.55 = 1.1 fJ. The written GCLK rise and
# fall are 0.05 and 1.06, 1.11 fJ.
test kit-cycle-4 {enabled clock cycle charged by both libraries} -body {
    set rows [rows_of [icg_shipped] kit_icg_shipped.lib [icg_cell] [icg_written] arc]
    lmap row $rows {
        if {![string match "CLK rise then CLK fall from * 5 1" [lindex $row 0]]} { continue }
        lmap value [lrange $row 1 2] {format %.3f $value}
    }
} -result {{1.110 1.100} {1.110 1.100} {1.110 1.100}}

# Arc: 3 enabled clock cycles at 2 slews and 2 loads, 0.91 % at (5 ps,
# 1 fF), 1.79 % at (5 ps, 4 fF), 2.78 % at (20 ps, 4 fF) and 2.83 % at
# (20 ps, 1 fF), so the median is (1.79 + 2.78) / 2 = 2.28 %. Held: 14
# events alone and 4 arming cycles at 2 slews. Leakage: every written
# state.
test kit-cycle-5 {clock gate verdicts of the case cell} -body {
    medians [case_file kit_icg_shipped.lib] [icg_written] [icg_cell]
} -result {{{kit arc energy} 12 2.28 1} {{kit held energy} 36 0.97 1} {{kit leakage} 12 22.23 1}}

# A kit when that names the stored value reads it from the state: IQ
# and GCLK agree while CLK is high, and CLK is high at every CLK fall.
test kit-cycle-6 {a kit when naming the stored value} -body {
    set kit [map_groups [icg_shipped] CLK internal_power \
                 [list set_attr "(ENA * !GCLK) + (!ENA * SE * !GCLK)" when "(ENA * !IQ) + (!ENA * SE * !IQ)"]]
    set corner [dict create header_file kit_icg_shipped.lib]
    set rows [rows_of $kit kit_icg_shipped.lib [icg_cell] [icg_written] held]
    set row [lsearch -inline -index 0 $rows "SE rise then CLK fall from (!ENA * !SE * CLK * !GCLK) 20"]
    lmap value [lrange $row 1 2] {format %.6f $value}
} -result {1.327000 1.342000}

test kit-cycle-7 {a written when naming the stored value fails} -body {
    set cell [map_groups [icg_written] CLK internal_power [list set_attr "(!ENA * !SE)" when "(!ENA * !SE * !IQ)"]]
    rows_of [icg_shipped] kit_icg_shipped.lib [icg_cell] $cell held
} -returnCodes error -result {written pin CLK: when "(!ENA * !SE * !IQ)": expression '(!ENA * !SE * !IQ)' names IQ, which has no value}

# ----------------------------------------------------------------------
# Medians
# ----------------------------------------------------------------------

# Arc: four rise entries 5 % and four fall entries 10 % from twice the
# VDD group, median 7.5 %. Held: 18 CLK entries at 2 % and 24 D entries
# at 3 %, median 3 %. Leakage: 96 against 120 and 45 against 50.
test kit-medians-1 {arc, held and leakage verdicts of the case cell} -body {
    medians [case_file kit_shipped.lib] [written]
} -result {{{kit arc energy} 8 7.50 1} {{kit held energy} 42 3.00 1} {{kit leakage} 2 15.00 1}}

test kit-medians-2 {median just inside and just past 40 %} -body {
    set inside {{a 1.40 1.0} {b 1.40 1.0} {c 1.0 1.0}}
    set past {{a 1.401 1.0} {b 1.401 1.0} {c 1.0 1.0}}
    list [dict get [egwatt::check::median_verdict kit $inside 40.0] pass] \
        [dict get [egwatt::check::median_verdict kit $past 40.0] pass]
} -result {1 0}

# Written leakage of 72 and 30 is 40 % below 120 and 50; 71.9 is past.
test kit-medians-3 {leakage median just inside and just past 40 % on the case cell} -body {
    set result {}
    foreach low {72 71.9} {
        set cell [map_groups [written] "" leakage_power [list set_attr "(CLK * !QN)" value $low]]
        set cell [map_groups $cell "" leakage_power [list set_attr "(!CLK * QN)" value 30]]
        set verdict [lindex [egwatt::check::kit_medians [dict create header_file [case_file kit_shipped.lib]] \
                                 [case_cell] {} $cell] 2]
        lappend result [dict get $verdict pass]
    }
    set result
} -result {1 0}

test kit-medians-4 {worst kit row is the largest error, in both orders} -body {
    list [dict get [egwatt::check::median_verdict kit {{a 1.1 1.0} {b 1.3 1.0}} 40.0] worst label] \
        [dict get [egwatt::check::median_verdict kit {{b 1.3 1.0} {a 1.1 1.0}} 40.0] worst label]
} -result {b b}

# The written GCLK rise set to 1.4 times the kit's cycle less the
# written fall, less or more 0.0001 fJ, puts every enabled clock cycle
# (the 12 arc entries) just inside or just past 40 % over the kit: at
# (5 ps, 1 fF) 1.4 x 2 x 0.55 - 1.06 = 0.48 fJ, at (5 ps, 4 fF)
# 1.4 x 1.12 - 1.08 = 0.488, at (20 ps, 1 fF) 1.4 x 1.06 - 1.04 =
# 0.444 and at (20 ps, 4 fF) 1.4 x 1.08 - 1.05 = 0.462.
test kit-medians-5 {clock gate arc median just inside and just past 40 %} -body {
    lmap rise {{0.4799, 0.4879", "0.4439, 0.4619} {0.4801, 0.4881", "0.4441, 0.4621}} {
        set text [string map [list {values ("0.05, 0.06", "0.05, 0.06")} "values (\"$rise\")"] \
                      [egwatt::read_text [case_file kit_icg_written.lib]]]
        set cell [lindex [egwatt::lib::parse [egwatt::lib::cell_text $text KITICG] case.lib] 0]
        set verdict [lindex [egwatt::check::kit_medians [dict create header_file [case_file kit_icg_shipped.lib]] \
                                 [icg_cell] {} $cell] 0]
        list [llength [dict get $verdict rows]] [format %.2f [dict get $verdict median]] [dict get $verdict pass]
    }
} -result {{12 39.99 1} {12 40.01 0}}

# The D tables with CLK low exchanged: against twice the VDD group the
# median of the 24 D entries rises from 3 % to 21.64 %, halfway between
# 3 % and the least exchanged error (0.15347 against 0.257, 40.28 %), and
# the worst is the rise from (!CLK * !D * QN) at 20 ps (0.246994 against
# 0.1354). Against the VDD plus VSS sums (0.2079 and 0.175 fJ at 5 ps)
# the exchanged tables would score better than the right ones.
test kit-swap-1 {exchanged CLK-low D tables score worse than the right ones (R11)} -body {
    set right [written]
    set swapped [map_groups $right D internal_power [list swap "(!CLK * QN)"]]
    set swapped [map_groups $swapped D internal_power [list swap "(!CLK * !QN)"]]
    set scores {}
    foreach cell [list $right $swapped] {
        set rows [lsearch -all -inline -glob -index 0 [rows_of [shipped] kit_shipped.lib [case_cell] $cell held] "D *"]
        set verdict [egwatt::check::median_verdict held $rows 40.0]
        lappend scores [llength $rows] [format %.2f [dict get $verdict median]]
    }
    lappend scores [dict get $verdict worst label]
} -result {24 3.00 24 21.64 {D rise from (!CLK * !D * QN) 20}}

test kit-swap-2 {the rail sum prefers the exchanged CLK-low D tables} -body {
    set kit [shipped]
    set right [written]
    set swapped [map_groups $right D internal_power [list swap "(!CLK * QN)"]]
    set pair [egwatt::check::kit_group $kit case D "" {CLK 0 D 0 QN 1} "state" 1]
    set scores {}
    foreach cell [list $right $swapped] {
        set rows {}
        foreach group [egwatt::check::written_held $cell D] {
            set when [egwatt::lib::attr $group when]
            if {$when ne "(!CLK * QN)"} { continue }
            foreach edge {rise fall} {
                set ours [egwatt::check::edge_table $group $edge case]
                set sum [lmap kit_group $pair {
                    dict get [egwatt::check::edge_table $kit_group $edge case] values
                }]
                foreach value [dict get $ours values] vdd [lindex $sum 0] vss [lindex $sum 1] {
                    lappend rows [list $edge $value [expr {$vdd + $vss}]]
                }
            }
        }
        lappend scores [dict get [egwatt::check::median_verdict sum $rows 40.0] median]
    }
    expr {[lindex $scores 1] < [lindex $scores 0]}
} -result 1

# ----------------------------------------------------------------------
# Missing and doubled groups
# ----------------------------------------------------------------------

test kit-group-1 {kit VDD group of a CLK state missing} -body {
    set kit [map_groups [shipped] CLK internal_power [list drop "(D * !QN)" VDD]]
    egwatt::check::event_rows $kit kit_shipped.lib [case_cell] [written]
} -returnCodes error -result {kit library kit_shipped.lib: pin CLK of KITx1 has 0 internal_power groups on VDD for state (!CLK * D * !QN), expected one}

test kit-group-2 {kit VSS group of a D state doubled} -body {
    set kit [map_groups [shipped] D internal_power [list twice "!CLK" VSS]]
    egwatt::check::event_rows $kit kit_shipped.lib [case_cell] [written]
} -returnCodes error -result {kit library kit_shipped.lib: pin D of KITx1 has 2 internal_power groups on VSS for state (!CLK * !D * QN), expected one}

test kit-group-3 {kit VSS group of the QN arc missing} -body {
    set kit [map_groups [shipped] QN internal_power [list drop "" VSS]]
    egwatt::check::event_rows $kit kit_shipped.lib [case_cell] [written]
} -returnCodes error -result {kit library kit_shipped.lib: pin QN of KITx1 has 0 internal_power groups on VSS for related_pin CLK, state (!CLK * !D * !QN), expected one}

test kit-group-4 {kit VDD group of the QN arc doubled} -body {
    set kit [map_groups [shipped] QN internal_power [list twice "" VDD]]
    egwatt::check::event_rows $kit kit_shipped.lib [case_cell] [written]
} -returnCodes error -result {kit library kit_shipped.lib: pin QN of KITx1 has 2 internal_power groups on VDD for related_pin CLK, state (!CLK * !D * !QN), expected one}

test kit-group-5 {kit leakage state without its VSS group} -body {
    set kit [map_groups [shipped] "" leakage_power [list drop "(CLK * !QN)" VSS]]
    egwatt::check::kit_leakage $kit kit_shipped.lib
} -returnCodes error -result {kit library kit_shipped.lib: when (CLK * !QN) has no leakage_power group on VSS}

test kit-group-6 {kit leakage state with two VDD groups} -body {
    set kit [map_groups [shipped] "" leakage_power [list twice "(!CLK * QN)" VDD]]
    egwatt::check::kit_leakage $kit kit_shipped.lib
} -returnCodes error -result {kit library kit_shipped.lib: when (!CLK * QN) has two leakage_power groups on VDD}

test kit-group-7 {written CLK state doubled} -body {
    set cell [map_groups [written] CLK internal_power [list twice "(!D * QN)" VDD]]
    egwatt::check::event_rows [shipped] kit_shipped.lib [case_cell] $cell
} -returnCodes error -result {written pin CLK has two internal_power groups for when (!D * QN)}

test kit-group-8 {held state that no written group meets} -body {
    set cell [map_groups [written] CLK internal_power [list drop "(D * QN)" VDD]]
    egwatt::check::event_rows [shipped] kit_shipped.lib [case_cell] $cell
} -returnCodes error -result {written pin CLK has 0 internal_power groups for state (CLK * D * QN), expected one}

test kit-group-9 {written cell without held groups, as before the held events} -body {
    set cell [map_groups [written] CLK internal_power {drop_all}]
    egwatt::check::event_rows [shipped] kit_shipped.lib [case_cell] $cell
} -setup {
    proc drop_all {group} { return {} }
} -returnCodes error -result {written pin CLK has 0 internal_power groups for state (!CLK * !D * QN), expected one}

test kit-group-10 {written held table where the kit books the edge on the arc} -body {
    set cell [map_groups [written] CLK internal_power [list copy_edge "(D * QN)" fall rise]]
    egwatt::check::event_rows [shipped] kit_shipped.lib [case_cell] $cell
} -returnCodes error -result {written pin CLK, when (D * QN): the rise edge is a table, the kit's (kit_shipped.lib) is 0}

test kit-group-11 {written 0 where the kit has a held table} -body {
    set cell [map_groups [written] CLK internal_power [list copy_edge "(D * QN)" rise fall]]
    egwatt::check::event_rows [shipped] kit_shipped.lib [case_cell] $cell
} -returnCodes error -result {written pin CLK, when (D * QN): the fall edge is 0, the kit's (kit_shipped.lib) is a table}

test kit-group-12 {written held group on VSS} -body {
    set cell [map_groups [written] D internal_power [list set_attr "(CLK * QN)" related_pg_pin VSS]]
    egwatt::check::event_rows [shipped] kit_shipped.lib [case_cell] $cell
} -returnCodes error -result {written pin D, when (CLK * QN): related_pg_pin is 'VSS', Egwatt books on VDD}

test kit-group-13 {scalar other than 0} -body {
    set text [string map {{rise_power (scalar) { values ("0"); }} {rise_power (scalar) { values ("0.2"); }}} \
                  [egwatt::read_text [case_file kit_written.lib]]]
    set cell [egwatt::lib::parse [egwatt::lib::cell_text $text KITx1] case.lib]
    egwatt::check::event_rows [shipped] kit_shipped.lib [case_cell] [lindex $cell 0]
} -returnCodes error -result {written pin CLK, when (!D * !QN): scalar rise_power is {0.2}, and only 0 (the edge's energy booked elsewhere) is read}

# A clock gate state with CLK low that meets no CLK group of the kit.
test kit-group-14 {clock gate state that meets no kit group} -body {
    set kit [map_groups [icg_shipped] CLK internal_power [list drop "(!ENA * !SE * !GCLK)" VDD]]
    set kit [map_groups $kit CLK internal_power [list drop "(!ENA * !SE * !GCLK)" VSS]]
    egwatt::check::event_rows $kit kit_icg_shipped.lib [icg_cell] [icg_written]
} -returnCodes error -result {kit library kit_icg_shipped.lib: pin CLK of KITICG has 0 internal_power groups on VDD for state (!ENA * !SE * !CLK * !GCLK), expected one}

# ENA's first when widened to CLK alone also meets the CLK-high states
# of (CLK * !SE).
test kit-group-15 {clock gate state that meets two kit groups} -body {
    set kit [map_groups [icg_shipped] ENA internal_power \
                 [list set_attr "(CLK * SE) + (!CLK * SE * !GCLK)" when "(CLK) + (!CLK * SE * !GCLK)"]]
    egwatt::check::event_rows $kit kit_icg_shipped.lib [icg_cell] [icg_written]
} -returnCodes error -result {kit library kit_icg_shipped.lib: pin ENA of KITICG has 2 internal_power groups on VDD for state (!ENA * !SE * CLK * !GCLK), expected one}

test kit-group-16 {clock gate GCLK arc without its VSS group} -body {
    set kit [map_groups [icg_shipped] GCLK internal_power [list drop "(!ENA * !SE)" VSS]]
    egwatt::check::event_rows $kit kit_icg_shipped.lib [icg_cell] [icg_written]
} -returnCodes error -result {kit library kit_icg_shipped.lib: pin GCLK of KITICG has 0 internal_power groups on VSS for related_pin CLK, state (!ENA * !SE * CLK * GCLK), expected one}

test kit-group-17 {kit group that meets no event of the cell} -body {
    set kit [map_groups [icg_shipped] ENA internal_power \
                 [list set_attr "(!CLK * !SE * !GCLK)" when "(!CLK * !SE * GCLK)"]]
    egwatt::check::kit_unmet $kit kit_icg_shipped.lib [icg_cell]
} -returnCodes error -result {kit library kit_icg_shipped.lib:120: pin ENA group of when "(!CLK * !SE * GCLK)" meets no event of the cell}

test kit-group-18 {kit when naming a pin that the cell lacks} -body {
    set kit [map_groups [icg_shipped] SE internal_power [list set_attr "(CLK * !ENA)" when "(CLK * !ENA * TE)"]]
    egwatt::check::event_rows $kit kit_icg_shipped.lib [icg_cell] [icg_written]
} -returnCodes error -result {kit library kit_icg_shipped.lib:147: pin SE: when "(CLK * !ENA * TE)": expression '(CLK * !ENA * TE)' names TE, which has no value}

test kit-group-19 {clock gate held event alone that no written group meets} -body {
    set cell [map_groups [icg_written] ENA internal_power [list drop "(SE * CLK)" VDD]]
    egwatt::check::event_rows [icg_shipped] kit_icg_shipped.lib [icg_cell] $cell
} -returnCodes error -result {written pin ENA has 0 internal_power groups for state (!ENA * SE * CLK * GCLK), expected one}

test kit-group-20 {written 0 on an output where the kit has a table} -body {
    set text [string map {{rise_power (t) { index_1 ("5, 20"); index_2 ("1, 4"); values ("0.969, 1.113", "1.045, 1.083"); }}
                          {rise_power (scalar) { values ("0"); }}} [egwatt::read_text [case_file kit_written.lib]]]
    set cell [lindex [egwatt::lib::parse [egwatt::lib::cell_text $text KITx1] case.lib] 0]
    egwatt::check::event_rows [shipped] kit_shipped.lib [case_cell] $cell
} -returnCodes error -result {written pin QN, related_pin CLK: the rise edge is 0, the kit's (kit_shipped.lib) is a table}

test kit-group-21 {kit output table with a short row} -body {
    set text [string map {{values ("0.51, 0.53", "0.55, 0.57")} {values ("0.51, 0.53", "0.55")}} \
                  [egwatt::read_text [case_file kit_shipped.lib]]]
    set kit [egwatt::check::kit_cell short.lib $text KITx1]
    egwatt::check::event_rows $kit short.lib [case_cell] [written]
} -returnCodes error -result {kit library short.lib:13: pin QN, VDD group related_pin CLK: rise_power is not a table of 2 slews by 2 loads}

# ----------------------------------------------------------------------
# Kit files
# ----------------------------------------------------------------------

test kit-file-1 {garbled kit file fails with its name and line} -body {
    medians [case_file kit_garbled.lib] [written]
} -returnCodes error -match glob -result {kit library */kit_garbled.lib:7: expected ':' or '(' after 'related_pin', found '"CLK"'}

test kit-file-2 {missing kit file fails} -body {
    medians [case_file nokit.lib] [written]
} -returnCodes error -match glob -result {*/nokit.lib: cannot read Liberty file}

test kit-file-3 {kit file without the cell fails} -body {
    egwatt::check::kit_tables [dict create header_file [case_file kit_written.lib]] NOKITx1
} -returnCodes error -match glob -result {kit library */kit_written.lib has no cell NOKITx1}

test kit-file-4 {word in a kit table fails with the file and line} -body {
    set text [string map {0.173412 0.17x} [egwatt::read_text [case_file kit_shipped.lib]]]
    set kit [egwatt::check::kit_cell garbled.lib $text KITx1]
    egwatt::check::kit_booking $kit garbled.lib [case_cell] [event_of [case_cell] clk_fall_clk1_d1_qn0] 1
} -returnCodes error -result {kit library garbled.lib:40: pin CLK, VDD group of state (CLK * D * !QN), fall_power: not a number: '0.17x'}

test kit-file-5 {word in a clock gate's GCLK table fails with the file and line} -body {
    set text [string map {"0.76, 0.77" "0.76, O.77"} [egwatt::read_text [case_file kit_icg_shipped.lib]]]
    set kit [egwatt::check::kit_cell garbled.lib $text KITICG]
    egwatt::check::event_rows $kit garbled.lib [icg_cell] [icg_written]
} -returnCodes error -result {kit library garbled.lib:52: pin GCLK, VDD group related_pin CLK, fall_power: not a number: 'O.77'}

test kit-file-6 {clock gate GCLK group without its fall table} -body {
    set kit [map_groups [icg_shipped] GCLK internal_power {drop_fall}]
    egwatt::check::event_rows $kit kit_icg_shipped.lib [icg_cell] [icg_written]
} -setup {
    proc drop_fall {group} {
        if {[egwatt::lib::attr $group when ""] ne "(!ENA * !SE)"} { return [list $group] }
        dict set group groups [lmap child [dict get $group groups] {
            if {[dict get $child type] eq "fall_power"} { continue }
            set child
        }]
        return [list $group]
    }
} -returnCodes error -result {kit library kit_icg_shipped.lib:52: pin GCLK, VDD group related_pin CLK has no fall_power}

# ----------------------------------------------------------------------
# Histogram
# ----------------------------------------------------------------------

test kit-histogram-1 {errors in bins of 10 %} -body {
    set result [egwatt::check::compare kit {{a 1.03 1.0} {b 1.12 1.0} {c 0.85 1.0} {d 2.05 1.0}} Inf Inf]
    join [egwatt::check::histogram $result] \n
} -result "    0- 10 %    1 [string repeat # 20]
   10- 20 %    2 [string repeat # 40]
   20- 30 %    0 
   30- 40 %    0 
   40- 50 %    0 
   50- 60 %    0 
   60- 70 %    0 
   70- 80 %    0 
   80- 90 %    0 
   90-100 %    0 
   >=100 %    1 [string repeat # 20]"

test kit-histogram-2 {zero reference goes to the last bin} -body {
    set result [egwatt::check::compare energy {{a 1.03 1.0} {b 0.01 0.0}} 5.0 0.01]
    lindex [egwatt::check::histogram $result] end
} -result "   >=100 %    1 [string repeat # 40]"

test kit-histogram-3 {zero reference under the unbounded kit comparison} -body {
    set result [egwatt::check::compare kit {{a 1.03 1.0} {b 0.01 0.0}} Inf Inf]
    list [dict get [lindex [dict get $result rows] 1] percent] [lindex [egwatt::check::histogram $result] end]
} -result [list Inf "   >=100 %    1 [string repeat # 40]"]

# Items a (2 rows) and b (3 rows): a at 10 and 30 %, b at 5, 20 and
# 40 %, with the largest row first and last.
test kit-histogram-4 {median and worst of each item, in both orders} -body {
    set lines {}
    foreach rows {
        {{a1 1.1 1.0} {a2 1.3 1.0} {b1 1.4 1.0} {b2 1.05 1.0} {b3 1.2 1.0}}
        {{a2 1.3 1.0} {a1 1.1 1.0} {b3 1.2 1.0} {b2 1.05 1.0} {b1 1.4 1.0}}
    } {
        set result [egwatt::check::median_verdict kit $rows 40.0]
        dict set result items {{a 2} {b 3}}
        lappend lines {*}[lrange [egwatt::check::item_lines $result] 1 end]
    }
    set lines
} -result [list \
    "  a                                                                2    20.0%    30.0%" \
    "  b                                                                3    20.0%    40.0%" \
    "  a                                                                2    20.0%    30.0%" \
    "  b                                                                3    20.0%    40.0%"]

# ----------------------------------------------------------------------
# Gate leakage
# ----------------------------------------------------------------------

proc gate_kit {} {
    set file [case_file kit_gate_cell.lib]
    set text [egwatt::read_text $file]
    return [egwatt::check::kit_cell kit_gate_cell.lib $text KITINV]
}

proc gate_cell {} {
    return [egwatt::check::gate_cell KITINV [gate_kit] kit_gate_cell.lib {VSS VDD A Y}]
}

proc gate_record {{map {}}} {
    set log [string map $map [egwatt::read_text [case_file kit_gate_op.log]]]
    set record [egwatt::measure::parse $log]
    dict set record bench gate_leakage
    return $record
}

proc gate_corner {} {
    return [dict create name case vdd 0.7 temp 25.0 model 7nm_TT]
}

test kit-gate-1 {area without its semicolon, as the kit's INVBUF library writes it} -body {
    set text [egwatt::read_text [case_file kit_gate_cell.lib]]
    set cell [lindex [dict get [lindex [egwatt::lib::parse $text kit_gate_cell.lib] 0] groups] 0]
    list [egwatt::lib::attr $cell area] [llength [dict get $cell groups]]
} -result {0.04374 9}

test kit-gate-2 {gate pins from the kit library and ports} -body {
    set cell [gate_cell]
    list [dict get $cell inputs] [dict get $cell outputs] [dict get $cell function]
} -result {A Y {Y !A}}

test kit-gate-3 {netlist ports that the library does not name fail} -body {
    egwatt::check::gate_cell KITINV [gate_kit] kit_gate_cell.lib {VSS VDD A B Y}
} -returnCodes error -result {gate leakage: KITINV has ports {VSS VDD A B Y} in the kit netlist and pins {VDD VSS A Y} in kit_gate_cell.lib}

test kit-gate-4 {every input state of a two-input gate} -body {
    set cell [dict create name KITNAND inputs {A B} outputs Y function {Y "(!A) + (!B)"}]
    lmap state [egwatt::check::gate_states $cell] { list [dict get $state label] [dict get $state when] }
} -result {{A0_B0_Y1 {(!A * !B * Y)}} {A0_B1_Y1 {(!A * B * Y)}} {A1_B0_Y1 {(A * !B * Y)}} {A1_B1_Y0 {(A * B * !Y)}}}

# A low: 0.7 V x 40 pA from VDD = 28 pW, the input at 0 V adds none,
# currents -40 + 39 + 1.2 = 0.2 pA. A high: 0.7 x 50 = 35 pW from VDD,
# 0.7 x 2.5 = 1.75 pW from the input, -50 + 52 - 2.5 = -0.5 pA.
test kit-gate-5 {power from every source, worked by hand} -body {
    set result [egwatt::check::gate_power [gate_corner] [gate_cell] [gate_record]]
    lmap {when state} $result {
        list $when [format %.3f [dict get $state total_pw]] [format %.3f [dict get $state vdd_pw]] \
            [format %.3f [dict get $state balance_pa]] [format %.3f [dict get $state hold_pw]]
    }
} -result {{{(!A * Y)} 28.000 28.000 0.200 27.900} {{(A * !Y)} 36.750 35.000 -0.500 36.600}}

test kit-gate-6 {a missing hold fails} -body {
    egwatt::check::gate_power [gate_corner] [gate_cell] [gate_record {"hold                =  3.660000e-11" "hold failed"}]
} -returnCodes error -result {gate_leakage point A1_Y0: measure hold is missing}

# 28 pW against a hold of 26.6667 is 5.0 % off it, against 26.66 it is
# 5.03 % and 1.34 pW off, past both bounds.
test kit-gate-7 {operating point just inside and just past 5 % of its hold} -body {
    lmap hold {26.6667 26.66} {
        dict get [egwatt::check::gate_hold [list [list "(!A * Y)" 28.0 $hold] [list "(A * !Y)" 36.75 36.6]]] pass
    }
} -result {1 0}

# 10 pW against a hold of 11 is 1 pW off, within the absolute bound,
# and against 11.02 it is past it and 9.3 % off.
test kit-gate-8 {small state just inside and just past 1 pW of its hold} -body {
    lmap hold {11.0 11.02} {
        dict get [egwatt::check::gate_hold [list [list "(!A * Y)" 10.0 $hold]]] pass
    }
} -result {1 0}

test kit-gate-9 {worst hold row in both orders} -body {
    set rows [list [list "(!A * Y)" 28.0 27.0] [list "(A * !Y)" 36.75 36.6]]
    list [dict get [egwatt::check::gate_hold $rows] worst label] \
        [dict get [egwatt::check::gate_hold [lreverse $rows]] worst label]
} -result {{(!A * Y)} {(!A * Y)}}

test kit-gate-10 {a missing source current fails} -body {
    egwatt::check::gate_power [gate_corner] [gate_cell] [gate_record {"i(vss) = 5.200000e-11\n" ""}]
} -returnCodes error -result {gate_leakage point A1_Y0: measure i(vss) is missing}

test kit-gate-11 {an output off its rail fails} -body {
    egwatt::check::gate_power [gate_corner] [gate_cell] [gate_record {"v(y) = 1.000000e-07" "v(y) = 0.08"}]
} -returnCodes error -result {gate leakage: KITINV state (A * !Y): Y is at 0.08 V, not at its rail of 0.0 V}

test kit-gate-12 {an unreadable current fails} -body {
    egwatt::check::gate_power [gate_corner] [gate_cell] [gate_record {"i(va) = 1.200000e-12" "i(va) = 1.2e-1x"}]
} -returnCodes error -result {gate_leakage point A0_Y1: measure i(va) is missing}

# A low: 28 pW against 36.4, 8.4 / 36.4 = 23.08 % under the kit and
# 8.4 / 28 = 30 % over. A high: 36.75 against 42.0, 12.5 % and 14.29 %.
test kit-gate-13 {gate states against the kit's two rails, worked by hand} -body {
    set measured [egwatt::check::gate_power [gate_corner] [gate_cell] [gate_record]]
    set rows [egwatt::check::gate_compare kit_gate_cell.lib $measured \
                  [egwatt::check::kit_leakage_rails [gate_kit] kit_gate_cell.lib]]
    lmap row $rows {
        lmap value $row { if {[string is double -strict $value]} { format %.2f $value } else { set value } }
    }
} -result {{{(!A * Y)} 28.00 27.90 28.00 36.40 0.00 36.40 23.08 30.00 0.20} {{(A * !Y)} 36.75 36.60 35.00 41.50 0.50 42.00 12.50 14.29 -0.50}}

test kit-gate-14 {a kit state that no measured state meets fails} -body {
    set measured [egwatt::check::gate_power [gate_corner] [gate_cell] [gate_record]]
    set rails [egwatt::check::kit_leakage_rails [gate_kit] kit_gate_cell.lib]
    dict set rails "(A * Y)" {VDD 1.0 VSS 0.0}
    egwatt::check::gate_compare kit_gate_cell.lib $measured $rails
} -returnCodes error -result {kit library kit_gate_cell.lib: leakage state (A * Y) meets no state of the cell}

test kit-gate-15 {a measured state without a kit state fails} -body {
    set measured [egwatt::check::gate_power [gate_corner] [gate_cell] [gate_record]]
    set rails [egwatt::check::kit_leakage_rails [gate_kit] kit_gate_cell.lib]
    dict unset rails "(A * !Y)"
    egwatt::check::gate_compare kit_gate_cell.lib $measured $rails
} -returnCodes error -result {kit library kit_gate_cell.lib has 0 leakage states for when (A * !Y)}

test kit-gate-16 {kit library at another corner fails} -body {
    set file [case_file kit_gate_cell.lib]
    egwatt::check::shipped_at kit_gate_cell.lib [egwatt::read_text $file] \
        [dict create name ss_case vdd 0.63 temp 25.0]
} -returnCodes error -result {gate leakage: kit_gate_cell.lib is shipped at 0.7 V and 25.0 C, not at ss_case}

test kit-gate-17 {a model without a shipped library fails} -body {
    egwatt::check::gate_library [dict create name nokit model nokit vdd 0.7 temp 25.0] KITINV
} -returnCodes error -result {gate leakage: no shipped library is known for model 'nokit'}

test kit-gate-18 {gate table lines} -body {
    set measured [egwatt::check::gate_power [gate_corner] [gate_cell] [gate_record]]
    set rows [egwatt::check::gate_compare kit_gate_cell.lib $measured \
                  [egwatt::check::kit_leakage_rails [gate_kit] kit_gate_cell.lib]]
    lrange [egwatt::check::gate_table KITINV case kit_gate_cell.lib $rows] 3 end
} -result {{  (!A * Y)            28.000    27.900    28.000    36.400     0.000    36.400       23.1      30.0       0.200} {  (A * !Y)            36.750    36.600    35.000    41.500     0.500    42.000       12.5      14.3      -0.500} {  mean                32.375                                            39.200       17.4      21.1}}

cleanupTests
