# ----------------------------------------------------------------------
# block.test      block power weighting, reports and listed misses
# ----------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

# the package, also when this file runs in its own interpreter
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require egwatt

proc case_path {name} {
    return [file join [testsDirectory] cases $name]
}

proc case_text {name} {
    return [egwatt::read_text [case_path $name]]
}

proc tables {} {
    return [egwatt::block::library_tables [case_path block_tables.lib] DFFHQNx1_ASAP7_75t_R]
}

proc garbled_tables {map} {
    set path [makeFile [string map $map [case_text block_tables.lib]] block_garbled.lib]
    return [egwatt::block::library_tables $path DFFHQNx1_ASAP7_75t_R]
}

proc report {name} {
    egwatt::block::parse_report [case_text block_$name.rpt] u1 qn report
}

proc record {name {map {}}} {
    set record [egwatt::measure::parse [string map $map [case_text block_${name}_tt.out]]]
    dict set record bench block_$name
    return $record
}

# ----------------------------------------------------------------------
# Weighting, against a hand calculation on block_tables.lib
# ----------------------------------------------------------------------

# Slews: CLK 20 ps both ways, D 25 ps rising and 15 ps falling, at
# which the 2x1 tables read -0.3 + 0.75 * 0.2 = -0.15 (D rise, CLK * !QN)
# and 0.2 + 0.25 * 0.4 = 0.3 (D fall, CLK * QN), and CLK rise of
# D * !QN reads 1.2. QN arcs at 20 ps and 1.5 fF read 13 rising and
# 23 falling. A period is 1000 ps, so 1 fJ a period is 1 uW.
set divider_slews {CLK {rise 20 fall 20} D {rise 25 fall 15}}
set held_slews    {CLK {rise 20 fall 20} D {rise 20 fall 20}}

test block-tables-1 {small table set read} -body {
    set tables [tables]
    list [llength [dict get $tables groups]] [dict get $tables capacitance D] \
        [dict get $tables arcs QN fall values] [dict get $tables leakage]
} -result {8 {capacitance 0.6 rise_capacitance 0.6 fall_capacitance 0.55} {{20.0 22.0} {24.0 26.0}} {{(!CLK * D * !QN)} 100 {(!CLK * D * QN)} 120}}

# divider visits: 0.5 * (0.25 + 0.5) CLK rises, 0.5 * (5 + 6) CLK falls,
# 0.5 * (-0.15 + 0.3) D edges, 0.5 * (13 + 23) QN arcs = 23.95
test block-weight-1 {divider weighted by its visited states} -body {
    set result [egwatt::block::visited_weighting [tables] [egwatt::block::case divide_by_2] \
                    $divider_slews 1.5 CLK]
    list [format %.6f [dict get $result total]] \
         [lmap {pin part} [dict get $result pins] {format "%s %.6f" $pin $part}]
} -result {23.950000 {{CLK 5.875000} {D 0.075000} {QN 18.000000}}}

# every group at a chance of 0.25: CLK 2 x 0.25 x (1.6 + 3.5 + 2.625
# + 3.25) = 5.4875, D 1 x 0.25 x (0.75 + 1.0 + 0.1 + 0.125) = 0.49375,
# QN arcs 18, sum 23.98125
test block-weight-2 {divider weighted as OpenSTA weighs it} -body {
    set result [egwatt::block::independent_weighting [tables] [egwatt::block::case divide_by_2] \
                    $divider_slews 1.5 CLK]
    list [format %.6f [dict get $result total]] \
         [lmap {pin part} [dict get $result pins] {format "%s %.6f" $pin $part}]
} -result {23.981250 {{CLK 5.487500} {D 0.493750} {QN 18.000000}}}

# held D high, QN low: CLK rise 1.2 and fall 2.0 of D * !QN, both ways
test block-weight-3 {held flop, both weightings} -body {
    set case [egwatt::block::case held]
    list [format %.6f [dict get [egwatt::block::visited_weighting [tables] $case $held_slews 1.0 CLK] total]] \
         [format %.6f [dict get [egwatt::block::independent_weighting [tables] $case $held_slews 1.0 CLK] total]]
} -result {3.200000 3.200000}

# 0.5 x 1.5 fF x 0.49 V^2 x 1 transition a period
test block-weight-4 {switching of the qn net} -body {
    format %.6f [egwatt::block::switching [egwatt::block::case divide_by_2] QN 1.5 0.7]
} -result 0.367500

test block-weight-5 {visited group missing} -body {
    egwatt::block::visited_weighting [garbled_tables {"(CLK * QN)" "(CLK * D)"}] \
        [egwatt::block::case divide_by_2] $divider_slews 1.5 CLK
} -returnCodes error -result {library has 0 internal_power groups of pin D with when (CLK * QN), expected one}

test block-weight-6 {group written twice} -body {
    egwatt::block::visited_weighting [garbled_tables {"(!D * !QN)" "(D * QN)"}] \
        [egwatt::block::case divide_by_2] $divider_slews 1.5 CLK
} -returnCodes error -result {library has 2 internal_power groups of pin CLK with when (D * QN), expected one}

test block-weight-7 {when matched by level, not by spelling} -body {
    set result [egwatt::block::visited_weighting [garbled_tables {"(D * QN)" "(QN*D)"}] \
                    [egwatt::block::case divide_by_2] $divider_slews 1.5 CLK]
    format %.6f [dict get $result total]
} -result 23.950000

test block-weight-8 {slew of a visited pin missing} -body {
    egwatt::block::visited_weighting [tables] [egwatt::block::case divide_by_2] \
        {CLK {rise 20 fall 20}} 1.5 CLK
} -returnCodes error -result {no rise slew of pin D}

test block-weight-9 {group without a when} -body {
    garbled_tables {{when : "(!D * QN)";} {}}
} -returnCodes error -match glob -result {*internal_power group of pin CLK has no when}

test block-weight-10 {garbled table value} -body {
    garbled_tables {"3.0" "3.O"}
} -returnCodes error -result {not a number: '3.O'}

# ----------------------------------------------------------------------
# OpenSTA report
# ----------------------------------------------------------------------

test block-report-1 {held flop report} -body {
    set result [report held]
    list [dict get $result internal_w] [dict get $result switching_w] [dict get $result leakage_w] \
        [dict get $result load_ff] [dict get $result slew CLK] [dict get $result activity D duty]
} -result {1.216228e-06 0.000000e+00 1.617345e-10 1.0 {rise 20.000000 fall 20.000000} 1.000}

test block-report-2 {divider report, larger end of the load range} -body {
    set result [report divide_by_2]
    list [dict get $result internal_w] [dict get $result switching_w] [dict get $result load_ff] \
        [dict get $result activity QN density]
} -result {2.300507e-06 3.827040e-07 1.5621 1.00000e+09}

test block-report-3 {load range in the other order} -body {
    set text [string map {"Total capacitance: 1.5471-1.5621" "Total capacitance: 1.5621-1.5471"} \
                  [case_text block_divide_by_2.rpt]]
    dict get [egwatt::block::parse_report $text u1 qn report] load_ff
} -result 1.5621

test block-report-4 {power row missing} -body {
    set text [case_text block_held.rpt]
    regsub {\n[^\n]* u1\n?$} $text "\n" text
    egwatt::block::parse_report $text u1 qn report
} -returnCodes error -result {report: no power row for u1}

test block-report-5 {garbled number in the power row} -body {
    set text [string map {1.216228e-06 1.2l6228e-06} [case_text block_held.rpt]]
    egwatt::block::parse_report $text u1 qn report
} -returnCodes error -match glob -result {report: cannot read power line ' 1.2l6228e-06 *'}

test block-report-6 {unknown line before the net report} -body {
    egwatt::block::parse_report "Warning: no clocks\n[case_text block_held.rpt]" u1 qn report
} -returnCodes error -result {report: cannot read line 'Warning: no clocks'}

test block-report-7 {net report without its total} -body {
    set text [case_text block_divide_by_2.rpt]
    regsub {\n Total capacitance: [^\n]*} $text "" text
    egwatt::block::parse_report $text u1 qn report
} -returnCodes error -result {report: no total capacitance of net qn}

test block-report-8 {parts that do not add up to the total} -body {
    set text [string map {2.300507e-06 2.400507e-06} [case_text block_divide_by_2.rpt]]
    egwatt::block::parse_report $text u1 qn report
} -returnCodes error -match glob -result {report: power parts add to 2.783* W, the total is * W}

test block-report-9 {empty output} -body {
    egwatt::block::parse_report "" u1 qn report
} -returnCodes error -result {report: no activity lines}

test block-report-10 {power report twice} -body {
    set text [case_text block_held.rpt]
    egwatt::block::parse_report "$text\nbegin power\n" u1 qn report
} -returnCodes error -result {report: power report out of place}

test block-report-11 {net report of another net} -body {
    set text [string map {"Net qn" "Net n1"} [case_text block_held.rpt]]
    egwatt::block::parse_report $text u1 qn report
} -returnCodes error -result {report: cannot read net line 'Net n1'}

# ----------------------------------------------------------------------
# What OpenSTA is given, and what it saw
# ----------------------------------------------------------------------

test block-given-1 {held port by its level} -body {
    set variables [egwatt::block::sta_variables held probe.lib]
    list [dict get $variables top] [dict get $variables held_ports] [dict get $variables loop_activity] \
        [file tail [dict get $variables netlist]]
} -result {one_flop {d 1} {} one_flop.v}

test block-given-2 {loop nets by a global activity} -body {
    set variables [egwatt::block::sta_variables divide_by_2 probe.lib]
    list [dict get $variables top] [dict get $variables held_ports] [dict get $variables loop_activity]
} -result {divide_by_2 {} {1 0.5}}

test block-given-3 {unknown case} -body {
    egwatt::block::sta_variables divider probe.lib
} -returnCodes error -result {unknown block case 'divider' (defined: held, divide_by_2)}

# The divider's qn net: 1 fF of wire and the D pin's 0.6 fF.
test block-confirm-1 {divider as given} -body {
    egwatt::block::confirm_sta [dict replace [report divide_by_2] load_ff 1.6] \
        [egwatt::block::case divide_by_2] [tables] sta
} -result 1.6

test block-confirm-2 {ideal clock read at zero slew} -body {
    set result [report held]
    dict set result slew CLK rise 0.000000
    egwatt::block::confirm_sta $result [egwatt::block::case held] [tables] sta
} -returnCodes error -result {sta: CLK rise slew is 0.000000 ps, expected 20.0 ps}

test block-confirm-3 {held port at the wrong level} -body {
    set result [report held]
    dict set result activity D duty 0.000
    egwatt::block::confirm_sta $result [egwatt::block::case held] [tables] sta
} -returnCodes error -result {sta: D has activity 0.00000e+00 /s, duty 0.000, expected 0 /s, duty 1}

test block-confirm-4 {loop nets left at no activity} -body {
    set result [dict replace [report divide_by_2] load_ff 1.6]
    dict set result activity QN density 0.00000e+00
    egwatt::block::confirm_sta $result [egwatt::block::case divide_by_2] [tables] sta
} -returnCodes error -result {sta: QN has activity 0.00000e+00 /s, duty 0.500, expected 1e+09 /s, duty 0.5}

test block-confirm-5 {D pin left off the qn net} -body {
    egwatt::block::confirm_sta [report divide_by_2] [egwatt::block::case divide_by_2] [tables] sta
} -returnCodes error -result {sta: qn net carries 1.5621 fF, expected 1.6 fF}

# ----------------------------------------------------------------------
# ngspice figures
# ----------------------------------------------------------------------

test block-timeline-1 {measured span and samples} -body {
    set times [egwatt::block::timeline]
    list [dict get $times run_from] [dict get $times run_to] [lrange [dict get $times samples] 0 1] \
        [lindex [dict get $times samples] end] [dict get $times stopped_from] \
        [dict get $times stopped_to] [dict get $times pulses]
} -result {1250.0 11250.0 {1250.0 1775.0} 10775.0 12250.0 14250.0 11}

# qrun -1.67150e-14 C over 10 ns at 0.7 V is 1.170050 uW, qstopped
# -5.06244e-19 C over 2 ns is 0.000177 uW
test block-spice-1 {held flop figures} -body {
    set result [egwatt::block::spice_figures [record held] held 0.7]
    list [format %.6f [dict get $result run_uw]] [format %.6f [dict get $result stopped_uw]] \
        [format %.6f [dict get $result dynamic_uw]] [dict get $result final_qn]
} -result {1.170050 0.000177 1.169873 0}

test block-spice-2 {divider figures} -body {
    set result [egwatt::block::spice_figures [record divide_by_2] divide_by_2 0.7]
    list [format %.6f [dict get $result run_uw]] [dict get $result final_qn]
} -result {2.433522 1}

test block-spice-3 {held QN that moved} -body {
    egwatt::block::spice_figures [record held {"1.090486e-07" "6.990486e-01"}] held 0.7
} -returnCodes error -result {ngspice held: QN is 1 after measured clock rise 5, expected 0}

test block-spice-4 {divider that missed a toggle} -body {
    egwatt::block::spice_figures [record divide_by_2 {"qn7                 =  1.281681e-06" "qn7 = 6.999881e-01"}] divide_by_2 0.7
} -returnCodes error -result {ngspice divide_by_2: QN is 1 after measured clock rise 7, expected 0}

test block-spice-5 {QN between the rails} -body {
    egwatt::block::spice_figures [record divide_by_2 {"qn3                 =  1.281658e-06" "qn3 = 0.35"}] divide_by_2 0.7
} -returnCodes error -result {ngspice divide_by_2: QN is at 0.35 V at sample 3, between the rails}

test block-spice-6 {clock slew other than 20 ps} -body {
    egwatt::block::spice_figures [record held {"2.000000e-11 targ" "2.500000e-11 targ"}] held 0.7
} -returnCodes error -result {ngspice held: clock slew is 25.000 ps, expected 20.0 ps}

test block-spice-7 {supply charge missing} -body {
    egwatt::block::spice_figures [record held {"qrun    " "qrum    "}] held 0.7
} -returnCodes error -result {block_held point held: measure qrun is missing}

test block-spice-8 {failed measure} -body {
    set text [case_text block_held_tt.out]
    regsub -line {^qstopped .*$} $text { meas tran qstopped integ i(vdd) from=12250p to=14250p failed!} text
    set record [egwatt::measure::parse $text]
    dict set record bench block_held
    egwatt::block::spice_figures $record held 0.7
} -returnCodes error -result {block_held point held: measure qstopped failed}

test block-spice-9 {stopped span QN that moved} -body {
    egwatt::block::spice_figures [record held {"qn_stopped_to       =  1.093835e-07" "qn_stopped_to = 0.7"}] held 0.7
} -returnCodes error -result {ngspice held: QN is at 0.7 V in the stopped span, expected 0}

# ----------------------------------------------------------------------
# The 10 % bound
# ----------------------------------------------------------------------

test block-bound-1 {just inside, OpenSTA high} -body {
    dict get [egwatt::block::error_of 1.0999 1.0 10.0] pass
} -result 1

test block-bound-2 {just past, OpenSTA high} -body {
    set result [egwatt::block::error_of 1.1001 1.0 10.0]
    list [format %.2f [dict get $result error_pct]] [dict get $result pass]
} -result {10.01 0}

test block-bound-3 {just inside, OpenSTA low} -body {
    dict get [egwatt::block::error_of 0.9001 1.0 10.0] pass
} -result 1

test block-bound-4 {just past, OpenSTA low} -body {
    set result [egwatt::block::error_of 0.8999 1.0 10.0]
    list [format %.2f [dict get $result error_pct]] [dict get $result pass]
} -result {-10.01 0}

test block-bound-5 {no ngspice power} -body {
    egwatt::block::error_of 1.0 0.0 10.0
} -returnCodes error -result {block power: ngspice dynamic power 0.0 uW is not positive}

test block-bound-6 {garbled figure} -body {
    egwatt::block::error_of 1.O 1.0 10.0
} -returnCodes error -result {block power comparison of '1.O' with '1.0': not a number}

# ----------------------------------------------------------------------
# Listed misses
# ----------------------------------------------------------------------

set pending_rows {block:divide_by_2/tt_0p70v_25c {OpenSTA 10.3 % high}}

test block-listed-1 {pass, not listed} -body {
    egwatt::block::verdict block:divide_by_2/ss_0p63v_125c 1 $pending_rows
} -result pass

test block-listed-2 {miss, not listed} -body {
    egwatt::block::verdict block:divide_by_2/ss_0p63v_125c 0 $pending_rows
} -result MISS

test block-listed-3 {miss, listed} -body {
    egwatt::block::verdict block:divide_by_2/tt_0p70v_25c 0 $pending_rows
} -result listed

test block-listed-4 {pass, listed} -body {
    egwatt::block::verdict block:divide_by_2/tt_0p70v_25c 1 $pending_rows
} -result STALE

test block-pending-1 {block rows read, other rows left} -body {
    egwatt::block::read_pending [makeFile {# pending
sample:liberty:ICGx1_ASAP7_75t_R/tt_0p70v_25c/present  not characterised yet
block:divide_by_2/tt_0p70v_25c   OpenSTA 2.683 uW against ngspice 2.433 uW
method:block_power               not built
} pending_good]
} -result {block:divide_by_2/tt_0p70v_25c {OpenSTA 2.683 uW against ngspice 2.433 uW}}

test block-pending-2 {pending list missing} -body {
    egwatt::block::read_pending [file join [temporaryDirectory] no_such_pending]
} -returnCodes error -match glob -result {pending list */no_such_pending is missing}

test block-pending-3 {row without a reason} -body {
    egwatt::block::read_pending [makeFile "block:divide_by_2/tt_0p70v_25c\n" pending_bare]
} -returnCodes error -match glob -result {*pending_bare:1: block row block:divide_by_2/tt_0p70v_25c gives no reason}

test block-pending-4 {row for a case that may not miss} -body {
    egwatt::block::read_pending [makeFile "block:held/tt_0p70v_25c  too high\n" pending_held]
} -returnCodes error -match glob -result {*pending_held:1: block case held has no known cause to miss by, so it cannot be listed}

test block-pending-5 {row for no case} -body {
    egwatt::block::read_pending [makeFile "block:divider/tt_0p70v_25c  too high\n" pending_typo]
} -returnCodes error -match glob -result {*pending_typo:1: block row block:divider/tt_0p70v_25c names no block case}

test block-pending-6 {row without a corner} -body {
    egwatt::block::read_pending [makeFile "block:divide_by_2  too high\n" pending_key]
} -returnCodes error -match glob -result {*pending_key:1: block row 'block:divide_by_2  too high' is not 'block:CASE/CORNER  reason'}

test block-pending-7 {row twice} -body {
    egwatt::block::read_pending [makeFile "block:divide_by_2/ss_0p63v_125c  high\nblock:divide_by_2/ss_0p63v_125c  high\n" pending_twice]
} -returnCodes error -match glob -result {*pending_twice:2: block row block:divide_by_2/ss_0p63v_125c appears twice}

cleanupTests
