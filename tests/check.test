# ----------------------------------------------------------------------
# check.test      table lookup and own check primitives
# ----------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

# the package, also when this file runs in its own interpreter
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require egwatt

# ----------------------------------------------------------------------
# Bilinear lookup
# ----------------------------------------------------------------------

# Entry (i, j) is 1 + 2i + 7j + 0.5ij on unequal index spacing, so every
# entry differs and a lookup equals that form at the fractional index
# position of each axis.
set index_1 {1.0 2.0 4.0 8.0}
set index_2 {10.0 20.0 50.0 100.0}
set rows {
    {1.0  8.0  15.0 22.0}
    {3.0  10.5 18.0 25.5}
    {5.0  13.0 21.0 29.0}
    {7.0  15.5 24.0 32.5}
}

proc lookup {x1 x2} {
    format %.6f [egwatt::interp::bilinear $::index_1 $::index_2 $::rows $x1 $x2]
}

test interp-bilinear-1 {off the grid in both axes: i 1.5, j 4/3} -body {
    lookup 3.0 30.0
} -result 14.333333

test interp-bilinear-2 {last interval of both axes: i 2.5, j 2.6} -body {
    lookup 6.0 80.0
} -result 27.450000

test interp-bilinear-3 {on grid points} -body {
    list [lookup 1.0 10.0] [lookup 4.0 20.0] [lookup 2.0 100.0] [lookup 8.0 100.0]
} -result {1.000000 13.000000 25.500000 32.500000}

test interp-bilinear-4 {beyond the last point: i 3.5, j 4} -body {
    lookup 10.0 150.0
} -result 43.000000

test interp-bilinear-5 {before the first point: i -0.5, j -0.5} -body {
    lookup 0.5 5.0
} -result -3.375000

test interp-bilinear-6 {first interval on one axis, last on the other: i 0.5, j 2.6} -body {
    lookup 1.5 80.0
} -result 20.850000

test interp-bilinear-7 {non-increasing index} -body {
    egwatt::interp::bilinear {1.0 4.0 2.0 8.0} $index_2 $rows 3.0 30.0
} -returnCodes error -result {index {1.0 4.0 2.0 8.0} is not increasing}

test interp-bilinear-8 {repeated index point} -body {
    egwatt::interp::bilinear $index_1 {10.0 20.0 20.0 100.0} $rows 3.0 30.0
} -returnCodes error -result {index {10.0 20.0 20.0 100.0} is not increasing}

test interp-bilinear-9 {ragged table} -body {
    egwatt::interp::bilinear $index_1 $index_2 [lreplace $rows 2 2 {5.0 13.0 21.0}] 3.0 30.0
} -returnCodes error -result {table row has 3 values for 4 index_2 points}

test interp-bilinear-10 {row missing} -body {
    egwatt::interp::bilinear $index_1 $index_2 [lrange $rows 0 2] 3.0 30.0
} -returnCodes error -result {table has 3 rows for 4 index_1 points}

test interp-linear-1 {one-axis lookup} -body {
    format %.6f [egwatt::interp::linear {1.0 2.0 4.0} {3.0 5.0 4.0} 3.0]
} -result 4.500000

test interp-points-1 {geometric middles of intervals 0, 2 and 5 of the 7-point grid} -body {
    lmap value [egwatt::interp::check_points {5 10 20 40 80 160 320}] {format %.4f $value}
} -result {7.0711 28.2843 226.2742}

# ----------------------------------------------------------------------
# Error of a value and comparison of rows
# ----------------------------------------------------------------------

proc verdict {value reference pct absolute} {
    dict get [egwatt::check::error_of $value $reference $pct $absolute] pass
}

test check-error-1 {timing: 5 % inside and just past} -body {
    list [verdict 105.0 100.0 5.0 2.0] [verdict 105.01 100.0 5.0 2.0] [verdict 94.99 100.0 5.0 2.0]
} -result {1 0 0}

test check-error-2 {timing: 2 ps inside and just past} -body {
    list [verdict 12.0 10.0 5.0 2.0] [verdict 12.01 10.0 5.0 2.0] [verdict 7.99 10.0 5.0 2.0]
} -result {1 0 0}

test check-error-3 {energy: 5 % just inside and just past} -body {
    list [verdict 1.0499 1.0 5.0 0.01] [verdict 1.0501 1.0 5.0 0.01] [verdict 0.9499 1.0 5.0 0.01]
} -result {1 0 0}

test check-error-4 {energy: 0.01 fJ just inside and just past} -body {
    list [verdict 0.1099 0.1 5.0 0.01] [verdict 0.1101 0.1 5.0 0.01] [verdict 0.0899 0.1 5.0 0.01]
} -result {1 0 0}

test check-error-5 {bookkeeping and leakage states: 0.1 % just inside and just past} -body {
    list [verdict 1000.99 1000.0 0.1 0.0] [verdict 1001.01 1000.0 0.1 0.0] [verdict 998.99 1000.0 0.1 0.0]
} -result {1 0 0}

test check-error-6 {zero reference} -body {
    list [verdict 0.0 0.0 0.1 0.0] [verdict 0.005 0.0 5.0 0.01] [verdict 0.02 0.0 5.0 0.01] \
        [dict get [egwatt::check::error_of 0.02 0.0 5.0 0.01] percent]
} -result {1 1 0 Inf}

test check-error-7 {error figures} -body {
    set error [egwatt::check::error_of 95.0 100.0 5.0 2.0]
    list [dict get $error difference] [dict get $error percent]
} -result {5.0 5.0}

test check-error-8 {value that is not a number} -body {
    egwatt::check::error_of 1.0x 1.0 5.0 0.01
} -returnCodes error -result {comparison of '1.0x' with '1.0': not a number}

test check-compare-1 {timing rows just inside both bounds pass} -body {
    dict get [egwatt::check::compare delay {{pct 105.0 100.0} {abs 12.0 10.0}} 5.0 2.0] pass
} -result 1

test check-compare-2 {timing row just past the bounds misses} -body {
    set result [egwatt::check::compare delay {{pct 105.0 100.0} {past 12.01 10.0}} 5.0 2.0]
    list [dict get $result pass] [dict get $result worst label] [lmap row [dict get $result rows] {dict get $row pass}]
} -result {0 past {1 0}}

test check-compare-3 {worst pick, larger error second} -body {
    set result [egwatt::check::compare energy {{a 1.01 1.0} {b 1.03 1.0}} 5.0 0.001]
    list [dict get $result worst label] [format %.3f [dict get $result worst score]]
} -result {b 0.600}

test check-compare-4 {worst pick, larger error first} -body {
    set result [egwatt::check::compare energy {{b 1.03 1.0} {a 1.01 1.0}} 5.0 0.001]
    list [dict get $result worst label] [format %.3f [dict get $result worst score]]
} -result {b 0.600}

test check-compare-5 {worst pick relative to the looser bound of each row} -body {
    # a: 20 % but 0.005 fJ; b: 3 % and 0.03 fJ
    list [dict get [egwatt::check::compare energy {{a 0.03 0.025} {b 1.03 1.0}} 5.0 0.01] worst label] \
         [dict get [egwatt::check::compare energy {{b 1.03 1.0} {a 0.03 0.025}} 5.0 0.01] worst label]
} -result {b b}

test check-compare-6 {median of the row errors} -body {
    format %.3f [dict get [egwatt::check::compare energy {{a 1.01 1.0} {b 1.03 1.0} {c 1.02 1.0}} 5.0 0.01] median]
} -result 2.000

test check-compare-7 {garbled row} -body {
    egwatt::check::compare energy {{a 1.01 1.0} {b 1.03}} 5.0 0.01
} -returnCodes error -result {energy: row 'b 1.03' is not {label value reference}}

test check-compare-8 {non-number in a row} -body {
    egwatt::check::compare energy {{a 1.01 1.0} {b 1.03 none}} 5.0 0.01
} -returnCodes error -result {comparison of '1.03' with 'none': not a number}

test check-compare-9 {empty list} -body {
    egwatt::check::compare energy {} 5.0 0.01
} -returnCodes error -result {energy: nothing to compare}

test check-median-1 {odd count} -body {
    egwatt::check::median {7.0 1.0 3.0}
} -result 3.0

test check-median-2 {even count} -body {
    egwatt::check::median {4.0 1.0 3.0 2.0}
} -result 2.5

test check-median-3 {empty list} -body {
    egwatt::check::median {}
} -returnCodes error -result {median of no values}

# ----------------------------------------------------------------------
# When strings and leakage states
# ----------------------------------------------------------------------

test check-when-1 {product term of pins} -body {
    egwatt::check::when_values "(!CLK * D * QN)"
} -result {CLK 0 D 1 QN 1}

test check-when-2 {sum in a when} -body {
    egwatt::check::when_values "(CLK + D)"
} -returnCodes error -result {when '(CLK + D)': cannot read term 'CLK+D'}

test check-when-3 {pin named twice} -body {
    egwatt::check::when_values "(CLK * !CLK)"
} -returnCodes error -result {when '(CLK * !CLK)' names CLK twice}

test check-when-4 {empty when} -body {
    egwatt::check::when_values "()"
} -returnCodes error -match glob -result {when '()'*}

set measured {
    "(!CLK * !D * !QN)" {values {CLK 0 D 0 IQ 1 IQN 0 QN 0} total_pw 1000.0}
    "(!CLK * !D * QN)"  {values {CLK 0 D 0 IQ 0 IQN 1 QN 1} total_pw 1200.0}
    "(!CLK * D * !QN)"  {values {CLK 0 D 1 IQ 1 IQN 0 QN 0} total_pw 1500.0}
    "(!CLK * D * QN)"   {values {CLK 0 D 1 IQ 0 IQN 1 QN 1} total_pw 1900.0}
}

test check-leakage-1 {written states match the measured ones} -body {
    set written {"(!CLK * D * QN)" 1900.0 "(!CLK * !D * !QN)" 1000.0 "(!CLK * D * !QN)" 1500.0 "(!CLK * !D * QN)" 1200.0}
    set result [egwatt::check::leakage_states $written $measured]
    list [dict get $result pass] [dict get $result worst percent]
} -result {1 0.0}

test check-leakage-2 {written value just inside and just past 0.1 %} -body {
    set inside {"(!CLK * !D * !QN)" 1000.99 "(!CLK * !D * QN)" 1200.0 "(!CLK * D * !QN)" 1500.0 "(!CLK * D * QN)" 1900.0}
    set past   {"(!CLK * !D * !QN)" 1001.01 "(!CLK * !D * QN)" 1200.0 "(!CLK * D * !QN)" 1500.0 "(!CLK * D * QN)" 1900.0}
    list [dict get [egwatt::check::leakage_states $inside $measured] pass] \
         [dict get [egwatt::check::leakage_states $past $measured] pass]
} -result {1 0}

test check-leakage-3 {two whens exchanged} -body {
    set written {"(!CLK * !D * !QN)" 1200.0 "(!CLK * !D * QN)" 1000.0 "(!CLK * D * !QN)" 1500.0 "(!CLK * D * QN)" 1900.0}
    set result [egwatt::check::leakage_states $written $measured]
    list [dict get $result pass] [dict get $result worst label] [format %.1f [dict get $result worst percent]]
} -result {0 {(!CLK * !D * !QN)} 20.0}

test check-leakage-4 {when that matches no state} -body {
    set written {"(CLK * !D * !QN)" 1000.0 "(!CLK * !D * QN)" 1200.0 "(!CLK * D * !QN)" 1500.0 "(!CLK * D * QN)" 1900.0}
    egwatt::check::leakage_states $written $measured
} -returnCodes error -result {leakage when '(CLK * !D * !QN)' matches 0 measured states}

test check-leakage-5 {when that matches two states} -body {
    set written {"(!CLK * !D)" 1000.0 "(!CLK * D * !QN)" 1500.0 "(!CLK * D * QN)" 1900.0}
    egwatt::check::leakage_states $written $measured
} -returnCodes error -result {leakage when '(!CLK * !D)' matches 2 measured states}

test check-leakage-6 {state missing from the written file} -body {
    set written {"(!CLK * !D * !QN)" 1000.0 "(!CLK * !D * QN)" 1200.0 "(!CLK * D * QN)" 1900.0}
    egwatt::check::leakage_states $written $measured
} -returnCodes error -result {written file has 3 leakage states, 4 were measured}

test check-leakage-7 {state written twice} -body {
    set written {"(!CLK * !D * !QN)" 1000.0 "(!CLK * !D * QN)" 1200.0 "(!CLK * D * QN)" 1900.0 "(D * QN * !CLK)" 1900.0}
    egwatt::check::leakage_states $written $measured
} -returnCodes error -result {measured state (!CLK * D * QN) is written twice}

test check-leakage-8 {garbled written when} -body {
    egwatt::check::leakage_states {"(!CLK | D)" 1000.0} $measured
} -returnCodes error -result {when '(!CLK | D)': cannot read term '!CLK|D'}

# ----------------------------------------------------------------------
# Bench bookkeeping
# ----------------------------------------------------------------------

# At 0.7 V, q1 of -2 fC is 1.4 fJ from VDD. The window opens at 40 ps
# and closes 150 ps later, the input crosses 50 % at 50 ps, so leakage
# is 2000 pW for 10 ps and 3000 pW for 140 ps, 0.00044 fJ. A 2 fF load
# at 0.7 V holds 0.98 fJ.
set record {
    bench arc.rise
    order {rise_s1_l2 fall_s1_l2}
    points {
        rise_s1_l2 {values {q0 -1.9e-15 q1 -2e-15 q2 -2.1e-15} failed {} errors {}}
        fall_s1_l2 {values {q0 -1.9e-15 q1 -2e-15} failed q2 errors {}}
    }
    errors {}
}
set result {closing 1 open 40.0 window 150.0 half 50.0 before_pw 2000.0 after_pw 3000.0}
set rise_event {label r pin CLK edge rise kind arc switches {QN rise} outputs QN}
set fall_event {label f pin CLK edge rise kind arc switches {QN fall} outputs QN}
set held_event {label h pin D edge rise kind held switches {} outputs QN}

test check-bookkeeping-1 {rise point: leakage and C V^2 taken off} -body {
    set point [egwatt::bench::event_point rise_s1_l2 $rise_event 10.0 2.0]
    format %.6f [egwatt::check::bookkeeping_row $record $point [dict replace $result label [dict get $point label]] 0.7]
} -result 0.419560

test check-bookkeeping-2 {fall point: leakage taken off} -body {
    set point [egwatt::bench::event_point fall_s1_l2 $fall_event 10.0 2.0]
    format %.6f [egwatt::check::bookkeeping_row $record $point [dict replace $result label [dict get $point label]] 0.7]
} -result 1.399560

test check-bookkeeping-5 {held point: leakage taken off, no load term} -body {
    set point [egwatt::bench::event_point rise_s1_l2 $held_event 10.0 2.0]
    format %.6f [egwatt::check::bookkeeping_row $record $point [dict replace $result label [dict get $point label]] 0.7]
} -result 1.399560

test check-bookkeeping-3 {closing window's measure failed} -body {
    set point [egwatt::bench::event_point fall_s1_l2 $fall_event 10.0 2.0]
    egwatt::check::bookkeeping_row $record $point [dict replace $result closing 2 label fall_s1_l2] 0.7
} -returnCodes error -result {arc.rise point fall_s1_l2: measure q2 failed}

test check-bookkeeping-4 {closing window's measure missing} -body {
    set point [egwatt::bench::event_point rise_s1_l2 $rise_event 10.0 2.0]
    egwatt::check::bookkeeping_row $record $point [dict replace $result closing 3 label rise_s1_l2] 0.7
} -returnCodes error -result {arc.rise point rise_s1_l2: measure q3 is missing}


# ----------------------------------------------------------------------
# Held tables and second simulation points
# ----------------------------------------------------------------------

set held_model {cell x held {
    CLK {{(D * QN)} {rise {kind arc} fall {kind held slews {5 40} energy {1 2}}}}
    D   {{(CLK * QN)} {rise {kind held slews {5 20} energy {0.1 0.2}} fall {kind held slews {5 40} energy {0.3 0.4}}}}
}}

test check-held-1 {held tables in model order, arc edges left out} -body {
    lmap entry [egwatt::check::held_tables $held_model] { lrange $entry 0 2 }
} -result {{CLK {(D * QN)} fall} {D {(CLK * QN)} rise} {D {(CLK * QN)} fall}}

test check-held-2 {a model with no held table fails} -body {
    egwatt::check::held_tables {cell x held {CLK {{(D * QN)} {rise {kind arc}}}}}
} -returnCodes error -result {model of x has no held table}

test check-held-3 {a when written twice on one pin fails} -body {
    set text "cell (x) \{\n  pin (D) \{\n    internal_power () \{\n      when : \"(CLK)\";\n      rise_power (scalar) \{ values (\"0\"); \}\n    \}\n    internal_power () \{\n      when : \"(CLK)\";\n      rise_power (scalar) \{ values (\"0\"); \}\n    \}\n  \}\n\}\n"
    egwatt::check::held_table [lindex [egwatt::lib::parse $text twice] 0] D (CLK) rise_power
} -returnCodes error -result {written pin D has 2 internal_power groups with when (CLK), expected one}

test check-second-1 {an arc point of the second simulation that is not on the grid fails before any run} -body {
    set model [dict create cell DFFHQNx1_ASAP7_75t_R arcs {slews {5 20 320} loads {5.76 46.08} output QN} held {}]
    egwatt::check::second_simulation {name c vdd 0.7} [dict create name DFFHQNx1_ASAP7_75t_R] $model {}
} -returnCodes error -result {second simulation: (40.0 ps, 5.76 fF) is not a grid point of the arcs}

# ----------------------------------------------------------------------
# Armed cycles and output table terms
# ----------------------------------------------------------------------

namespace eval egwatt [list source [file join [file dirname [file dirname [file normalize [info script]]]] config cells.tcl]]
set cases [file join [file dirname [file normalize [info script]]] cases]

test check-cycles-1 {clock gate cycles: each armed flip with the edges that arm it from a settled state} -body {
    lmap cycle [egwatt::check::cycles_of [egwatt::cell ICGx1_ASAP7_75t_R] arming] {
        lmap event $cycle {dict get $event label}
    }
} -result {{ena_rise_ena0_se0_clk1_gclk0 clk_fall_ena1_se0_clk1_gclk0} {se_rise_ena0_se0_clk1_gclk0 clk_fall_ena0_se1_clk1_gclk0} {se_fall_ena0_se1_clk1_gclk1 clk_fall_ena0_se0_clk1_gclk1} {ena_fall_ena1_se0_clk1_gclk1 clk_fall_ena0_se0_clk1_gclk1}}

test check-cycles-2 {a flop has no armed cycle} -body {
    egwatt::check::cycles_of [egwatt::cell DFFHQNx1_ASAP7_75t_R] arming
} -result {}

test check-cycles-3 {slew pairs: equal slews at the check points, then the unequal rows both ways} -body {
    lmap pair [egwatt::check::cycle_pairs {5 20 80 320}] {lmap slew $pair {format %.4g $slew}}
} -result {{10 10} {40 40} {160 160} {250 20} {20 250} {7 110} {110 7} {320 20} {20 320} {5 20} {20 5}}

test check-cycles-4 {a garbled slew pair fails} -body {
    set saved $egwatt::check::cycle_slew_pairs
    set egwatt::check::cycle_slew_pairs {{250 20} {7 11O}}
    set status [catch {egwatt::check::cycle_pairs {5 20 80}} message]
    set egwatt::check::cycle_slew_pairs $saved
    list $status $message
} -result {1 {cycle slew pair '7 11O' is not {first second} in ps}}

test check-cycles-6 {a pair of three slews, a slew of 0 and a negative slew fail} -body {
    lmap pair {{20 250 7} {0 20} {20 -5}} {
        catch {egwatt::check::cycle_pairs {5 20 80} [list $pair]} message
        set message
    }
} -result {{cycle slew pair '20 250 7' is not {first second} in ps} {cycle slew pair '0 20' is not {first second} in ps} {cycle slew pair '20 -5' is not {first second} in ps}}

test check-cycles-7 {clock cycles: enabled CLK rise and fall in each enabling state, none for a flop} -body {
    list [lmap cycle [egwatt::check::cycles_of [egwatt::cell ICGx1_ASAP7_75t_R] clock] {
              lmap event $cycle {dict get $event label}
          }] [egwatt::check::cycles_of [egwatt::cell DFFHQNx1_ASAP7_75t_R] clock]
} -result {{{clk_rise_ena0_se1_clk0_gclk0 clk_fall_ena0_se1_clk1_gclk1} {clk_rise_ena1_se0_clk0_gclk0 clk_fall_ena1_se0_clk1_gclk1} {clk_rise_ena1_se1_clk0_gclk0 clk_fall_ena1_se1_clk1_gclk1}} {}}

# At 0.7 V, a 20 ps rise at 50 ps ramps for 25 ps and a 40 ps fall at
# 400 ps for 50 ps; the enabled cycle's CLK makes both edges.
test check-cycles-9 {cycle sources: two pins each with its edge, or one pin with both} -body {
    set cell [egwatt::cell ICGx1_ASAP7_75t_R]
    lassign [lindex [egwatt::check::cycles_of $cell clock] 1] rise fall
    lassign [lindex [egwatt::check::cycles_of $cell arming] 0] arming flip
    list [lsearch -inline [split [egwatt::check::sequence_sources $cell [list [list $rise 20 50] [list $fall 40 400]] 0.7] \n] vCLK*] \
         [lsearch -all -inline -regexp [split [egwatt::check::sequence_sources $cell [list [list $arming 20 50] [list $flip 40 400]] 0.7] \n] {^v(ENA|CLK)}]
} -result {{vCLK CLK 0 pwl(0 0 50p 0 75p 0.7 400p 0.7 450p 0)} {{vENA ENA 0 pwl(0 0 50p 0 75p 0.7)} {vCLK CLK 0 pwl(0 0.7 400p 0.7 450p 0)}}}

# On charged_icg.lib, an enabled cycle under (ENA * !SE) at (10, 50) ps
# and 1.08 fF: the CLK rise group is 0, GCLK's rise 0.04 + 0.01 / 3 +
# 0.005 x 0.5 = 0.045833 (its rows 0.04, 0.045 and 0.05, 0.055), the
# CLK fall group 1.28 + 0.64 / 2 = 1.6, GCLK's fall -0.23 - 0.115 / 2 +
# 0.005 = -0.2825 (rows -0.23, -0.22 and -0.345, -0.335 at 20 and 80).
test check-cycles-8 {what the written groups charge an enabled cycle} -body {
    set cell [egwatt::cell ICGx1_ASAP7_75t_R]
    set group [egwatt::check::read_cell [file join $cases charged_icg.lib] ICGx1_ASAP7_75t_R]
    set model [egwatt::read_text [file join $cases charged_icg.dict]]
    lassign [lindex [egwatt::check::cycles_of $cell clock] 1] rise fall
    format %.6f [egwatt::check::sequence_charge $group $model [list [list $rise 10] [list $fall 50]] 1.08]
} -result 1.363333

# On charged_icg.lib, each edge read at its own slew. Enable at (50,
# 10): ENA rise (!SE * CLK) 0.04 + 0.02 x 30 / 60 = 0.05 and CLK fall
# (ENA * !SE) 1.024 + 0.256 / 3 = 1.109333. The same at (10, 50):
# 0.032 + 0.008 / 3 and 1.28 + 0.64 / 2. Disable at (50, 10): ENA fall
# 1.43 + 0.175 / 2 = 1.5175, CLK fall (!ENA * !SE) 0.504 + 0.126 / 3 =
# 0.546 and GCLK's fall at 0.72 fF -0.184 - 0.046 / 3 = -0.199333.
test check-cycles-5 {what the written groups charge a cycle, slews in both orders} -body {
    set cell [egwatt::cell ICGx1_ASAP7_75t_R]
    set group [egwatt::check::read_cell [file join $cases charged_icg.lib] ICGx1_ASAP7_75t_R]
    set model [egwatt::read_text [file join $cases charged_icg.dict]]
    lassign [egwatt::check::cycles_of $cell arming] enable - - disable
    lmap {cycle arming clock} [list $enable 50 10 $enable 10 50 $disable 50 10] {
        lassign $cycle first second
        format %.6f [egwatt::check::sequence_charge $group $model [list [list $first $arming] [list $second $clock]] 0.72]
    }
} -result {1.159333 1.634667 1.864167}

test check-terms-1 {output table terms, and the energy event alone in an older model} -body {
    set cell [egwatt::cell ICGx1_ASAP7_75t_R]
    set arcs {rise {event clk_rise_ena1_se0_clk0_gclk0 energy_event clk_rise_ena1_se0_clk0_gclk0}
              fall {event clk_fall_ena0_se0_clk1_gclk1 energy_event clk_fall_ena1_se0_clk1_gclk1
                    terms {{clk_fall_ena1_se0_clk1_gclk1 1} {clk_fall_ena1_se0_clk1_gclk0 -1}}}}
    list [lmap term [egwatt::check::arc_terms $cell $arcs fall] {list [dict get [lindex $term 0] label] [lindex $term 1]}] \
         [lmap term [egwatt::check::arc_terms $cell $arcs rise] {list [dict get [lindex $term 0] label] [lindex $term 1]}]
} -result {{{clk_fall_ena1_se0_clk1_gclk1 1} {clk_fall_ena1_se0_clk1_gclk0 -1}} {{clk_rise_ena1_se0_clk0_gclk0 1}}}

test check-terms-2 {a held term is read at the held load and as the model read it} -body {
    set cell [egwatt::cell ICGx1_ASAP7_75t_R]
    set flip [egwatt::check::event_of $cell clk_fall_ena1_se0_clk1_gclk0]
    set fall [egwatt::check::event_of $cell clk_fall_ena1_se0_clk1_gclk1]
    list [egwatt::check::term_load $flip 5.76 0.72] [egwatt::check::term_load $fall 5.76 0.72] \
         [dict get [egwatt::check::as_read {longest {clk_fall_ena1_se0_clk1_gclk0}} $flip] read] \
         [dict exists [egwatt::check::as_read {longest {clk_fall_ena1_se0_clk1_gclk0}} $fall] read] \
         [dict exists [egwatt::check::as_read {} $flip] read]
} -result {0.72 5.76 longest 0 0}

test check-terms-3 {a held term read at a slew that is no number fails} -body {
    egwatt::check::held_terms [egwatt::cell ICGx1_ASAP7_75t_R] {terms {{clk_fall_ena0_se0_clk1_gclk1 1 fast}}}
} -returnCodes error -result {model: term clk_fall_ena0_se0_clk1_gclk1 is read at slew 'fast'}

# A held flip in an output table is read at the held load; an arc event
# at the table's load.
test check-terms-4 {result energy of a term: held events at the held load, a missing point fails} -body {
    set cell [egwatt::cell ICGx1_ASAP7_75t_R]
    set by_label [dict create]
    foreach event [egwatt::logic::events $cell] { dict set by_label [dict get $event label] $event }
    set results {clk_fall_ena1_se0_clk1_gclk0_s20_l0.72 {energy 1.28} clk_fall_ena1_se0_clk1_gclk1_s20_l5.76 {energy 1.05}}
    list [egwatt::result_energy $results $by_label 0.72 5.76 clk_fall_ena1_se0_clk1_gclk0 20] \
         [egwatt::result_energy $results $by_label 0.72 5.76 clk_fall_ena1_se0_clk1_gclk1 20] \
         [catch {egwatt::result_energy $results $by_label 0.72 1.44 clk_fall_ena1_se0_clk1_gclk1 20} message] $message
} -result {1.28 1.05 1 {no result of clk_fall_ena1_se0_clk1_gclk1_s20_l1.44}}

test check-terms-5 {a flip the model reads longest that was closed by the rule fails bookkeeping} -body {
    set cell [egwatt::cell ICGx1_ASAP7_75t_R]
    set flip [egwatt::check::event_of $cell clk_fall_ena1_se0_clk1_gclk0]
    set model {longest {clk_fall_ena1_se0_clk1_gclk0} points {clk_fall_ena1_se0_clk1_gclk0_s20_l0.72 {closing 0 closed_by converged}}}
    list [catch {egwatt::check::stored_energy $model $flip 20 0.72 0.7} message] $message \
         [catch {egwatt::check::stored_energy $model $flip 40 0.72 0.7} message] $message
} -result {1 {model point clk_fall_ena1_se0_clk1_gclk0_s20_l0.72 is not read at its longest window} 1 {model has no point clk_fall_ena1_se0_clk1_gclk0_s40_l0.72}}

test check-conclude-1 {a listed check prints every row, and a row with a zero reference has no error} -body {
    set saved $egwatt::build
    set egwatt::build [file join [tcltest::temporaryDirectory] conclude]
    set result [dict replace [egwatt::check::compare "armed cycles against direct runs" \
                                  {{a 1.04 1.0} {b 0.0 0.0}} 5.0 0.01] listed 1]
    set status [catch {egwatt::check::conclude c x lib.lib own [list $result]} message]
    set text [egwatt::read_text [file join $egwatt::build reports own_c_x.txt]]
    set egwatt::build $saved
    tcltest::removeDirectory conclude
    list $status [lrange [split [string trimright $text] \n] 2 end]
} -result {0 {{armed cycles against direct runs, every row:} {  a                                                    pass     1.0400 against    1.0000   +4.000%  +0.0400} {  b                                                    pass     0.0000 against    0.0000            +0.0000}}}

# Own bound 5 % or 0.01 fJ, allowance 5 % or 0.05 fJ: at 0.5 fJ, 0.549
# misses the own bound (9.8 %, 0.049 fJ) within the allowance, 0.5502
# is past the allowance (0.0502 fJ); at 1.0 fJ, 1.0499 passes both
# (4.99 %) and 0.9499 is just past both (5.01 %, 0.0501 fJ).
test check-sequences-1 {sequences: each row against the own bound and the allowance, a case just past each, the worst in both orders} -body {
    set rows {{a 0.549 0.5} {b 1.0499 1.0} {c 0.9499 1.0} {d 0.5502 0.5}}
    lmap order [list $rows [lreverse $rows]] {
        lassign [egwatt::check::sequences "data glitches, D rise" glitch_x $order] own allowed
        list [dict get $own pass] [dict get $own listed] [dict get $own pending] [dict get $own worst label] \
             [dict get $allowed name] [dict get $allowed pass] [dict get $allowed pending] \
             [dict get $allowed worst label] [dict get $allowed bound] [dict exists $allowed listed] \
             [lsort -index 0 [lmap row [dict get $own rows] {list [dict get $row label] [dict get $row pass] [dict get $row allowed]}]]
    }
} -result {{0 1 glitch_x d {data glitches, D rise, allowance} 0 glitch_x_allowance d {5.0 % or 0.05} 0 {{a 0 1} {b 1 1} {c 0 0} {d 0 0}}} {0 1 glitch_x d {data glitches, D rise, allowance} 0 glitch_x_allowance d {5.0 % or 0.05} 0 {{a 0 1} {b 1 1} {c 0 0} {d 0 0}}}}

test check-sequences-2 {sequences: within the allowance but past the own bound, and a garbled row or no row that fails} -body {
    lassign [egwatt::check::sequences "three data edges" three_x {{a 0.549 0.5} {b 1.0 1.0}}] own allowed
    list [dict get $own pass] [dict get $allowed pass] [dict get $own worst label] \
         [catch {egwatt::check::sequences "three data edges" three_x {{a 0.5 x}}} message] $message \
         [catch {egwatt::check::sequences "three data edges" three_x {}} message] $message
} -result {0 1 a 1 {comparison of '0.5' with 'x': not a number} 1 {three data edges: nothing to compare}}

test check-conclude-2 {a sequence past its own bound within the allowance: its rows with both verdicts, the own result missed, the allowance passed} -setup {
    namespace eval egwatt [list source [file join [file dirname [file dirname [file normalize [info script]]]] config corners.tcl]]
} -body {
    set saved $egwatt::build
    set egwatt::build [file join [tcltest::temporaryDirectory] conclude]
    set path [tcltest::makeFile "own:DFFHQNx1_ASAP7_75t_R/tt_0p70v_25c/glitch_d_rise_clk1_d0_qn1  low\n" pending_two]
    set results [egwatt::check::sequences "data glitches, D rise" glitch_d_rise_clk1_d0_qn1 {{a 0.549 0.5} {b 1.0 1.0}}]
    set status [catch {egwatt::check::conclude tt_0p70v_25c DFFHQNx1_ASAP7_75t_R lib.lib own $results $path} message]
    set text [egwatt::read_text [file join $egwatt::build reports own_tt_0p70v_25c_DFFHQNx1_ASAP7_75t_R.txt]]
    set egwatt::build $saved
    tcltest::removeFile pending_two
    tcltest::removeDirectory conclude
    set lines [split [string trimright $text \n] \n]
    list $status [regexp {^data glitches, D rise +MISS +worst a } [lindex $lines 1]] \
         [lindex $lines 2] [regexp {^data glitches, D rise, allowance +pass +worst a } [lindex $lines 3]] \
         [lrange $lines 5 6]
} -result {0 1 {  listed in signoff/pending: low} 1 {{  a                                                    MISS     0.5490 against    0.5000   +9.800%  +0.0490  allowed} {  b                                                    pass     1.0000 against    1.0000   +0.000%  +0.0000  allowed}}}

# ----------------------------------------------------------------------
# Data glitches
# ----------------------------------------------------------------------

test check-glitch-1 {flop glitches: from the states whose data gives the stored value, the edge, its return, the clock fall} -body {
    lmap glitch [egwatt::check::glitches_of [egwatt::cell DFFHQNx1_ASAP7_75t_R]] {
        lmap event $glitch {dict get $event label}
    }
} -result {{d_rise_clk1_d0_qn1 d_fall_clk1_d1_qn1 clk_fall_clk1_d0_qn1} {d_fall_clk1_d1_qn0 d_rise_clk1_d0_qn0 clk_fall_clk1_d1_qn0}}

test check-glitch-2 {glitches of every cell of the cell list: flops only} -body {
    lmap name [dict keys $egwatt::cells] {
        list $name [llength [egwatt::check::glitches_of [egwatt::cell $name]]]
    }
} -result {{DFFHQNx1_ASAP7_75t_R 2} {DFFHQNx3_ASAP7_75t_R 2} {SDFHx1_ASAP7_75t_R 24} {DHLx1_ASAP7_75t_R 0} {DLLx2_ASAP7_75t_R 0} {ICGx1_ASAP7_75t_R 0}}

test check-glitch-8 {a clock fall after a returning edge is found by label, and read as a term at its clock slew} -body {
    set cell [egwatt::cell DFFHQNx1_ASAP7_75t_R]
    set held {terms {{d_fall_clk1_d1_qn1 1} {clk_fall_clk1_d0_qn1_after_d_fall 1 160.0} {clk_fall_clk1_d0_qn1_longest -1 160.0}}}
    list [dict get [egwatt::check::event_of $cell clk_fall_clk1_d0_qn1_after_d_fall] via label] \
         [dict get [egwatt::check::event_of $cell clk_fall_clk1_d0_qn1_longest] read] \
         [lmap term [egwatt::check::held_terms $cell $held] {list [dict get [lindex $term 0] label] {*}[lrange $term 1 2]}]
} -result {d_fall_clk1_d1_qn1 longest {{d_fall_clk1_d1_qn1 1 {}} {clk_fall_clk1_d0_qn1_after_d_fall 1 160.0} {clk_fall_clk1_d0_qn1_longest -1 160.0}}}

test check-glitch-7 {a cell without glitches runs neither glitch check} -body {
    lmap name {ICGx1_ASAP7_75t_R DHLx1_ASAP7_75t_R DLLx2_ASAP7_75t_R} {
        set cell [egwatt::cell $name]
        list [egwatt::check::data_glitches {name c vdd 0.7} $cell {} {}] \
             [egwatt::check::repeated_glitches {name c vdd 0.7} $cell {} {}]
    }
} -result {{{} {}} {{} {}} {{} {}}}

# Stubbed charge and energy: a row's charge counts its edges, its energy
# names them, so that each row shows the edges it runs and their slews.
proc stub_sequences {} {
    rename egwatt::check::sequence_charge saved_charge
    rename egwatt::check::sequence_energy saved_energy
    proc egwatt::check::sequence_charge {cell_group model edges load} { llength $edges }
    proc egwatt::check::sequence_energy {corner cell model edges load label} {
        set ::stub_edges($label) [lmap edge $edges {list [dict get [lindex $edge 0] label] [format %g [lindex $edge 1]]}]
        return [llength $edges]
    }
}

proc unstub_sequences {} {
    rename egwatt::check::sequence_charge {}
    rename egwatt::check::sequence_energy {}
    rename saved_charge egwatt::check::sequence_charge
    rename saved_energy egwatt::check::sequence_energy
    array unset ::stub_edges
}

proc stub_model {} {
    set held {load 0.72 slews {5 20 40 320}}
    return [dict create held [dict create D [dict create {(CLK * QN)} [dict create fall $held rise $held] \
                                                 {(CLK * !QN)} [dict create fall $held rise $held]]]]
}

test check-glitch-9 {repeated glitches: one, three and four data edges from both states at the middle check slew, each sequence on its own and against the allowance} -setup stub_sequences -body {
    set results [egwatt::check::repeated_glitches {name c vdd 0.7} [egwatt::cell DFFHQNx1_ASAP7_75t_R] [stub_model] {}]
    list [lmap result $results {dict get $result pending}] [lmap result $results {
        if {![dict exists $result listed]} { continue }
        list [dict get $result name] [lmap row [dict get $result rows] {
            list [dict get $row label] [dict get $row value] $::stub_edges([dict get $row label])
        }]
    }]
} -cleanup unstub_sequences -result {{one_d_rise_clk1_d0_qn1 one_d_rise_clk1_d0_qn1_allowance three_d_rise_clk1_d0_qn1 three_d_rise_clk1_d0_qn1_allowance four_d_rise_clk1_d0_qn1 four_d_rise_clk1_d0_qn1_allowance one_d_fall_clk1_d1_qn0 one_d_fall_clk1_d1_qn0_allowance three_d_fall_clk1_d1_qn0 three_d_fall_clk1_d1_qn0_allowance four_d_fall_clk1_d1_qn0 four_d_fall_clk1_d1_qn0_allowance} {{{one data edge, D rise from (CLK * !D * QN)} {{one_d_rise_clk1_d0_qn1_s28.2843 2 {{d_rise_clk1_d0_qn1 28.2843} {clk_fall_clk1_d1_qn1 28.2843}}}}} {{three data edges, D rise from (CLK * !D * QN)} {{three_d_rise_clk1_d0_qn1_s28.2843 4 {{d_rise_clk1_d0_qn1 28.2843} {d_fall_clk1_d1_qn1 28.2843} {d_rise_clk1_d0_qn1 28.2843} {clk_fall_clk1_d1_qn1 28.2843}}}}} {{four data edges, D rise from (CLK * !D * QN)} {{four_d_rise_clk1_d0_qn1_s28.2843 5 {{d_rise_clk1_d0_qn1 28.2843} {d_fall_clk1_d1_qn1 28.2843} {d_rise_clk1_d0_qn1 28.2843} {d_fall_clk1_d1_qn1 28.2843} {clk_fall_clk1_d0_qn1 28.2843}}}}} {{one data edge, D fall from (CLK * D * !QN)} {{one_d_fall_clk1_d1_qn0_s28.2843 2 {{d_fall_clk1_d1_qn0 28.2843} {clk_fall_clk1_d0_qn0 28.2843}}}}} {{three data edges, D fall from (CLK * D * !QN)} {{three_d_fall_clk1_d1_qn0_s28.2843 4 {{d_fall_clk1_d1_qn0 28.2843} {d_rise_clk1_d0_qn0 28.2843} {d_fall_clk1_d1_qn0 28.2843} {clk_fall_clk1_d0_qn0 28.2843}}}}} {{four data edges, D fall from (CLK * D * !QN)} {{four_d_fall_clk1_d1_qn0_s28.2843 5 {{d_fall_clk1_d1_qn0 28.2843} {d_rise_clk1_d0_qn0 28.2843} {d_fall_clk1_d1_qn0 28.2843} {d_rise_clk1_d0_qn0 28.2843} {clk_fall_clk1_d1_qn0 28.2843}}}}}}}

# On slews {5 20 40 320} the check points are 10, 28.28 and 113.1 ps.
test check-glitch-10 {data glitches: equal and unequal pairs, and the two data edges at unequal slews with the clock at the middle check point} -setup stub_sequences -body {
    set results [egwatt::check::data_glitches {name c vdd 0.7} [egwatt::cell DFFHQNx1_ASAP7_75t_R] [stub_model] {}]
    set own [lindex $results 0]
    list [llength $results] [dict get $own name] [dict get $own pending] [dict get [lindex $results 1] pending] \
        [llength [dict get $own rows]] [lmap label [lrange [lmap row [dict get $own rows] {dict get $row label}] end-1 end] {
            list $label $::stub_edges($label)
        }]
} -cleanup unstub_sequences -result {4 {data glitches, D rise from (CLK * !D * QN)} glitch_d_rise_clk1_d0_qn1 glitch_d_rise_clk1_d0_qn1_allowance 13 {{glitch_d_rise_clk1_d0_qn1_d250_b20_c28.2843 {{d_rise_clk1_d0_qn1 250} {d_fall_clk1_d1_qn1 20} {clk_fall_clk1_d0_qn1 28.2843}}} {glitch_d_rise_clk1_d0_qn1_d20_b250_c28.2843 {{d_rise_clk1_d0_qn1 20} {d_fall_clk1_d1_qn1 250} {clk_fall_clk1_d0_qn1 28.2843}}}}}

# At 0.7 V: D rises at 50 ps over 62.5 ps (50 ps slew), falls at 400 ps
# the same, CLK falls at 900 ps over 12.5 ps (10 ps slew).
test check-glitch-3 {sequence sources: one pin with two edges, the clock with one} -body {
    set cell [egwatt::cell DFFHQNx1_ASAP7_75t_R]
    lassign [lindex [egwatt::check::glitches_of $cell] 0] first back clock
    split [egwatt::check::sequence_sources $cell [list [list $first 50 50] [list $back 50 400] [list $clock 10 900]] 0.7] \n
} -result {{vCLK CLK 0 pwl(0 0.7 900p 0.7 912.5p 0)} {vD D 0 pwl(0 0 50p 0 112.5p 0.7 400p 0.7 462.5p 0)}}

# On charged_probe.lib, from (CLK * !D * QN) at data 50 ps and clock
# 10 ps: D rise (CLK * QN) 0.11 + 0.055 / 2 = 0.1375, D fall (CLK * QN)
# 0.13 + 0.065 / 2 = 0.1625, CLK fall (!D * QN) 1.84 + 0.46 / 3 =
# 1.993333, 2.293333 in all. The mirror from (CLK * D * !QN) at data 10
# ps and clock 50 ps: D fall (CLK * !QN) 0.152 + 0.038 / 3, D rise
# (CLK * !QN) 0.136 + 0.034 / 3, CLK fall (D * !QN) 1.3 + 0.65 / 2, 1.937.
test check-glitch-4 {what the written groups charge a glitch, slews in both orders} -body {
    set cell [egwatt::cell DFFHQNx1_ASAP7_75t_R]
    set group [egwatt::check::read_cell [file join $cases charged_probe.lib] DFFHQNx1_ASAP7_75t_R]
    set model [egwatt::read_text [file join $cases charged_probe.dict]]
    lassign [egwatt::check::glitches_of $cell] rising falling
    lmap {glitch data clock} [list $rising 50 10 $falling 10 50] {
        lassign $glitch first back edge
        format %.6f [egwatt::check::sequence_charge $group $model \
                         [list [list $first $data] [list $back $data] [list $edge $clock]] 0.72]
    }
} -result {2.293333 1.937000}

test check-glitch-5 {a sequence whose edge does not follow the one before fails before any run} -body {
    set cell [egwatt::cell DFFHQNx1_ASAP7_75t_R]
    lassign [lindex [egwatt::check::glitches_of $cell] 0] first back clock
    egwatt::check::sequence_energy {name c vdd 0.7} $cell {leakage {}} \
        [list [list $first 20] [list $clock 20]] 0.72 glitch_x
} -returnCodes error -result {glitch_x: clk_fall_clk1_d0_qn1 does not follow d_rise_clk1_d0_qn1}

# A glitch at 20 ps with the run stubbed. The edges lie at 50, 1206.376
# and 2362.753 ps (longest window 1156.376 ps), the windows open 10 ps
# before them and the last closes at 3509.129 ps. VDD gives 0.035, 0.07
# and 0.7 fJ (charges of -5e-17, -1e-16 and -1e-15 C at 0.7 V). The
# states draw 1e5 pW (CLK * !D * QN) up to 62.5 ps and again from 1218.876
# to 2375.253 ps, 2e5 pW (CLK * D * QN) between, and 3e5 pW (!CLK * !D *
# QN) to the close: 0.00225 + 0.231275 + 0.115638 + 0.340163 fJ. QN
# holds, so no C V^2 is taken: 0.805 - 0.689326 = 0.115674 fJ.
proc stubbed_glitch {values} {
    set cell [egwatt::cell DFFHQNx1_ASAP7_75t_R]
    lassign [lindex [egwatt::check::glitches_of $cell] 0] first back clock
    set model {leakage {{(CLK * !D * QN)} {total_pw 1e5} {(CLK * D * QN)} {total_pw 2e5}
                        {(!CLK * !D * QN)} {total_pw 3e5}} step {step_ps 1.0}}
    set saved {}
    foreach name {egwatt::prepare_netlist egwatt::bench::event_nodeset egwatt::deck_fields egwatt::render_deck
                  egwatt::session::use egwatt::session::run_bench egwatt::measure::value} {
        rename $name ${name}_saved
        lappend saved $name
    }
    proc egwatt::prepare_netlist {args} { return /cell.sp }
    proc egwatt::bench::event_nodeset {args} { return /state.ic }
    proc egwatt::deck_fields {args} { return {} }
    proc egwatt::render_deck {args} { return deck }
    proc egwatt::session::use {args} {}
    proc egwatt::session::run_bench {args} { return record }
    proc egwatt::measure::value {record label name} { dict get $::stub_values $name }
    set ::stub_values $values
    set status [catch {egwatt::check::sequence_energy {name c vdd 0.7 model_file /m} $cell $model \
                           [list [list $first 20] [list $back 20] [list $clock 20]] 0.72 g} result]
    foreach name $saved {
        rename $name {}
        rename ${name}_saved $name
    }
    return [list $status [expr {$status ? $result : [format %.6f $result]}]]
}

set glitch_values {q1 -5e-17 q2 -1e-16 q3 -1e-15 tin1 62.5e-12 tin2 1218.87625e-12 tin3 2375.2525e-12
                   at1_qn 0.7 at2_qn 0.7 end_qn 0.7}

test check-sequence-1 {a sequence's energy: VDD energy less the leakage of each state for its span} -body {
    stubbed_glitch $glitch_values
} -result {0 0.115674}

test check-sequence-2 {an output off its level after a middle edge fails} -body {
    stubbed_glitch [dict replace $glitch_values at2_qn 0.05]
} -result {1 {g: QN is at 0.05 V after d_fall_clk1_d1_qn1, expected 0.7 V}}

test check-glitch-6 {drive lines of a three-edge sequence: a charge and a 50 % point per edge, outputs between edges} -setup {
    rename egwatt::session::send saved_send
    proc egwatt::session::send {lines where} { set ::sent $lines; return {} }
} -body {
    egwatt::check::drive_sequence {label g step 1.0 vdd 0.7 end 1200.0 opens {10 400 900} close 1190.0
        pins {d d clk} edges {rise fall fall} outputs qn} where
    set ::sent
} -cleanup {
    rename egwatt::session::send {}
    rename saved_send egwatt::session::send
} -result {{tran 1p 1200p 0 1p} {meas tran q1 integ i(vdd) from=10p to=400p} {meas tran tin1 when v(d)=0.35 rise=1} {meas tran at1_qn find v(qn) at=400p} {meas tran q2 integ i(vdd) from=400p to=900p} {meas tran tin2 when v(d)=0.35 fall=1} {meas tran at2_qn find v(qn) at=900p} {meas tran q3 integ i(vdd) from=900p to=1190p} {meas tran tin3 when v(clk)=0.35 fall=1} {meas tran end_qn find v(qn) at=1199.5p} {let timepoints = length(time)} {let least = 1200} {let simulated = time[length(time) - 1]} {print timepoints} {print least} {print simulated} {destroy all}}

# conclude with a pending list of own rows; the check of row r misses
# at 5.2 % and passes at 4.9 %
namespace eval egwatt [list source [file join [file dirname [file dirname [file normalize [info script]]]] config corners.tcl]]
set own_key own:DFFHQNx1_ASAP7_75t_R/tt_0p70v_25c/three_d_rise_clk1_d0_qn1

proc conclude_with {pending value} {
    set saved $egwatt::build
    set egwatt::build [tcltest::makeDirectory conclude_pending]
    set path [tcltest::makeFile $pending pending_own]
    set result [dict replace [egwatt::check::compare "three data edges" [list [list r $value 1.0]] 5.0 0.01] \
                    listed 1 pending three_d_rise_clk1_d0_qn1]
    set status [catch {egwatt::check::conclude tt_0p70v_25c DFFHQNx1_ASAP7_75t_R lib.lib own [list $result] $path} message]
    set report [file join $egwatt::build reports own_tt_0p70v_25c_DFFHQNx1_ASAP7_75t_R.txt]
    set text [expr {[file exists $report] ? [egwatt::read_text $report] : ""}]
    set egwatt::build $saved
    tcltest::removeFile pending_own
    tcltest::removeDirectory conclude_pending
    return [list $status $message [lsearch -inline [split $text \n] "*listed in signoff/pending*"]]
}

test check-pending-1 {a listed check that misses and stands on the list passes, with its reason printed} -body {
    lrange [conclude_with "# own\n$own_key  charged high\n" 1.052] 0 2
} -match glob -result {0 * {  listed in signoff/pending: charged high}}

test check-pending-2 {a listed check that misses with no row fails} -body {
    lrange [conclude_with "own:DFFHQNx1_ASAP7_75t_R/ss_0p63v_125c/three_d_rise_clk1_d0_qn1  charged high\nown:DFFHQNx1_ASAP7_75t_R/tt_0p70v_25c/three_d_rise_clk1_d0_qn1_allowance  charged high\n" 1.052] 0 1
} -result {1 {own checks missed at tt_0p70v_25c for DFFHQNx1_ASAP7_75t_R: three data edges (own:DFFHQNx1_ASAP7_75t_R/tt_0p70v_25c/three_d_rise_clk1_d0_qn1 has no row in signoff/pending)}}

test check-pending-3 {a listed check that passes with a row fails} -body {
    lrange [conclude_with "$own_key  charged high\n" 1.049] 0 1
} -result {1 {own checks missed at tt_0p70v_25c for DFFHQNx1_ASAP7_75t_R: three data edges (own:DFFHQNx1_ASAP7_75t_R/tt_0p70v_25c/three_d_rise_clk1_d0_qn1 passes, so its row in signoff/pending must be removed)}}

test check-pending-4 {own rows: garbled, without a reason, twice, an unknown cell or corner, a sequence of no listed kind or of no event; a missing list} -body {
    set messages {}
    foreach text [list "own:x/c  reason\n" "$own_key\n" "$own_key  a\n$own_key  b\n" \
                      "own:DFFHQNx9/tt_0p70v_25c/three_d_rise_clk1_d0_qn1  a\n" \
                      "own:DFFHQNx1_ASAP7_75t_R/nokit_tt/three_d_rise_clk1_d0_qn1  a\n" \
                      "own:DFFHQNx1_ASAP7_75t_R/tt_0p70v_25c/armed_cycles  a\n" \
                      "own:DFFHQNx1_ASAP7_75t_R/tt_0p70v_25c/five_d_rise_clk1_d0_qn1  a\n" \
                      "own:DFFHQNx1_ASAP7_75t_R/tt_0p70v_25c/three_d_rise_clk1_d0_qn9_allowance  a\n" \
                      "own:DFFHQNx1_ASAP7_75t_R/tt_0p70v_25c/glitch_d_rise_clk1_d0_qn1_allowance  a\n"] {
        set path [tcltest::makeFile $text pending_rows]
        if {[catch {egwatt::check::read_pending $path} message]} {
            lappend messages [string map [list $path P] $message]
        } else {
            lappend messages [dict keys $message]
        }
        tcltest::removeFile pending_rows
    }
    catch {egwatt::check::read_pending [file join [tcltest::temporaryDirectory] no_such_pending]} message
    lappend messages [file tail [lindex $message 2]]
} -result {{P:1: own row 'own:x/c  reason' is not 'own:CELL/CORNER/CHECK  reason'} {P:1: own row own:DFFHQNx1_ASAP7_75t_R/tt_0p70v_25c/three_d_rise_clk1_d0_qn1 gives no reason} {P:2: own row own:DFFHQNx1_ASAP7_75t_R/tt_0p70v_25c/three_d_rise_clk1_d0_qn1 appears twice} {P:1: own row own:DFFHQNx9/tt_0p70v_25c/three_d_rise_clk1_d0_qn1 names no defined cell and corner} {P:1: own row own:DFFHQNx1_ASAP7_75t_R/nokit_tt/three_d_rise_clk1_d0_qn1 names no defined cell and corner} {P:1: own row own:DFFHQNx1_ASAP7_75t_R/tt_0p70v_25c/armed_cycles names no sequence that may stand on the list} {P:1: own row own:DFFHQNx1_ASAP7_75t_R/tt_0p70v_25c/five_d_rise_clk1_d0_qn1 names no sequence that may stand on the list} {P:1: own row own:DFFHQNx1_ASAP7_75t_R/tt_0p70v_25c/three_d_rise_clk1_d0_qn9_allowance names no sequence that may stand on the list} own:DFFHQNx1_ASAP7_75t_R/tt_0p70v_25c/glitch_d_rise_clk1_d0_qn1_allowance no_such_pending}

test check-pending-5 {the project's pending list: the rise and fall and the rise, fall and rise from (CLK * !D * QN) at every release corner} -body {
    set rows [egwatt::check::read_pending [file join [file dirname [file dirname [file normalize [info script]]]] signoff pending]]
    lmap corner [egwatt::corner_set release] {
        list [dict exists $rows own:DFFHQNx1_ASAP7_75t_R/$corner/glitch_d_rise_clk1_d0_qn1] \
             [dict exists $rows own:DFFHQNx1_ASAP7_75t_R/$corner/three_d_rise_clk1_d0_qn1]
    }
} -result {{1 1} {1 1} {1 1} {1 1} {1 1}}

rename lookup {}
rename verdict {}

cleanupTests
