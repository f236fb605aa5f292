# ----------------------------------------------------------------------
# path.test      timed path comparison and tool report reading
# ----------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

# the package, also when this file runs in its own interpreter
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require egwatt

proc case_text {name} {
    return [egwatt::read_text [file join [testsDirectory] cases $name]]
}

proc figures {rise_sta rise_spice fall_sta fall_spice} {
    return [dict create \
        rise [dict create sta_ps $rise_sta spice_ps $rise_spice] \
        fall [dict create sta_ps $fall_sta spice_ps $fall_spice]]
}

# ----------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------

test path-compare-1 {both edges inside the limit} -body {
    set result [egwatt::path::compare [figures 54.0 50.0 47.0 50.0] 10.0]
    list [format %.3f [dict get $result rise error_pct]] \
         [format %.3f [dict get $result fall error_pct]] \
         [dict get $result worst_edge] [format %.3f [dict get $result worst_pct]]
} -result {8.000 -6.000 rise 8.000}

test path-compare-2 {exactly at the limit passes} -body {
    dict get [egwatt::path::compare [figures 55.0 50.0 50.0 50.0] 10.0] worst_edge
} -result rise

test path-compare-3 {just past the limit, slow side} -body {
    egwatt::path::compare [figures 50.0 50.0 55.01 50.0] 10.0
} -returnCodes error -match glob -result {timed path, fall edge: OpenSTA 55.01 ps against ngspice 50.00 ps, error 10.02 % over 10 %}

test path-compare-4 {just past the limit, fast side} -body {
    egwatt::path::compare [figures 44.99 50.0 50.0 50.0] 10.0
} -returnCodes error -match glob -result {timed path, rise edge:*error -10.02 %*}

test path-compare-5 {worst pick, rise worse} -body {
    set result [egwatt::path::compare [figures 53.0 50.0 49.0 50.0] 10.0]
    list [dict get $result worst_edge] [format %.3f [dict get $result worst_pct]]
} -result {rise 6.000}

test path-compare-6 {worst pick, fall worse} -body {
    set result [egwatt::path::compare [figures 49.0 50.0 53.0 50.0] 10.0]
    list [dict get $result worst_edge] [format %.3f [dict get $result worst_pct]]
} -result {fall 6.000}

test path-compare-7 {worst pick by size, negative error worse} -body {
    set result [egwatt::path::compare [figures 52.0 50.0 46.0 50.0] 10.0]
    list [dict get $result worst_edge] [format %.3f [dict get $result worst_pct]]
} -result {fall 8.000}

test path-compare-8 {missing ngspice figure} -body {
    egwatt::path::compare [dict create rise {sta_ps 50.0} fall {sta_ps 50.0 spice_ps 50.0}] 10.0
} -returnCodes error -result {timed path, rise edge: spice_ps is missing or not a number}

test path-compare-9 {garbled OpenSTA figure} -body {
    egwatt::path::compare [figures 50.0 50.0 5O.0 50.0] 10.0
} -returnCodes error -result {timed path, fall edge: sta_ps is missing or not a number}

test path-compare-10 {zero delay} -body {
    egwatt::path::compare [figures 50.0 0.0 50.0 50.0] 10.0
} -returnCodes error -match glob -result {timed path, rise edge: delays must be positive*}

test path-compare-11 {no edges} -body {
    egwatt::path::compare {} 10.0
} -returnCodes error -result {timed path: no edge to compare}

# ----------------------------------------------------------------------
# OpenSTA path report
# ----------------------------------------------------------------------

test path-report-1 {unconstrained report} -body {
    set result [egwatt::path::parse_report [case_text path_unconstrained.rpt] 20.0]
    list [dict get $result rise arrival_ps] [dict get $result fall arrival_ps] \
         [dict get $result rise load_ff] [dict get $result fall slew_ps]
} -result {52.16 45.64 3.600 24.400}

test path-report-2 {report with a setup check} -body {
    set result [egwatt::path::parse_report [case_text path_constrained.rpt] 20.0]
    list [dict get $result rise arrival_ps] [dict get $result fall arrival_ps]
} -result {52.16 45.64}

test path-report-3 {fall report missing} -body {
    set text [case_text path_unconstrained.rpt]
    egwatt::path::parse_report [string range $text 0 [string first "edge fall" $text]-1] 20.0
} -returnCodes error -result {timed path report: no report for the fall edge}

test path-report-4 {empty output} -body {
    egwatt::path::parse_report "" 20.0
} -returnCodes error -result {timed path report: no report for the rise edge}

test path-report-5 {no path found} -body {
    egwatt::path::parse_report "edge rise\nNo paths found.\n\nedge fall\nNo paths found.\n" 20.0
} -returnCodes error -result {timed path report, rise edge: cannot read line 'No paths found.'}

test path-report-6 {output cut before the arrival} -body {
    set text [case_text path_unconstrained.rpt]
    regexp {^.*v u2/D [^\n]*\n} $text text
    egwatt::path::parse_report $text 20.0
} -returnCodes error -result {timed path report, fall edge: no data arrival time}

test path-report-7 {arrival line dropped} -body {
    set text [case_text path_unconstrained.rpt]
    regsub {\n\s+45\.640\s+data arrival time} $text "" text
    egwatt::path::parse_report $text 20.0
} -returnCodes error -result {timed path report, fall edge: cannot read line '(Path is unconstrained)'}

test path-report-8 {garbled number on the path} -body {
    set text [case_text path_unconstrained.rpt]
    egwatt::path::parse_report [string map {"52.160 ^ u1/QN" "52.1x0 ^ u1/QN"} $text] 20.0
} -returnCodes error -match glob -result {timed path report, rise edge: cannot read line '*u1/QN*'}

test path-report-9 {clock slew other than stated} -body {
    egwatt::path::parse_report [case_text path_unconstrained.rpt] 25.0
} -returnCodes error -result {timed path report, rise edge: u1/CLK slew is 20.000, expected 25.0}

test path-report-10 {edges exchanged} -body {
    set text [case_text path_unconstrained.rpt]
    egwatt::path::parse_report [string map {"edge rise" "edge fall" "edge fall" "edge rise"} $text] 20.0
} -returnCodes error -result {timed path report, rise edge: u1/QN has edge v, expected ^}

test path-report-11 {edge reported twice} -body {
    set text [case_text path_unconstrained.rpt]
    egwatt::path::parse_report "$text$text" 20.0
} -returnCodes error -result {timed path report: edge rise appears twice}

test path-report-12 {pin missing from the path} -body {
    set text [case_text path_unconstrained.rpt]
    regsub -all {\n[^\n]*\^ u2/D [^\n]*} $text "" text
    egwatt::path::parse_report $text 20.0
} -returnCodes error -result {timed path report, rise edge: pin u2/D is not on the path}

# ----------------------------------------------------------------------
# Tool logs
# ----------------------------------------------------------------------

test path-link-1 {link report read} -body {
    set result [egwatt::path::link_summary [case_text path_link.rpt] 4 link]
    list [dict get $result library] [dict get $result flops] [dict get $result endpoint] \
         [dict get $result arrival_ps]
} -result {egwatt_tt_0p70v_25c 4 {state[0]} 54.95}

test path-link-2 {flop count differs from the netlist} -body {
    egwatt::path::link_summary [case_text path_link.rpt] 5 link
} -returnCodes error -result {link: 4 instances link to the written library, the netlist has 5 flops}

test path-link-3 {no timed endpoint} -body {
    set text [case_text path_link.rpt]
    egwatt::path::link_summary [string map {"(MET)" ""} $text] 4 link
} -returnCodes error -result {link: no timed endpoint in the link report}

test path-link-4 {count line missing} -body {
    set text [case_text path_link.rpt]
    egwatt::path::link_summary [string map {"instances 28" ""} $text] 4 link
} -returnCodes error -result {link: no single 'instances' line in the link report}

test path-complaints-1 {warnings and errors are found} -body {
    egwatt::path::complaints "read\nWarning 1212: lib line 3, timing group from output port.\nok\nError: cannot read file x.\n"
} -result {{Warning 1212: lib line 3, timing group from output port.} {Error: cannot read file x.}}

test path-complaints-2 {allowed ABC note passes, other ABC warnings do not} -body {
    set text "ABC: Warning: The network is combinational (run \"fraig\" or \"fraig_sweep\").\n"
    append text "ABC: Warning: Detected 2 multi-output cells (for example, \"FAx1_ASAP7_75t_R\").\n"
    egwatt::path::complaints $text $egwatt::path::yosys_allowed
} -result {{ABC: Warning: Detected 2 multi-output cells (for example, "FAx1_ASAP7_75t_R").}}

test path-complaints-3 {clean log} -body {
    egwatt::path::complaints "library x\ninstances 28\n"
} -result {}

rename case_text {}
rename figures {}
cleanupTests
