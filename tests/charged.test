# ----------------------------------------------------------------------
# charged.test      OpenSTA charge per held state
# ----------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

# the package, also when this file runs in its own interpreter
set project [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $project tcl]
package require egwatt

# the check's own file, where the package does not load it
if {[info commands egwatt::charged::check] eq ""} {
    source [file join $project tcl egwatt charged.tcl]
}

# cell definitions
namespace eval egwatt [list source [file join $project config cells.tcl]]

proc case_path {name} {
    return [file join [testsDirectory] cases $name]
}

proc case_text {name} {
    return [egwatt::read_text [case_path $name]]
}

proc probe_model {} {
    return [case_text charged_probe.dict]
}

proc probe_cell {} {
    return [egwatt::check::read_cell [case_path charged_probe.lib] DFFHQNx1_ASAP7_75t_R]
}

proc probe_pins {} {
    return [egwatt::charged::cell_roles [egwatt::cell DFFHQNx1_ASAP7_75t_R] [probe_cell]]
}

# A copy of the probe library with one text replaced, in the temporary folder.
proc probe_library {name from to} {
    set text [case_text charged_probe.lib]
    if {[string first $from $text] < 0} {
        error "probe library has no '$from'"
    }
    return [makeFile [string map [list $from $to] $text] $name]
}

proc run_folder {name} {
    set folder [file join [makeDirectory charged] $name]
    file delete -force $folder
    return $folder
}

proc rows_of {result} {
    return [lmap row [dict get $result rows] {
        list [dict get $row label] [format %.4f [dict get $row value]]
    }]
}

# runs of the D/(!CLK * QN) state and the clock state of the stored reports
set clock_run [dict create label {CLK/(D * !QN)} kind event toggle CLK \
                   levels {D 1 QN 0} toggled {} free {} load 0.72 reference 2.40]
set data_run [dict create label {D/(!CLK * QN)} kind event toggle D \
                  levels {CLK 0 QN 1} toggled {} free {} load 0.72 reference 0.52]

# ----------------------------------------------------------------------
# Report reading
# ----------------------------------------------------------------------

test charged-report-1 {clock run report} -body {
    set report [egwatt::charged::parse_report [case_text charged_clk.rpt] u1 test]
    list [dict get $report internal_w] [dict get $report switching_w] \
         [dict get $report leakage_w] [dict get $report activity QN] \
         [dict get $report slew CLK] [dict get $report load]
} -result {2.400000e-06 0.000000e+00 1.640000e-10 {density 0.00000e+00 duty 0.000 origin user} {rise 20.000000 fall 20.000000} {QN 7.200000e-16}}

test charged-report-2 {power row missing} -body {
    set text [case_text charged_clk.rpt]
    regsub {\n[^\n]* u1\n} $text "\n" text
    egwatt::charged::parse_report $text u1 test
} -returnCodes error -result {test: no power row for u1}

test charged-report-3 {garbled number in the power row} -body {
    set text [string map {2.400000e-06 2.4O0000e-06} [case_text charged_clk.rpt]]
    egwatt::charged::parse_report $text u1 test
} -returnCodes error -result {test: cannot read line ' 2.4O0000e-06 0.000000e+00 1.640000e-10 2.400164e-06 u1'}

test charged-report-4 {garbled activity line} -body {
    set text [string map {"0.000 user" "O.000 user"} [case_text charged_clk.rpt]]
    egwatt::charged::parse_report $text u1 test
} -returnCodes error -result {test: cannot read line 'activity u1/QN 0.00000e+00 O.000 user'}

test charged-report-5 {empty output} -body {
    egwatt::charged::parse_report "" u1 test
} -returnCodes error -result {test: no power row for u1}

test charged-report-6 {stray line} -body {
    egwatt::charged::parse_report "[case_text charged_clk.rpt]No paths found.\n" u1 test
} -returnCodes error -result {test: cannot read line 'No paths found.'}

test charged-report-7 {power row of another instance} -body {
    set text [string map {"e-06 u1" "e-06 u2"} [case_text charged_clk.rpt]]
    egwatt::charged::parse_report $text u1 test
} -returnCodes error -result {test: cannot read line ' 2.400000e-06 0.000000e+00 1.640000e-10 2.400164e-06 u2'}

test charged-report-8 {parts that do not add to the total} -body {
    set text [string map {2.400164e-06 2.500164e-06} [case_text charged_clk.rpt]]
    egwatt::charged::parse_report $text u1 test
} -returnCodes error -result {test: power parts add to 2.400164e-06 W, the total is 2.500164e-06 W}

test charged-report-9 {power table twice} -body {
    set text [case_text charged_clk.rpt]
    egwatt::charged::parse_report $text$text u1 test
} -returnCodes error -result {test: activity of CLK appears twice}

test charged-report-10 {units line missing} -body {
    regsub {\n[^\n]*\(Watts\)} [case_text charged_clk.rpt] "" text
    egwatt::charged::parse_report $text u1 test
} -returnCodes error -result {test: power rule out of place}

# ----------------------------------------------------------------------
# Activities and slews as OpenSTA saw them
# ----------------------------------------------------------------------

proc clock_text {map} {
    return [string map $map [case_text charged_clk.rpt]]
}

proc confirm_clock {text} {
    egwatt::charged::confirm_run [egwatt::charged::parse_report $text u1 test] $::clock_run [probe_pins] 0.7 test
}

test charged-confirm-1 {clock run and data run as asked} -body {
    egwatt::charged::confirm_run [egwatt::charged::parse_report [case_text charged_clk.rpt] u1 test] \
        $clock_run [probe_pins] 0.7 test
    egwatt::charged::confirm_run [egwatt::charged::parse_report [case_text charged_data.rpt] u1 test] \
        $data_run [probe_pins] 0.7 test
} -result {}

test charged-confirm-2 {output level from D instead of its own pin} -body {
    confirm_clock [clock_text {"0.000 user" "0.000 propagated"}]
} -returnCodes error -result {test: u1/QN has activity 0.00000e+00 /s, duty 0.000 (propagated), expected 0 /s, duty 0 (user)}

test charged-confirm-3 {output at half duty} -body {
    confirm_clock [clock_text {"0.000 user" "0.500 user"}]
} -returnCodes error -match glob -result {test: u1/QN has activity * duty 0.500 (user), expected 0 /s, duty 0 (user)}

test charged-confirm-4 {held level other than the when} -body {
    egwatt::charged::confirm_run [egwatt::charged::parse_report [case_text charged_data.rpt] u1 test] \
        [dict replace $data_run levels {CLK 1 QN 1}] [probe_pins] 0.7 test
} -returnCodes error -match glob -result {test: u1/CLK has activity * duty 0.000 (propagated), expected 0 /s, duty 1 (propagated)}

test charged-confirm-5 {clock rate a thousandth} -body {
    confirm_clock [clock_text {"2.00000e+09 0.500 clock" "2.00000e+06 0.500 clock"}]
} -returnCodes error -result {test: u1/CLK has activity 2.00000e+06 /s, duty 0.500 (clock), expected 2e+09 /s, duty 0.5 (clock)}

test charged-confirm-6 {ideal clock without slew} -body {
    confirm_clock [clock_text {"slew u1/CLK 20.000000 20.000000" "slew u1/CLK 0.000000 0.000000"}]
} -returnCodes error -result {test: u1/CLK rise slew is 0.000000 ps, expected 20.0 ps}

test charged-confirm-7 {activity of a pin missing} -body {
    regsub {activity u1/D [^\n]*\n} [case_text charged_clk.rpt] "" text
    confirm_clock $text
} -returnCodes error -result {test: activities of {CLK QN}, expected {CLK D QN}}

test charged-confirm-8 {switching power with the output held} -body {
    confirm_clock [clock_text {"0.000000e+00 1.640000e-10 2.400164e-06" "1.000000e-09 1.640000e-10 2.401164e-06"}]
} -returnCodes error -result {test: switching power 1.000000e-09 W with every output held}

test charged-confirm-9 {internal power in a leakage run} -body {
    set report [egwatt::charged::parse_report [case_text charged_clk.rpt] u1 test]
    dict set report activity CLK density 0.0
    dict set report activity CLK origin propagated
    dict set report activity CLK duty 1.000
    set run [dict create label {(CLK * D * !QN)} kind leakage toggle "" levels {CLK 1 D 1 QN 0} \
                 toggled {} free {} load 0.72 reference 195]
    egwatt::charged::confirm_run $report $run [probe_pins] 0.7 test
} -returnCodes error -result {test: internal power 2.400000e-06 W with every pin held}

test charged-confirm-10 {rate and slew just inside their tolerances} -body {
    confirm_clock [clock_text {"2.00000e+09 0.500 clock" "2.00001e+09 0.500 clock"
                               "slew u1/CLK 20.000000 20.000000" "slew u1/CLK 20.019000 19.981000"}]
} -result {}

test charged-confirm-11 {rate just past its tolerance} -body {
    confirm_clock [clock_text {"2.00000e+09 0.500 clock" "2.00003e+09 0.500 clock"}]
} -returnCodes error -result {test: u1/CLK has activity 2.00003e+09 /s, duty 0.500 (clock), expected 2e+09 /s, duty 0.5 (clock)}

test charged-confirm-12 {fall slew just past its tolerance} -body {
    confirm_clock [clock_text {"slew u1/CLK 20.000000 20.000000" "slew u1/CLK 20.000000 19.979000"}]
} -returnCodes error -result {test: u1/CLK fall slew is 19.979000 ps, expected 20.0 ps}

test charged-confirm-13 {held duty one printed step off} -body {
    confirm_clock [clock_text {"0.00000e+00 1.000 propagated" "0.00000e+00 0.999 propagated"}]
} -returnCodes error -result {test: u1/D has activity 0.00000e+00 /s, duty 0.999 (propagated), expected 0 /s, duty 1 (propagated)}

# ----------------------------------------------------------------------
# Charge units
# ----------------------------------------------------------------------

# 2.4 uW for 1000 ps is 2.4 fJ, and 164 pW of leakage is 164 pW.
test charged-charge-1 {energy a period and leakage} -body {
    set report [egwatt::charged::parse_report [case_text charged_clk.rpt] u1 test]
    list [format %.6f [egwatt::charged::charge $report $clock_run]] \
         [format %.3f [egwatt::charged::charge $report [dict replace $clock_run kind leakage]]]
} -result {2.400000 164.000}

# ----------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------

proc verdict {result} {
    set worst [dict get $result worst]
    return [list [dict get $result pass] [dict get $worst label] [format %.3f [dict get $worst percent]]]
}

test charged-compare-1 {just inside 1 % on both sides} -body {
    lassign [egwatt::charged::compare {{a 1.0098 1.0} {b 0.9901 1.0} {c 2.0 2.0}} \
                 {{s 100.98 100.0} {t 99.01 100.0}}] events leakage
    list [verdict $events] [verdict $leakage]
} -result {{1 b 0.990} {1 t 0.990}}

test charged-compare-2 {just past 1 % above} -body {
    lassign [egwatt::charged::compare {{a 1.0101 1.0} {b 1.0 1.0}} {{s 101.01 100.0}}] events leakage
    list [verdict $events] [verdict $leakage]
} -result {{0 a 1.010} {0 s 1.010}}

test charged-compare-3 {just past 1 % below} -body {
    lassign [egwatt::charged::compare {{a 1.0 1.0} {b 0.9899 1.0}} {{s 100.0 100.0} {t 98.99 100.0}}] events leakage
    list [verdict $events] [verdict $leakage]
} -result {{0 b 1.010} {0 t 1.010}}

test charged-compare-4 {worst row, larger error first} -body {
    verdict [lindex [egwatt::charged::compare {{a 1.008 1.0} {b 0.997 1.0}} {{s 1.0 1.0}}] 0]
} -result {1 a 0.800}

test charged-compare-5 {worst row, larger error last} -body {
    verdict [lindex [egwatt::charged::compare {{b 0.997 1.0} {a 1.008 1.0}} {{s 1.0 1.0}}] 0]
} -result {1 a 0.800}

test charged-compare-6 {worst row, errors exchanged} -body {
    verdict [lindex [egwatt::charged::compare {{a 1.003 1.0} {b 0.992 1.0}} {{s 1.0 1.0}}] 0]
} -result {1 b 0.800}

test charged-compare-7 {worst leakage row in both orders} -body {
    list [verdict [lindex [egwatt::charged::compare {{a 1.0 1.0}} {{s 100.5 100.0} {t 99.7 100.0}}] 1]] \
         [verdict [lindex [egwatt::charged::compare {{a 1.0 1.0}} {{t 99.7 100.0} {s 100.5 100.0}}] 1]] \
         [verdict [lindex [egwatt::charged::compare {{a 1.0 1.0}} {{s 100.3 100.0} {t 99.5 100.0}}] 1]]
} -result {{1 s 0.500} {1 s 0.500} {1 t 0.500}}

test charged-compare-8 {no absolute floor: a tiny energy off by 2 %} -body {
    verdict [lindex [egwatt::charged::compare {{a 0.00102 0.001}} {{s 1.0 1.0}}] 0]
} -result {0 a 2.000}

test charged-compare-9 {value not a number} -body {
    egwatt::charged::compare {{a 1.O 1.0}} {{s 1.0 1.0}}
} -returnCodes error -result {comparison of '1.O' with '1.0': not a number}

test charged-compare-10 {no leakage row} -body {
    egwatt::charged::compare {{a 1.0 1.0}} {}
} -returnCodes error -result {charged per state, leakage: nothing to compare}

# ----------------------------------------------------------------------
# Runs from the written cell and the model
# ----------------------------------------------------------------------

test charged-plan-1 {every group and state, arc edges counted 0} -body {
    lmap run [egwatt::charged::plan [probe_cell] [probe_model] [probe_pins]] {
        list [dict get $run label] [dict get $run toggle] [dict get $run levels] \
             [format %.4f [dict get $run reference]]
    }
} -result {{{CLK/(D * !QN)} CLK {D 1 QN 0} 2.4000} {{CLK/(D * QN)} CLK {D 1 QN 1} 1.7000} {{CLK/(!D * QN)} CLK {D 0 QN 1} 4.2000} {{CLK/(!D * !QN)} CLK {D 0 QN 0} 2.9000} {{D/(CLK * QN)} D {CLK 1 QN 1} 0.2400} {{D/(CLK * !QN)} D {CLK 1 QN 0} 0.3600} {{D/(!CLK * QN)} D {CLK 0 QN 1} 0.5200} {{D/(!CLK * !QN)} D {CLK 0 QN 0} 0.6800} {{(!CLK * !D * QN)} {} {CLK 0 D 0 QN 1} 100.0000} {{(!CLK * !D * !QN)} {} {CLK 0 D 0 QN 0} 110.0000} {{(!CLK * D * QN)} {} {CLK 0 D 1 QN 1} 121.0000} {{(!CLK * D * !QN)} {} {CLK 0 D 1 QN 0} 133.0000} {{(CLK * !D * QN)} {} {CLK 1 D 0 QN 1} 146.0000} {{(CLK * !D * !QN)} {} {CLK 1 D 0 QN 0} 161.0000} {{(CLK * D * QN)} {} {CLK 1 D 1 QN 1} 177.0000} {{(CLK * D * !QN)} {} {CLK 1 D 1 QN 0} 195.0000}}

test charged-plan-2 {model when spelt in another order} -body {
    set model [probe_model]
    set events [dict get $model held D {(!CLK * QN)}]
    dict unset model held D {(!CLK * QN)}
    dict set model held D {(QN*!CLK)} $events
    dict get [lindex [egwatt::charged::plan [probe_cell] $model [probe_pins]] 6] reference
} -result 0.52

test charged-plan-3 {held state of the model not written} -body {
    set model [probe_model]
    dict set model held D {(!CLK * !QN * X)} [dict get $model held D {(!CLK * !QN)}]
    egwatt::charged::plan [probe_cell] $model [probe_pins]
} -returnCodes error -result {held states of pin D not written: (!CLK * !QN * X)}

test charged-plan-4 {written state missing from the model} -body {
    set model [probe_model]
    dict unset model held D {(CLK * !QN)}
    egwatt::charged::plan [probe_cell] $model [probe_pins]
} -returnCodes error -result {written when '(CLK * !QN)' of pin D matches 0 held states of the model}

test charged-plan-5 {rise and fall exchanged in the model} -body {
    set model [probe_model]
    set events [dict get $model held CLK {(D * !QN)}]
    dict set model held CLK {(D * !QN)} [dict create rise [dict get $events fall] fall [dict get $events rise]]
    egwatt::charged::plan [probe_cell] $model [probe_pins]
} -returnCodes error -result {model: CLK (D * !QN) rise does not start from the levels of '(D * !QN)' with CLK at 0}

test charged-plan-6 {no point at 20 ps} -body {
    set model [probe_model]
    dict set model held D {(CLK * QN)} fall slews {5 40 80}
    egwatt::charged::plan [probe_cell] $model [probe_pins]
} -returnCodes error -result {model: D (CLK * QN) fall has no point at 20.0 ps}

test charged-plan-7 {garbled energy} -body {
    set model [probe_model]
    dict set model held D {(CLK * QN)} fall energy {0.104 0.1e 0.195}
    egwatt::charged::plan [probe_cell] $model [probe_pins]
} -returnCodes error -result {model: D (CLK * QN) fall has energy '0.1e' at 20.0 ps}

test charged-plan-8 {energy missing from a held event} -body {
    set model [probe_model]
    dict unset model held CLK {(D * QN)} fall energy
    egwatt::charged::plan [probe_cell] $model [probe_pins]
} -returnCodes error -result {model: CLK (D * QN) fall has no energy}

test charged-plan-9 {unknown event kind} -body {
    set model [probe_model]
    dict set model held CLK {(D * QN)} rise kind hidden
    egwatt::charged::plan [probe_cell] $model [probe_pins]
} -returnCodes error -result {model: CLK (D * QN) rise has kind 'hidden'}

test charged-plan-10 {written pin without groups} -body {
    set text [case_text charged_probe.lib]
    regsub {(capacitance : 0\.56;\n).*?(\n    \}\n    pin \(QN\))} $text {\1\2} text
    set cell [lindex [egwatt::lib::parse [egwatt::lib::cell_text $text DFFHQNx1_ASAP7_75t_R]] 0]
    egwatt::charged::plan $cell [probe_model] [probe_pins]
} -returnCodes error -result {written pin D has no internal_power group}

test charged-plan-11 {model without leakage states} -body {
    set model [probe_model]
    dict unset model leakage
    egwatt::charged::plan [probe_cell] $model [probe_pins]
} -returnCodes error -result {model has no leakage states}

test charged-plan-12 {leakage state without an output level} -body {
    set model [probe_model]
    dict set model leakage {(CLK * D * QN)} values {CLK 1 D 1}
    egwatt::charged::plan [probe_cell] $model [probe_pins]
} -returnCodes error -result {model: leakage state (CLK * D * QN) has no level of QN}

test charged-plan-13 {held levels as driver variables} -body {
    set variables [egwatt::charged::run_variables $data_run [probe_pins] lib.lib net.v]
    list [dict get $variables clock_port] [dict get $variables toggle_port] \
         [dict get $variables held_ports] [dict get $variables held_pins]
} -result {{} d {clk 0} {QN 1}}

# ----------------------------------------------------------------------
# OpenSTA runs on the probe library
# ----------------------------------------------------------------------

# Hand calculation for D/(!CLK * QN): OpenSTA averages the 20 ps rise
# and fall energies, (0.23 + 0.29) / 2 = 0.26 fJ, and charges them at
# two transitions a nanosecond with the when at probability 1, so
# 0.26 fJ x 2e9 /s = 0.52 uW, or 0.52 fJ in the 1000 ps period. For
# CLK/(D * QN) the rise is on the output arc and written 0, so OpenSTA
# charges (0 + 1.70) / 2 x 2 = 1.70 fJ. With QN at half duty either
# state would read the mean of two groups (0.44 and 2.30 fJ), and an
# ideal clock would read the tables at 0 ps (1.76 fJ for CLK/(D * !QN)).
test charged-sta-1 {probe library against its model} -body {
    lassign [egwatt::charged::check tt_0p70v_25c DFFHQNx1_ASAP7_75t_R \
                 [case_path charged_probe.lib] [probe_model] [run_folder probe]] events leakage
    list [dict get $events pass] [dict get $leakage pass] [rows_of $events] [rows_of $leakage]
} -result {1 1 {{{CLK/(D * !QN)} 2.4000} {{CLK/(D * QN)} 1.7000} {{CLK/(!D * QN)} 4.2000} {{CLK/(!D * !QN)} 2.9000} {{D/(CLK * QN)} 0.2400} {{D/(CLK * !QN)} 0.3600} {{D/(!CLK * QN)} 0.5200} {{D/(!CLK * !QN)} 0.6800}} {{{(!CLK * !D * QN)} 100.0000} {{(!CLK * !D * !QN)} 110.0000} {{(!CLK * D * QN)} 121.0000} {{(!CLK * D * !QN)} 133.0000} {{(CLK * !D * QN)} 146.0000} {{(CLK * !D * !QN)} 161.0000} {{(CLK * D * QN)} 177.0000} {{(CLK * D * !QN)} 195.0000}}}

test charged-sta-2 {model energy 1.3 % above the written one} -body {
    set model [probe_model]
    dict set model held D {(!CLK * QN)} rise energy {0.184 0.2369 0.345}
    set events [lindex [egwatt::charged::check tt_0p70v_25c DFFHQNx1_ASAP7_75t_R \
                            [case_path charged_probe.lib] $model [run_folder shifted]] 0]
    verdict $events
} -result {0 {D/(!CLK * QN)} 1.310}

test charged-sta-3 {library in ns: the clock rate is off by 1000} -body {
    set library [probe_library nanosecond.lib {time_unit : "1ps"} {time_unit : "1ns"}]
    egwatt::charged::check tt_0p70v_25c DFFHQNx1_ASAP7_75t_R $library [probe_model] [run_folder nanosecond]
} -returnCodes error -result {charged per state, CLK/(D * !QN): u1/CLK has activity 2.00000e+06 /s, duty 0.500 (clock), expected 2e+09 /s, duty 0.5 (clock)}

test charged-sta-4 {library that OpenSTA cannot read} -body {
    set library [probe_library broken.lib {voltage_map (VDD, 0.7);} {voltage_map (VDD, 0.7;}]
    egwatt::charged::check tt_0p70v_25c DFFHQNx1_ASAP7_75t_R $library [probe_model] [run_folder broken]
} -returnCodes error -match glob -result {sta failed (*sta.log): child process exited abnormally*syntax error}

test charged-sta-5 {library missing} -body {
    egwatt::charged::check tt_0p70v_25c DFFHQNx1_ASAP7_75t_R [case_path charged_none.lib] \
        [probe_model] [run_folder missing]
} -returnCodes error -match glob -result {written library */charged_none.lib is missing}

test charged-sta-6 {model of another corner} -body {
    egwatt::charged::check ss_0p63v_125c DFFHQNx1_ASAP7_75t_R [case_path charged_probe.lib] \
        [probe_model] [run_folder corner]
} -returnCodes error -result {charged per state: the model is not of corner ss_0p63v_125c}

test charged-sta-7 {cell not in the library} -body {
    set model [dict replace [probe_model] cell DFFHQNx3_ASAP7_75t_R]
    egwatt::charged::check tt_0p70v_25c DFFHQNx3_ASAP7_75t_R [case_path charged_probe.lib] \
        $model [run_folder cell]
} -returnCodes error -match glob -result {*charged_probe.lib has no cell DFFHQNx3_ASAP7_75t_R}

test charged-sta-8 {cell not defined} -body {
    set model [dict replace [probe_model] cell DFFHQNx2_ASAP7_75t_R]
    egwatt::charged::check tt_0p70v_25c DFFHQNx2_ASAP7_75t_R [case_path charged_probe.lib] \
        $model [run_folder undefined]
} -returnCodes error -match glob -result {unknown cell 'DFFHQNx2_ASAP7_75t_R'*}

# ----------------------------------------------------------------------
# Clock gate: roles, block and runs
# ----------------------------------------------------------------------

proc icg_model {} {
    return [case_text charged_icg.dict]
}

proc icg_cell {} {
    return [egwatt::check::read_cell [case_path charged_icg.lib] ICGx1_ASAP7_75t_R]
}

proc icg_roles {} {
    return [egwatt::charged::cell_roles [egwatt::cell ICGx1_ASAP7_75t_R] [icg_cell]]
}

proc icg_plan {model} {
    return [egwatt::charged::plan [icg_cell] $model [icg_roles]]
}

proc icg_run {model label} {
    foreach run [icg_plan $model] {
        if {[dict get $run label] eq $label} { return $run }
    }
    error "no run $label"
}

proc icg_text {map} {
    return [string map $map [case_text charged_icg_clk.rpt]]
}

# the stored CLK/(!ENA * SE) run, GCLK toggled by its pin activity
proc confirm_icg {text} {
    set run [icg_run [icg_model] {CLK/(!ENA * SE) with GCLK arcs}]
    egwatt::charged::confirm_run [egwatt::charged::parse_report $text u1 test] $run [icg_roles] 0.7 test
}

test charged-roles-1 {pin roles from the definitions} -body {
    list [probe_pins] [icg_roles]
} -result {{inputs {CLK D} outputs QN clocks CLK} {inputs {ENA SE CLK} outputs GCLK clocks CLK}}

test charged-roles-2 {written clock pin without its clock flag} -body {
    set text [string map {"clock : true;\n" ""} [case_text charged_icg.lib]]
    set cell [lindex [egwatt::lib::parse [egwatt::lib::cell_text $text ICGx1_ASAP7_75t_R]] 0]
    egwatt::charged::cell_roles [egwatt::cell ICGx1_ASAP7_75t_R] $cell
} -returnCodes error -result {written cell ICGx1_ASAP7_75t_R has clocks {}, its definition {CLK}}

test charged-roles-3 {written cell with an output of another name} -body {
    set text [string map {"pin (GCLK)" "pin (Q)"} [case_text charged_icg.lib]]
    set cell [lindex [egwatt::lib::parse [egwatt::lib::cell_text $text ICGx1_ASAP7_75t_R]] 0]
    egwatt::charged::cell_roles [egwatt::cell ICGx1_ASAP7_75t_R] $cell
} -returnCodes error -result {written cell ICGx1_ASAP7_75t_R has outputs {Q}, its definition {GCLK}}

test charged-netlist-1 {block of the clock gate} -body {
    set path [egwatt::charged::write_netlist [run_folder netlist] ICGx1_ASAP7_75t_R [icg_roles]]
    egwatt::read_text $path
} -result {// one_cell.v      one ICGx1_ASAP7_75t_R with its pins at ports

module one_cell (ena, se, clk, gclk);
    input  ena;
    input  se;
    input  clk;
    output gclk;

    ICGx1_ASAP7_75t_R u1 (.ENA(ena), .SE(se), .CLK(clk), .GCLK(gclk));
endmodule
}

# GCLK is held at its mean level over the two events where neither
# edge switches it (0.5 under CLK high with the latch armed), and
# toggled where both CLK edges switch it.
test charged-icg-plan-1 {every group and state of the clock gate} -body {
    lmap run [icg_plan [icg_model]] {
        list [dict get $run label] [dict get $run toggle] [dict get $run levels] \
             [dict get $run toggled] [format %.4f [dict get $run reference]]
    }
} -result {{{ENA/(!SE * !CLK)} ENA {SE 0 CLK 0 GCLK 0} {} 1.6100} {{ENA/(!SE * CLK) with excess on fall} ENA {SE 0 CLK 1 GCLK 0.5} {} 1.4700} {{ENA/(SE * !CLK)} ENA {SE 1 CLK 0 GCLK 0} {} 0.4400} {{ENA/(SE * CLK)} ENA {SE 1 CLK 1 GCLK 1} {} 0.1100} {{SE/(!ENA * !CLK)} SE {ENA 0 CLK 0 GCLK 0} {} 1.6200} {{SE/(!ENA * CLK) with excess on fall} SE {ENA 0 CLK 1 GCLK 0.5} {} 1.4800} {{SE/(ENA * !CLK)} SE {ENA 1 CLK 0 GCLK 0} {} 0.4600} {{SE/(ENA * CLK)} SE {ENA 1 CLK 1 GCLK 1} {} 0.1500} {{CLK/(!ENA * !SE)} CLK {ENA 0 SE 0 GCLK 0} {} 0.3700} {{CLK/(!ENA * SE) with GCLK arcs} CLK {ENA 0 SE 1} GCLK 1.1300} {{CLK/(ENA * !SE) with GCLK arcs} CLK {ENA 1 SE 0} GCLK 1.1000} {{CLK/(ENA * SE) with GCLK arcs} CLK {ENA 1 SE 1} GCLK 1.1500} {{(!ENA * !SE * !CLK * !GCLK)} {} {ENA 0 SE 0 CLK 0 GCLK 0} {} 100.0000} {{(!ENA * SE * !CLK * !GCLK)} {} {ENA 0 SE 1 CLK 0 GCLK 0} {} 112.0000} {{(ENA * !SE * !CLK * !GCLK)} {} {ENA 1 SE 0 CLK 0 GCLK 0} {} 122.0000} {{(ENA * SE * !CLK * !GCLK)} {} {ENA 1 SE 1 CLK 0 GCLK 0} {} 135.0000} {{(!ENA * !SE * CLK * !GCLK)} {} {ENA 0 SE 0 CLK 1 GCLK 0} {} 147.0000} {{(!ENA * !SE * CLK * GCLK)} {} {ENA 0 SE 0 CLK 1 GCLK 1} {} 157.0000} {{(!ENA * SE * CLK * !GCLK)} {} {ENA 0 SE 1 CLK 1 GCLK 0} {} 170.0000} {{(!ENA * SE * CLK * GCLK)} {} {ENA 0 SE 1 CLK 1 GCLK 1} {} 182.0000} {{(ENA * !SE * CLK * !GCLK)} {} {ENA 1 SE 0 CLK 1 GCLK 0} {} 192.0000} {{(ENA * !SE * CLK * GCLK)} {} {ENA 1 SE 0 CLK 1 GCLK 1} {} 205.0000} {{(ENA * SE * CLK * !GCLK)} {} {ENA 1 SE 1 CLK 1 GCLK 0} {} 217.0000} {{(ENA * SE * CLK * GCLK)} {} {ENA 1 SE 1 CLK 1 GCLK 1} {} 227.0000}}

# Hand calculation for ENA/(!SE * CLK) at 20 ps. The rise books the ENA
# rise alone (0.04 fJ). The fall books the ENA fall (0.35 fJ) and, at the
# clock slew of 80 ps, the flip with GCLK falling (1.60 fJ), less what
# OpenSTA charges that flip on its own: the CLK fall under (!ENA * !SE)
# (0.70 fJ) and the GCLK fall table, the enabled fall (1.12 fJ) less the
# flip that the CLK fall under (ENA * !SE) holds (1.30 fJ), so
# 0.35 + 1.60 - 0.70 - 1.12 + 1.30 = 1.43 fJ. The group is compared at
# 0.04 + 1.43 = 1.47 fJ.
test charged-icg-plan-2 {booked sum of a group of five terms, four at the clock slew} -body {
    set model [icg_model]
    set events [dict get $model held ENA {(!SE * CLK)}]
    list [format %.4f [egwatt::charged::event_energy rise [dict get $events rise] 20.0 $model]] \
         [format %.4f [egwatt::charged::event_energy fall [dict get $events fall] 20.0 $model]] \
         [format %.4f [dict get [icg_run $model {ENA/(!SE * CLK) with excess on fall}] reference]]
} -result {0.0400 1.4300 1.4700}

test charged-icg-plan-13 {a term at a clock slew that is no number} -body {
    set model [icg_model]
    dict set model held ENA {(!SE * CLK)} fall terms {{ena_fall_ena1_se0_clk1_gclk1 1} {clk_fall_ena0_se0_clk1_gclk1 1 clock}}
    icg_plan $model
} -returnCodes error -result {model: ENA (!SE * CLK) fall has term 'clk_fall_ena0_se0_clk1_gclk1 1 clock'}

# ENA fall at 20 ps with half weights on its four clock terms: 0.35 +
# 0.5 * (1.60 - 0.70 - 1.12 + 1.30) = 0.89 fJ.
test charged-icg-plan-14 {a group whose terms are weighted by halves, and a term of weight 0, NaN or infinite} -body {
    set model [icg_model]
    dict set model held ENA {(!SE * CLK)} fall terms {{ena_fall_ena1_se0_clk1_gclk1 1} {clk_fall_ena0_se0_clk1_gclk1 0.5 80} {clk_fall_ena0_se0_clk1_gclk0 -0.5 80} {clk_fall_ena1_se0_clk1_gclk1 -0.5 80} {clk_fall_ena1_se0_clk1_gclk0 0.5 80}}
    dict set model held ENA {(!SE * CLK)} fall energy {0.82 0.89 1.065}
    set half [format %.4f [egwatt::charged::event_energy fall [dict get $model held ENA {(!SE * CLK)} fall] 20.0 $model]]
    set messages {}
    foreach weight {0 0.0 NaN Inf -Inf} {
        dict set model held ENA {(!SE * CLK)} fall terms [list {ena_fall_ena1_se0_clk1_gclk1 1} [list clk_fall_ena0_se0_clk1_gclk1 $weight 80]]
        catch {egwatt::charged::event_energy fall [dict get $model held ENA {(!SE * CLK)} fall] 20.0 $model} message
        lappend messages $message
    }
    list $half $messages
} -result {0.8900 {{model: fall has term 'clk_fall_ena0_se0_clk1_gclk1 0 80'} {model: fall has term 'clk_fall_ena0_se0_clk1_gclk1 0.0 80'} {model: fall has term 'clk_fall_ena0_se0_clk1_gclk1 NaN 80'} {model: fall has term 'clk_fall_ena0_se0_clk1_gclk1 Inf 80'} {model: fall has term 'clk_fall_ena0_se0_clk1_gclk1 -Inf 80'}}}

test charged-icg-plan-3 {terms that do not add to the stored energy} -body {
    set model [icg_model]
    dict set model points clk_fall_ena0_se0_clk1_gclk0_s80_l0.72 energy 0.69
    icg_plan $model
} -returnCodes error -result {model: ENA (!SE * CLK) fall stores 1.43 fJ at 20.0 ps, its terms add to 1.44 fJ}

test charged-icg-plan-4 {term without its point} -body {
    set model [icg_model]
    dict unset model points clk_fall_ena1_se0_clk1_gclk0_s80_l0.72
    icg_plan $model
} -returnCodes error -result {model: ENA (!SE * CLK) fall has no point clk_fall_ena1_se0_clk1_gclk0_s80_l0.72}

test charged-icg-plan-5 {term with a garbled sign} -body {
    set model [icg_model]
    dict set model held SE {(!ENA * CLK)} rise terms {{se_rise_ena0_se0_clk1_gclk0 1} {clk_fall_ena0_se1_clk1_gclk0 +}}
    icg_plan $model
} -returnCodes error -result {model: SE (!ENA * CLK) rise has term 'clk_fall_ena0_se1_clk1_gclk0 +'}

# GCLK arcs at 20 ps and 0.72 fF: rise 0.05 fJ and fall -0.23 fJ, the
# CLK rise written 0 and the CLK fall under (!ENA * SE) 1.31 fJ, so
# 1.13 fJ.
test charged-icg-plan-6 {GCLK arcs of a toggled CLK} -body {
    set run [icg_run [icg_model] {CLK/(!ENA * SE) with GCLK arcs}]
    list [dict get $run levels] [dict get $run toggled] [format %.4f [dict get $run reference]]
} -result {{ENA 0 SE 1} GCLK 1.1300}

test charged-icg-plan-7 {GCLK switched by one CLK edge only} -body {
    set model [icg_model]
    dict set model held CLK {(ENA * SE)} fall after GCLK 1
    icg_plan $model
} -returnCodes error -result {model: CLK (ENA * SE) neither holds nor toggles GCLK}

test charged-icg-plan-8 {held event that the library does not write} -body {
    set text [case_text charged_icg.lib]
    set start [string first {when : "(ENA * SE)";} $text [string first "pin (CLK)" $text]]
    set open [string last "internal_power" $text $start]
    set close [string first "\n      \}\n" $text [string first "fall_power" $text $start]]
    set text [string replace $text $open [expr {$close + 8}] ""]
    set cell [lindex [egwatt::lib::parse [egwatt::lib::cell_text $text ICGx1_ASAP7_75t_R]] 0]
    egwatt::charged::plan $cell [icg_model] [icg_roles]
} -returnCodes error -result {held states of pin CLK not written: (ENA * SE)}

test charged-icg-plan-9 {arc tables without the held load} -body {
    set model [icg_model]
    dict set model arcs loads {1.44 2.88}
    icg_plan $model
} -returnCodes error -result {model: GCLK arc table has no point at 0.72 fF}

test charged-icg-plan-10 {arc tables of another related pin} -body {
    set model [icg_model]
    dict set model arcs related ENA
    icg_plan $model
} -returnCodes error -result {model: arcs are of GCLK related ENA, not GCLK related CLK}

test charged-icg-plan-11 {held events at two loads} -body {
    set model [icg_model]
    dict set model held SE {(ENA * CLK)} fall load 1.44
    icg_plan $model
} -returnCodes error -result {model: held events at loads {0.72 1.44}, one is needed}

test charged-icg-plan-12 {held levels and toggled pins as driver variables} -body {
    set run [icg_run [icg_model] {CLK/(!ENA * SE) with GCLK arcs}]
    set variables [egwatt::charged::run_variables $run [icg_roles] lib.lib net.v]
    list [dict get $variables clock_port] [dict get $variables held_ports] \
         [dict get $variables held_pins] [dict get $variables toggled_pins] [dict get $variables load_ff]
} -result {clk {ena 0 se 1} {} GCLK 0.72}

# ----------------------------------------------------------------------
# Clock gate: the stored report of a toggled CLK
# ----------------------------------------------------------------------

test charged-icg-confirm-1 {CLK and GCLK toggled as asked} -body {
    confirm_icg [case_text charged_icg_clk.rpt]
} -result {}

test charged-icg-confirm-2 {GCLK left to the clock-gate rule} -body {
    confirm_icg [icg_text {"activity u1/GCLK 2.00000e+09 0.500 user" "activity u1/GCLK 0.00000e+00 0.000 propagated"}]
} -returnCodes error -result {test: u1/GCLK has activity 0.00000e+00 /s, duty 0.000 (propagated), expected 2e+09 /s, duty 0.5 (user)}

test charged-icg-confirm-3 {load line missing} -body {
    regsub {load u1/GCLK [^\n]*\n} [case_text charged_icg_clk.rpt] "" text
    confirm_icg $text
} -returnCodes error -result {test: no load of u1/GCLK}

test charged-icg-confirm-4 {garbled load line} -body {
    confirm_icg [icg_text {7.200000e-16 7.2O0000e-16}]
} -returnCodes error -result {test: cannot read line 'load u1/GCLK 7.2O0000e-16'}

test charged-icg-confirm-5 {load line twice} -body {
    confirm_icg [icg_text {"load u1/GCLK 7.200000e-16" "load u1/GCLK 7.200000e-16\nload u1/GCLK 7.200000e-16"}]
} -returnCodes error -result {test: load of GCLK appears twice}

test charged-icg-confirm-6 {load in pF read as fF} -body {
    confirm_icg [icg_text {7.200000e-16 7.200000e-13}]
} -returnCodes error -result {test: u1/GCLK has a load of 7.200000e-13 F, expected 7.2e-16 F}

test charged-icg-confirm-7 {switching just past its tolerance} -body {
    confirm_icg [icg_text {3.528000e-07 3.528040e-07 1.453141e-06 1.453145e-06}]
} -returnCodes error -result {test: switching power 3.528040e-07 W, expected 3.528000e-07 W from the toggled outputs}

test charged-icg-confirm-8 {switching just inside its tolerance} -body {
    confirm_icg [icg_text {3.528000e-07 3.528030e-07 1.453141e-06 1.453144e-06}]
} -result {}

test charged-icg-confirm-9 {GCLK held where it toggles} -body {
    set run [icg_run [icg_model] {CLK/(!ENA * SE) with GCLK arcs}]
    dict set run toggled {}
    dict set run levels GCLK 1
    egwatt::charged::confirm_run [egwatt::charged::parse_report [case_text charged_icg_clk.rpt] u1 test] \
        $run [icg_roles] 0.7 test
} -returnCodes error -result {test: u1/GCLK has activity 2.00000e+09 /s, duty 0.500 (user), expected 0 /s, duty 1 (user)}

# ----------------------------------------------------------------------
# Clock gate: OpenSTA runs on the probe library
# ----------------------------------------------------------------------

# Each held run charges the written group alone: ENA/(!SE * !CLK) is
# (0.73 + 0.88) / 2 x 2 = 1.61 fJ. A CLK run with ENA or SE high reads
# the CLK group at 0 and the GCLK tables at the 0.72 fF load.
test charged-icg-sta-1 {clock gate probe library against its model} -body {
    lassign [egwatt::charged::check tt_0p70v_25c ICGx1_ASAP7_75t_R \
                 [case_path charged_icg.lib] [icg_model] [run_folder icg]] events leakage
    list [dict get $events pass] [dict get $leakage pass] [rows_of $events] [rows_of $leakage]
} -result {1 1 {{{ENA/(!SE * !CLK)} 1.6100} {{ENA/(!SE * CLK) with excess on fall} 1.4700} {{ENA/(SE * !CLK)} 0.4400} {{ENA/(SE * CLK)} 0.1100} {{SE/(!ENA * !CLK)} 1.6200} {{SE/(!ENA * CLK) with excess on fall} 1.4800} {{SE/(ENA * !CLK)} 0.4600} {{SE/(ENA * CLK)} 0.1500} {{CLK/(!ENA * !SE)} 0.3700} {{CLK/(!ENA * SE) with GCLK arcs} 1.1300} {{CLK/(ENA * !SE) with GCLK arcs} 1.1000} {{CLK/(ENA * SE) with GCLK arcs} 1.1500}} {{{(!ENA * !SE * !CLK * !GCLK)} 100.0000} {{(!ENA * SE * !CLK * !GCLK)} 112.0000} {{(ENA * !SE * !CLK * !GCLK)} 122.0000} {{(ENA * SE * !CLK * !GCLK)} 135.0000} {{(!ENA * !SE * CLK * !GCLK)} 147.0000} {{(!ENA * !SE * CLK * GCLK)} 157.0000} {{(!ENA * SE * CLK * !GCLK)} 170.0000} {{(!ENA * SE * CLK * GCLK)} 182.0000} {{(ENA * !SE * CLK * !GCLK)} 192.0000} {{(ENA * !SE * CLK * GCLK)} 205.0000} {{(ENA * SE * CLK * !GCLK)} 217.0000} {{(ENA * SE * CLK * GCLK)} 227.0000}}}

# The GCLK fall table read -0.241 fJ in the model makes the reference
# 1.28 + 0.05 - 0.241 = 1.089 fJ, and OpenSTA's 1.10 fJ is 1.0101 %
# above it.
test charged-icg-sta-2 {GCLK arcs just past 1 %} -body {
    set model [icg_model]
    dict set model arcs fall energy {{-0.184 -0.174} {-0.241 -0.22} {-0.345 -0.335}}
    set events [lindex [egwatt::charged::check tt_0p70v_25c ICGx1_ASAP7_75t_R \
                            [case_path charged_icg.lib] $model [run_folder icg_arcs]] 0]
    verdict $events
} -result {0 {CLK/(ENA * !SE) with GCLK arcs} 1.010}

test charged-icg-sta-3 {armed group just past 1 %} -body {
    set model [icg_model]
    dict set model points ena_fall_ena1_se0_clk1_gclk1_s20_l0.72 energy 0.365
    dict set model held ENA {(!SE * CLK)} fall energy {1.375 1.445 1.62}
    set events [lindex [egwatt::charged::check tt_0p70v_25c ICGx1_ASAP7_75t_R \
                            [case_path charged_icg.lib] $model [run_folder icg_armed]] 0]
    verdict $events
} -result {0 {ENA/(!SE * CLK) with excess on fall} 1.010}

test charged-icg-sta-4 {test-mode leakage just past 1 %} -body {
    set model [icg_model]
    dict set model leakage {(!ENA * SE * CLK * GCLK)} total_pw 180.18
    set leakage [lindex [egwatt::charged::check tt_0p70v_25c ICGx1_ASAP7_75t_R \
                             [case_path charged_icg.lib] $model [run_folder icg_leakage]] 1]
    verdict $leakage
} -result {0 {(!ENA * SE * CLK * GCLK)} 1.010}

test charged-icg-sta-5 {library in pF: the GCLK load is off by 1000} -body {
    set library [makeFile [string map {"capacitive_load_unit (1,ff)" "capacitive_load_unit (1,pf)"} \
                               [case_text charged_icg.lib]] picofarad.lib]
    egwatt::charged::check tt_0p70v_25c ICGx1_ASAP7_75t_R $library [icg_model] [run_folder picofarad]
} -returnCodes error -result {charged per state, ENA/(!SE * !CLK): u1/GCLK has a load of 7.200000e-13 F, expected 7.2e-16 F}

# ----------------------------------------------------------------------
# Clock-gate rule probe
# ----------------------------------------------------------------------

# With GCLK left to the clock-gate rule, OpenSTA gives GCLK a duty of
# P(CLK) x P(ENA) and never reads SE. The test-mode state with CLK high,
# ENA low, SE high and GCLK high is then charged the 170 pW of its
# !GCLK state instead of 182 pW, a CLK toggling under SE alone charges
# its CLK group's flip and no GCLK energy, and an ENA toggling under CLK high charges a GCLK
# toggle that the cell never makes (0.5 x 0.72 fF x 0.7 V squared x 2
# = 0.3528 fJ of switching a period).
test charged-probe-1 {what the clock-gate rule charges} -body {
    set rows [egwatt::charged::probe tt_0p70v_25c ICGx1_ASAP7_75t_R \
                  [case_path charged_icg.lib] [icg_model] [run_folder probe]]
    lmap row $rows {
        if {abs([dict get $row charge] - [dict get $row reference]) < 1e-9 &&
            ([dict get $row switching] == 0.0 || [dict get $row toggled] ne "")} { continue }
        list [dict get $row label] [format %.4f [dict get $row charge]] \
             [format %.4f [dict get $row reference]] [format %.4f [dict get $row switching]] \
             [dict get $row duty] [dict get $row origin]
    }
} -result {{{ENA/(!SE * CLK) with excess on fall} 1.4700 1.4700 0.3528 0.500 propagated} {{ENA/(SE * CLK)} 0.1100 0.1100 0.3528 0.500 propagated} {{CLK/(!ENA * SE) with GCLK arcs} 1.3100 1.1300 0.0000 0.000 propagated} {{(!ENA * !SE * CLK * GCLK)} 147.0000 157.0000 0.0000 0.000 propagated} {{(!ENA * SE * CLK * GCLK)} 170.0000 182.0000 0.0000 0.000 propagated} {{(ENA * !SE * CLK * !GCLK)} 205.0000 192.0000 0.0000 1.000 propagated} {{(ENA * SE * CLK * !GCLK)} 227.0000 217.0000 0.0000 1.000 propagated}}

test charged-probe-2 {probe of a flop} -body {
    egwatt::charged::probe tt_0p70v_25c DFFHQNx1_ASAP7_75t_R [case_path charged_probe.lib] \
        [probe_model] [run_folder probe_flop]
} -returnCodes error -result {clock-gate probe: DFFHQNx1_ASAP7_75t_R is not a clock gate}

cleanupTests
