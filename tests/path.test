# ----------------------------------------------------------------------
# path.test      timed path comparison and tool report reading
# ----------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

# the package, also when this file runs in its own interpreter
set project [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $project tcl]
package require egwatt
namespace eval egwatt [list source [file join $project config cells.tcl]]

proc case_text {name} {
    return [egwatt::read_text [file join [testsDirectory] cases $name]]
}

proc figures {rise_sta rise_spice fall_sta fall_spice} {
    return [dict create \
        {data rise u2/D} [dict create sta_ps $rise_sta spice_ps $rise_spice] \
        {data fall u2/D} [dict create sta_ps $fall_sta spice_ps $fall_spice]]
}

proc gated_reports {} {
    return [dict get [egwatt::path::block gated_path] reports]
}

proc gated {text {slew 20.0}} {
    return [egwatt::path::parse_report $text $slew [gated_reports]]
}

# arrival of each figure of the gated block, label -> ps
proc gated_arrivals {text} {
    set figures [egwatt::path::sta_figures [gated $text] [dict get [egwatt::path::block gated_path] figures]]
    return [lsort -stride 2 [concat {*}[lmap {label figure} $figures {
        list $label [dict get $figure sta_ps]
    }]]]
}

# instance lines of a report, as parse_report returns them
proc gated_instances {{map {}}} {
    return [dict get [gated [string map $map [case_text path_gated.rpt]]] instances]
}

# ----------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------

test path-compare-1 {both edges inside the limit} -body {
    set result [egwatt::path::compare dff_path [figures 54.0 50.0 47.0 50.0] 10.0]
    list [format %.3f [dict get $result {data rise u2/D} error_pct]] \
         [format %.3f [dict get $result {data fall u2/D} error_pct]] \
         [dict get $result worst] [format %.3f [dict get $result worst_pct]]
} -result {8.000 -6.000 {data rise u2/D} 8.000}

test path-compare-2 {exactly at the limit passes} -body {
    dict get [egwatt::path::compare dff_path [figures 55.0 50.0 50.0 50.0] 10.0] worst
} -result {data rise u2/D}

test path-compare-3 {just past the limit, slow side} -body {
    egwatt::path::compare dff_path [figures 50.0 50.0 55.01 50.0] 10.0
} -returnCodes error -result {timed path dff_path, data fall u2/D: OpenSTA 55.01 ps against ngspice 50.00 ps, error 10.02 % over 10 %}

test path-compare-4 {just past the limit, fast side} -body {
    egwatt::path::compare dff_path [figures 44.99 50.0 50.0 50.0] 10.0
} -returnCodes error -match glob -result {timed path dff_path, data rise u2/D:*error -10.02 %*}

test path-compare-5 {worst pick, rise worse} -body {
    set result [egwatt::path::compare dff_path [figures 53.0 50.0 49.0 50.0] 10.0]
    list [dict get $result worst] [format %.3f [dict get $result worst_pct]]
} -result {{data rise u2/D} 6.000}

test path-compare-6 {worst pick, fall worse} -body {
    set result [egwatt::path::compare dff_path [figures 49.0 50.0 53.0 50.0] 10.0]
    list [dict get $result worst] [format %.3f [dict get $result worst_pct]]
} -result {{data fall u2/D} 6.000}

test path-compare-7 {worst pick by size, negative error worse} -body {
    set result [egwatt::path::compare dff_path [figures 52.0 50.0 46.0 50.0] 10.0]
    list [dict get $result worst] [format %.3f [dict get $result worst_pct]]
} -result {{data fall u2/D} 8.000}

test path-compare-8 {missing ngspice figure} -body {
    egwatt::path::compare dff_path [dict create {data rise u2/D} {sta_ps 50.0} \
        {data fall u2/D} {sta_ps 50.0 spice_ps 50.0}] 10.0
} -returnCodes error -result {timed path dff_path, data rise u2/D: spice_ps is missing or not a number}

test path-compare-9 {garbled OpenSTA figure} -body {
    egwatt::path::compare dff_path [figures 50.0 50.0 5O.0 50.0] 10.0
} -returnCodes error -result {timed path dff_path, data fall u2/D: sta_ps is missing or not a number}

test path-compare-10 {zero delay} -body {
    egwatt::path::compare dff_path [figures 50.0 0.0 50.0 50.0] 10.0
} -returnCodes error -match glob -result {timed path dff_path, data rise u2/D: delays must be positive*}

test path-compare-11 {no figures} -body {
    egwatt::path::compare dff_path {} 10.0
} -returnCodes error -result {timed path dff_path: no figure to compare}

test path-compare-12 {gate figure just past the limit among passing ones} -body {
    set figures [figures 50.0 50.0 50.0 50.0]
    dict set figures {launch rise u2/CLK} {sta_ps 30.0 spice_ps 27.26}
    dict set figures {launch fall u2/QN} {sta_ps 100.0 spice_ps 100.0}
    egwatt::path::compare gated_path $figures 10.0
} -returnCodes error -result {timed path gated_path, launch rise u2/CLK: OpenSTA 30.00 ps against ngspice 27.26 ps, error 10.05 % over 10 %}

# ----------------------------------------------------------------------
# OpenSTA path report
# ----------------------------------------------------------------------

test path-report-1 {DFF to DFF report} -body {
    set parsed [egwatt::path::parse_report [case_text path_dff.rpt] 20.0 {{data u1/CLK u2/D}}]
    set figures [egwatt::path::sta_figures $parsed {{data u2/D}}]
    list [dict get $parsed instances u2] \
         [dict get $figures {data rise u2/D} sta_ps] [dict get $figures {data fall u2/D} sta_ps] \
         [dict get $figures {data fall u2/D} direction]
} -result {{cell DFFHQNx1_ASAP7_75t_R pins {CLK clk D n1 QN q}} 104.146 106.882 fall}

test path-report-2 {gated report, every figure from the clock port} -body {
    gated_arrivals [case_text path_gated.rpt]
} -result {{data fall u2/D} 106.882 {data rise u2/D} 104.146 {launch fall u2/CLK} 42.87 {launch fall u2/QN} 156.991 {launch rise u2/CLK} 42.87 {launch rise u2/QN} 153.806}

# The constrained layout comes from the written SS library with a scalar
# setup check (7 and 9 ps) added on D, because the library has none yet.
test path-report-3 {gated report with a setup check on u2/D} -body {
    gated_arrivals [case_text path_gated_setup.rpt]
} -result {{data fall u2/D} 106.882 {data rise u2/D} 104.146 {launch fall u2/CLK} 42.87 {launch fall u2/QN} 156.991 {launch rise u2/CLK} 42.87 {launch rise u2/QN} 153.806}

test path-report-4 {instances and their nets} -body {
    dict get [gated_instances] g
} -result {cell ICGx1_ASAP7_75t_R pins {ENA ena SE se CLK clk GCLK gclk}}

test path-report-5 {launch fall report missing} -body {
    set text [case_text path_gated.rpt]
    gated [string range $text 0 [string first "report launch fall" $text]-1]
} -returnCodes error -result {timed path report: no report launch for the fall edge}

test path-report-6 {empty output} -body {
    gated ""
} -returnCodes error -result {timed path report: no instance lines}

test path-report-7 {no path found} -body {
    set text [case_text path_gated.rpt]
    regsub {report launch rise\n.*} $text "report launch rise\nNo paths found.\n" text
    gated $text
} -returnCodes error -result {timed path report, launch rise: cannot read line 'No paths found.'}

test path-report-8 {output cut before the arrival} -body {
    set text [case_text path_gated.rpt]
    regexp {^.*v q \(out\)\n} $text text
    gated $text
} -returnCodes error -result {timed path report, launch fall: no data arrival time}

test path-report-9 {arrival line dropped} -body {
    regsub {\n\s+156\.991\s+data arrival time} [case_text path_gated.rpt] "" text
    gated $text
} -returnCodes error -result {timed path report, launch fall: cannot read line '(Path is unconstrained)'}

test path-report-10 {garbled number on the gated clock} -body {
    gated [string map {"42.870 ^ g/GCLK" "42.8x0 ^ g/GCLK"} [case_text path_gated.rpt]]
} -returnCodes error -match glob -result {timed path report, launch rise: cannot read line '*g/GCLK*'}

test path-report-11 {clock slew other than stated} -body {
    gated [case_text path_gated.rpt] 25.0
} -returnCodes error -result {timed path report, data rise: clk slew is 20.000, expected 25.0}

test path-report-12 {edges exchanged} -body {
    gated [string map {"report launch rise" "report launch fall" "report launch fall" "report launch rise"} \
               [case_text path_gated.rpt]]
} -returnCodes error -result {timed path report, launch rise: u2/QN has edge v, expected ^}

test path-report-13 {report twice} -body {
    set text [case_text path_gated.rpt]
    gated "$text[string range $text [string first "report launch rise" $text] end]"
} -returnCodes error -result {timed path report: report launch rise appears twice}

test path-report-14 {gated clock pin missing from the path} -body {
    regsub -all {\n[^\n]*\^ u2/CLK [^\n]*} [case_text path_gated.rpt] "" text
    gated $text
} -returnCodes error -result {timed path report, launch rise: pin u2/CLK is not on the path}

test path-report-15 {pin of no linked instance on the path} -body {
    gated [string map {"^ g/GCLK" "^ g2/GCLK"} [case_text path_gated.rpt]]
} -returnCodes error -result {timed path report, launch rise: unexpected pin g2/GCLK (ICGx1_ASAP7_75t_R) on the path}

test path-report-16 {pin under another cell than linked} -body {
    gated [string map {"g/GCLK (ICGx1_ASAP7_75t_R)" "g/GCLK (ICGP)"} [case_text path_gated.rpt]]
} -returnCodes error -result {timed path report, launch rise: unexpected pin g/GCLK (ICGP) on the path}

test path-report-17 {garbled instance line} -body {
    gated [string map {"QN q\n" "QN\n"} [case_text path_gated.rpt]]
} -returnCodes error -result {timed path report: cannot read line 'instance u2 DFFHQNx1_ASAP7_75t_R CLK gclk D n1 QN'}

test path-report-18 {gated clock falling into u2} -body {
    gated [string map {"^ u2/CLK" "v u2/CLK"} [case_text path_gated.rpt]]
} -returnCodes error -result {timed path report, launch rise: u2/CLK has edge v, expected ^}

test path-report-19 {report of no block figure} -body {
    set text [case_text path_gated.rpt]
    gated "$text\nreport hold rise\n"
} -returnCodes error -result {timed path report: unexpected report hold}

test path-report-20 {startpoint at another instance} -body {
    gated [string map {"Startpoint: u2 " "Startpoint: u1 "} [case_text path_gated.rpt]]
} -returnCodes error -result {timed path report, launch rise: no startpoint at u2}

test path-report-21 {figure pin missing from its report} -body {
    regsub -all {\n[^\n]*\^ u2/QN [^\n]*} [case_text path_gated.rpt] "" text
    gated_arrivals $text
} -returnCodes error -result {timed path report, launch rise: pin u2/QN is not on the path}

# ----------------------------------------------------------------------
# ngspice block
# ----------------------------------------------------------------------

test path-timeline-1 {windows and samples with the clock low} -body {
    set times [egwatt::path::timeline]
    list [dict get $times samples] [dict get $times windows] [dict get $times move] \
         [dict get $times stop] [dict get $times ramp]
} -result {{150.0 550.0 950.0} {150.0 550.0} 500.0 1000.0 25.0}

test path-nets-1 {gated block instances in pin order} -body {
    set nets [egwatt::path::block_nets gated_path [gated_instances]]
    list [dict get $nets instances g ports] [dict get $nets instances u2 ports] \
         [dict get $nets instances u2 nets] [dict get $nets drivers gclk]
} -result {{0 vdd ena se clk gclk} {0 vdd gclk n1 q} {vss 0 vdd vdd clk gclk d n1 qn q} g/GCLK}

test path-nets-2 {an instance with no start state} -body {
    egwatt::path::block_nets dff_path [gated_instances]
} -returnCodes error -result {timed path dff_path: OpenSTA links {g u1 u2}, the start states name {u1 u2}}

test path-nets-3 {a gate pin with no net} -body {
    egwatt::path::block_nets gated_path [gated_instances {"SE se " ""}]
} -returnCodes error -result {timed path gated_path: pin g/SE has no net}

test path-nets-4 {a pin the cell does not have} -body {
    egwatt::path::block_nets gated_path [gated_instances {"SE se " "TE se "}]
} -returnCodes error -result {timed path gated_path: ICGx1_ASAP7_75t_R has no pin TE (g)}

test path-nets-5 {a net read with no driver} -body {
    egwatt::path::block_nets gated_path [gated_instances {"CLK gclk D" "CLK gclk2 D"}]
} -returnCodes error -result {timed path gated_path: net gclk2 of u2/CLK has no driver}

test path-nets-6 {a held input that reaches no instance} -body {
    egwatt::path::block_nets gated_path [gated_instances {"ENA ena" "ENA d"}]
} -returnCodes error -result {timed path gated_path: input ena reaches no instance}

# a record of the gated block as measure::parse returns it
proc record {{changes {}} {failed {}}} {
    set values [dict create clock_slew 2e-11 delay0 2.8264e-11 \
        level0_0 0.7 level0_1 1e-5 level0_2 0.7 level1_0 2e-6 level1_1 1e-6 level1_2 3e-6]
    set values [dict merge $values $changes]
    return [dict create bench path_gated_path_tt_0p70v_25c \
        points [dict create path [dict create values $values failed $failed errors {}]]]
}

proc record_figures {args} {
    set fields [dict create VDD 0.7 delays {{launch rise u2/CLK} delay0} \
        levels {n1 {level0 {1 0 1}} gclk {level1 {0 0 0}}}]
    egwatt::path::spice_figures [record {*}$args] $fields run
}

test path-spice-1 {record read} -body {
    record_figures
} -result {{launch rise u2/CLK} 28.264}

test path-spice-2 {clock slew just past 1 %} -body {
    record_figures {clock_slew 2.0201e-11}
} -returnCodes error -result {run: ngspice clock slew is 20.201 ps, expected 20.0 ps}

test path-spice-3 {clock slew just inside 1 %} -body {
    record_figures {clock_slew 1.9801e-11}
} -result {{launch rise u2/CLK} 28.264}

test path-spice-4 {high level just past a tenth of the supply} -body {
    record_figures {level0_2 0.6299}
} -returnCodes error -result {run: net n1 is at 0.6299 V after clock rise 2, expected 1}

test path-spice-5 {low level just past a tenth of the supply} -body {
    record_figures {level1_0 0.0701}
} -returnCodes error -result {run: net gclk is at 0.0701 V before the first clock rise, expected 0}

test path-spice-6 {failed delay measure} -body {
    record_figures {} delay0
} -returnCodes error -result {path_gated_path_tt_0p70v_25c point path: measure delay0 failed}

test path-spice-7 {missing sample} -body {
    set values [dict get [record] points path values]
    set broken [dict create bench path_gated_path_tt_0p70v_25c points [dict create path \
        [dict create values [dict remove $values level1_2] failed {} errors {}]]]
    egwatt::path::spice_figures $broken [dict create VDD 0.7 delays {} levels {gclk {level1 {0 0 0}}}] run
} -returnCodes error -result {path_gated_path_tt_0p70v_25c point path: measure level1_2 is missing}

test path-seed-1 {seed file renamed to an instance and the block's nets} -body {
    set nodes [egwatt::bench::instance_seeds [case_text path_seed.nodeset] seed.nodeset u2 \
                   {vss 0 vdd vdd clk gclk d n1 qn q}]
    list [expr {[llength $nodes] / 2}] [lrange $nodes 0 9] [lsearch -all -inline -glob $nodes xdut*] \
         [dict get $nodes q]
} -result {401 {vdd 0.7 0 0 gclk 0 n1 0.7 xu2.n_m0_g 9.06232e-11} {} 0.7}

test path-seed-2 {internal node of the instance} -body {
    set nodes [egwatt::bench::instance_seeds [case_text path_seed.nodeset] seed.nodeset U1 \
                   {vss 0 vdd vdd clk clk d d qn n1}]
    dict get $nodes xu1.n_m0_s
} -result 0.699997

test path-seed-3 {garbled seed line names file and line} -body {
    set text [string map {"v(xdut.n_m0_s) = 0.699997" "v(xdut.n_m0_s) = 0.6999g7"} \
                  [case_text path_seed.nodeset]]
    egwatt::bench::instance_seeds $text seed.nodeset u1 {vss 0 vdd vdd clk clk d d qn n1}
} -returnCodes error -result {seed.nodeset:9: cannot read seed line '.nodeset v(xdut.n_m0_s) = 0.6999g7'}

test path-seed-4 {top node that is no pin of the cell} -body {
    egwatt::bench::instance_seeds [case_text path_seed.nodeset] seed.nodeset u1 {vss 0 vdd vdd clk clk d d}
} -returnCodes error -result {seed.nodeset:157: node qn is neither inside the cell nor one of its pins}

test path-seed-5 {empty seed file} -body {
    egwatt::bench::instance_seeds "* nothing\n" seed.nodeset u1 {vss 0 vdd vdd}
} -returnCodes error -result {seed.nodeset: no seed lines}

test path-merge-1 {shared net in agreement, sources left out} -body {
    egwatt::bench::merge_seeds "timed path start" {u1 {clk 0.0 n1 0.7 xu1.a 0.3} u2 {n1 0.69 q 0.7}} {clk 0.0 0 0.0} 0.7
} -result ".nodeset v(n1) = 0.7\n.nodeset v(xu1.a) = 0.3\n.nodeset v(q) = 0.7\n"

test path-merge-2 {shared net apart, first instance high} -body {
    egwatt::bench::merge_seeds "timed path start" {u1 {n1 0.7} u2 {n1 0.0}} {} 0.7
} -returnCodes error -result {timed path start: u2 has n1 at 0.0 V, u1 at 0.7 V}

test path-merge-3 {shared net apart, first instance low} -body {
    egwatt::bench::merge_seeds "timed path start" {u1 {n1 0.0} u2 {n1 0.7}} {} 0.7
} -returnCodes error -result {timed path start: u2 has n1 at 0.7 V, u1 at 0.0 V}

test path-merge-4 {state against its source, just past a tenth of the supply} -body {
    egwatt::bench::merge_seeds "timed path start" {g {ena 0.62} u1 {n1 0.7}} {ena 0.7} 0.7
} -returnCodes error -result {timed path start: g has ena at 0.62 V, its source at 0.7 V}

test path-merge-5 {state against its source, just inside} -body {
    egwatt::bench::merge_seeds "timed path start" {g {ena 0.64}} {ena 0.7} 0.7
} -result {}

# ----------------------------------------------------------------------
# Yosys log
# ----------------------------------------------------------------------

proc expected {design} {
    return [dict get $egwatt::path::synth_designs $design]
}

proc written {} {
    return {DFFHQNx1_ASAP7_75t_R ICGx1_ASAP7_75t_R}
}

proc gated_log {{map {}}} {
    return [egwatt::path::yosys_summary [string map $map [case_text path_yosys_gated.log]] \
                clock_gated_bank [expected clock_gated_bank] [written] log]
}

test path-yosys-1 {clock gated bank mapped} -body {
    gated_log
} -result {gate ICGx1_ASAP7_75t_R mapped {DFFHQNx1_ASAP7_75t_R 4 ICGx1_ASAP7_75t_R 1}}

test path-yosys-2 {plain bank mapped} -body {
    egwatt::path::yosys_summary [case_text path_yosys_bank.log] bank [expected bank] [written] log
} -result {gate {} mapped {DFFHQNx1_ASAP7_75t_R 4}}

test path-yosys-3 {another clock gate selected} -body {
    gated_log {"ICG \\ICGx1_ASAP7_75t_R" "ICG \\ICGP"}
} -returnCodes error -result {log: clockgate selected rising ICGP, expected rising ICGx1_ASAP7_75t_R}

test path-yosys-4 {no clock gate in the library} -body {
    gated_log {"Selected rising edge ICG \\ICGx1_ASAP7_75t_R from Liberty file\n" "" "Converted 4 FFs." "Converted 0 FFs."}
} -returnCodes error -result {log: clockgate selected no clock gate, expected rising ICGx1_ASAP7_75t_R}

test path-yosys-5 {a flop left out of the gating} -body {
    gated_log {"Converted 4 FFs." "Converted 3 FFs."}
} -returnCodes error -result {log: clockgate converted 3 flops, expected 4}

test path-yosys-6 {count of converted flops missing} -body {
    gated_log {"Converted 4 FFs.\n" ""}
} -returnCodes error -result {log: no single count of converted flops}

test path-yosys-7 {a second clock gate in the statistics} -body {
    gated_log {"        1    0.262   ICGx1_ASAP7_75t_R" "        2    0.525   ICGx1_ASAP7_75t_R"}
} -returnCodes error -result {log: mapped: 2 ICGx1_ASAP7_75t_R, expected 1}

test path-yosys-8 {an extra written cell in the statistics} -body {
    egwatt::path::yosys_summary [string map {"   ICGx1_ASAP7_75t_R\n" "   ICGx1_ASAP7_75t_R\n        1     0.26   ICGP\n"} \
        [case_text path_yosys_gated.log]] clock_gated_bank [expected clock_gated_bank] [concat [written] ICGP] log
} -returnCodes error -result {log: mapped: unexpected cell ICGP (1)}

test path-yosys-9 {an internal cell left unmapped} -body {
    gated_log {"   ICGx1_ASAP7_75t_R\n" "   ICGx1_ASAP7_75t_R\n        1        -   $_DLATCH_N_\n"}
} -returnCodes error -result {log: internal cell $_DLATCH_N_ left unmapped}

test path-yosys-10 {garbled statistics line} -body {
    gated_log {"        4    1.166   DFFHQNx1_ASAP7_75t_R" "        4    1.166   DFFHQNx1_ASAP7_75t_R x"}
} -returnCodes error -result {log: cannot read statistics line '        4    1.166   DFFHQNx1_ASAP7_75t_R x'}

test path-yosys-11 {no statistics} -body {
    gated_log {"Printing statistics." "Printing figures."}
} -returnCodes error -result {log: no statistics}

test path-yosys-12 {clockgate on the plain bank} -body {
    egwatt::path::yosys_summary [case_text path_yosys_gated.log] bank [expected bank] [written] log
} -returnCodes error -result {log: clockgate ran on bank, which has no clock gate}

test path-yosys-13 {statistics of another module} -body {
    gated_log {"=== clock_gated_bank ===" "=== bank ==="}
} -returnCodes error -result {log: statistics of module bank, expected clock_gated_bank}

# ----------------------------------------------------------------------
# OpenSTA link
# ----------------------------------------------------------------------

proc gated_cells {} {
    return [dict get [expected clock_gated_bank] cells]
}

test path-link-1 {plain bank link report} -body {
    set result [egwatt::path::link_summary [case_text path_link.rpt] [dict get [expected bank] cells] link]
    list [dict get $result library] [dict get $result written] [dict get $result linked] \
         [dict get $result endpoint]
} -result {egwatt_ss_0p63v_125c 4 {DFFHQNx1_ASAP7_75t_R 4} {state[0]}}

test path-link-2 {clock gated bank link report} -body {
    set result [egwatt::path::link_summary [case_text path_link_gated.rpt] [gated_cells] link]
    list [dict get $result instances] [dict get $result written] [dict get $result linked]
} -result {9 5 {DFFHQNx1_ASAP7_75t_R 4 ICGx1_ASAP7_75t_R 1}}

test path-link-3 {clock gate missing from the link} -body {
    egwatt::path::link_summary [case_text path_link.rpt] [gated_cells] link
} -returnCodes error -result {link: linked: no ICGx1_ASAP7_75t_R, expected 1}

test path-link-4 {an extra written cell linked} -body {
    set text [string map {"written 5\n" "written 6\n" "cell ICGx1_ASAP7_75t_R 1\n" "cell ICGP 1\ncell ICGx1_ASAP7_75t_R 1\n"} \
                  [case_text path_link_gated.rpt]]
    egwatt::path::link_summary $text [gated_cells] link
} -returnCodes error -result {link: linked: unexpected cell ICGP (1)}

test path-link-5 {cell line dropped} -body {
    set text [string map {"cell ICGx1_ASAP7_75t_R 1\n" ""} [case_text path_link_gated.rpt]]
    egwatt::path::link_summary $text [gated_cells] link
} -returnCodes error -result {link: the cell lines add to 4, the written library has 5 instances}

test path-link-6 {garbled cell line} -body {
    set text [string map {"cell ICGx1_ASAP7_75t_R 1" "cell ICGx1_ASAP7_75t_R one"} [case_text path_link_gated.rpt]]
    egwatt::path::link_summary $text [gated_cells] link
} -returnCodes error -result {link: cannot read line 'cell ICGx1_ASAP7_75t_R one'}

test path-link-7 {no timed endpoint} -body {
    egwatt::path::link_summary [string map {"(MET)" ""} [case_text path_link_gated.rpt]] [gated_cells] link
} -returnCodes error -result {link: no timed endpoint in the link report}

test path-link-8 {count line missing} -body {
    egwatt::path::link_summary [string map {"instances 9" ""} [case_text path_link_gated.rpt]] [gated_cells] link
} -returnCodes error -result {link: no single 'instances' line in the link report}

test path-link-9 {flop count other than expected} -body {
    set text [string map {"written 5\n" "written 6\n" "cell DFFHQNx1_ASAP7_75t_R 4" "cell DFFHQNx1_ASAP7_75t_R 5"} \
                  [case_text path_link_gated.rpt]]
    egwatt::path::link_summary $text [gated_cells] link
} -returnCodes error -result {link: linked: 5 DFFHQNx1_ASAP7_75t_R, expected 4}

proc mapped {{map {}} {count 1}} {
    egwatt::path::tied_low [string map $map [case_text path_mapped_gated.v]] ICGx1_ASAP7_75t_R SE $count mapped.v
}

test path-tied-1 {test pin of the clock gate tied low} -body {
    mapped
} -result {}

test path-tied-2 {test pin tied high} -body {
    mapped {".SE(1'b0)" ".SE(1'b1)"}
} -returnCodes error -result {mapped.v: ICGx1_ASAP7_75t_R _09_ has its SE pin not tied to 0}

test path-tied-3 {test pin left open} -body {
    mapped {",\n    .SE(1'b0)" ""}
} -returnCodes error -result {mapped.v: ICGx1_ASAP7_75t_R _09_ has its SE pin not tied to 0}

test path-tied-4 {fewer clock gates than expected} -body {
    mapped {} 2
} -returnCodes error -result {mapped.v: 1 instances of ICGx1_ASAP7_75t_R, expected 2}

test path-written-1 {cell names of a written library} -body {
    set text "library (x) {\n  cell (DFFHQNx1_ASAP7_75t_R) {\n  }\n  cell (\"ICGx1_ASAP7_75t_R\") {\n  }\n}\n"
    egwatt::path::written_cells [makeFile $text path_cells.lib]
} -result {DFFHQNx1_ASAP7_75t_R ICGx1_ASAP7_75t_R}

test path-written-2 {library without cells} -body {
    egwatt::path::written_cells [makeFile "library (x) {\n}\n" path_empty.lib]
} -returnCodes error -match glob -result {written library */path_empty.lib holds no cell}

# ----------------------------------------------------------------------
# Tool logs
# ----------------------------------------------------------------------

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

foreach name {case_text figures gated_reports gated gated_arrivals gated_instances expected written
              gated_log gated_cells mapped record record_figures} {
    rename $name {}
}
cleanupTests
