# ----------------------------------------------------------------------
# core.test      corners, cells, netlists, sessions, logs, Liberty reader
# ----------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

# the package, also when this file runs in its own interpreter
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require egwatt

proc case_path {name} {
    return [file join [testsDirectory] cases $name]
}

# One define_corner call, read from a case script so that it has a file
# and line of its own.
proc corner_call {args} {
    set ::egwatt::case_options $args
    try {
        namespace eval egwatt [list source [case_path core_corner_call.tcl]]
    } finally {
        unset ::egwatt::case_options
    }
}

set call_place "[case_path core_corner_call.tcl]:5"

# ----------------------------------------------------------------------
# Corners and headers
# ----------------------------------------------------------------------

set fresh_corners {
    set saved_corners $egwatt::corners
    set egwatt::corners [dict create]
}
set restore_corners {
    set egwatt::corners $saved_corners
}

test corner-shipped-1 {shipped header gives the corner its grid and supply} -setup $fresh_corners -body {
    set header_file [egwatt::shipped_header 7nm_TT {}]
    corner_call -model 7nm_TT -temp 25 -supply 0.7 -header $header_file
    set corner [egwatt::corner case_corner]
    list [dict get $corner model] [dict get $corner temp] [dict get $corner vdd] \
        [expr {[dict get $corner header_file] eq $header_file}] \
        [file exists [dict get $corner model_file]] \
        [llength [dict get $corner header slews]] [llength [dict get $corner header loads]] \
        [dict get $corner header units time_unit]
} -cleanup $restore_corners -result {7nm_TT 25.0 0.7 1 1 7 7 1ps}

test corner-shipped-2 {corner records the file and line of its call} -setup $fresh_corners -body {
    corner_call -model 7nm_TT -temp 25 -supply 0.7
    dict get [egwatt::corner case_corner] place
} -cleanup $restore_corners -result $call_place

test corner-factor-1 {supply factor 0.9 of the header nominal voltage} -setup $fresh_corners -body {
    set nominal [dict get [egwatt::read_header [egwatt::shipped_header 7nm_TT {}]] nom_voltage]
    corner_call -model 7nm_TT -temp 25 -supply_factor 0.9
    set vdd [dict get [egwatt::corner case_corner] vdd]
    list [expr {$vdd == 0.9 * $nominal}] [format %.4f $vdd]
} -cleanup $restore_corners -result {1 0.6300}

test corner-factor-2 {supply factor on the made-up header} -setup $fresh_corners -body {
    corner_call -model 7nm_TT -temp 50 -supply_factor 0.9 -header [case_path core_header.lib]
    format %.4f [dict get [egwatt::corner case_corner] vdd]
} -cleanup $restore_corners -result 0.5400

test corner-model-1 {unknown model names the call} -setup $fresh_corners -body {
    corner_call -model nokit -temp 25 -supply 0.7
} -cleanup $restore_corners -returnCodes error \
    -result "$call_place: corner case_corner names model 'nokit', which the kit does not have ([file join $env(PDK_ROOT) asap7 models ngspice nokit.pm])"

test corner-supply-1 {corner without a supply} -setup $fresh_corners -body {
    corner_call -model 7nm_TT -temp 25
} -cleanup $restore_corners -returnCodes error \
    -result "$call_place: corner case_corner needs exactly one of -supply and -supply_factor"

test corner-supply-2 {corner with both supply and factor} -setup $fresh_corners -body {
    corner_call -model 7nm_TT -temp 25 -supply 0.7 -supply_factor 0.9
} -cleanup $restore_corners -returnCodes error \
    -result "$call_place: corner case_corner needs exactly one of -supply and -supply_factor"

test corner-supply-3 {supply factor that is not a number} -setup $fresh_corners -body {
    corner_call -model 7nm_TT -temp 25 -supply_factor nine
} -cleanup $restore_corners -returnCodes error \
    -result "$call_place: corner case_corner: -supply_factor 'nine' is not a positive number"

test corner-header-1 {missing header file names the call and the file} -setup $fresh_corners -body {
    corner_call -model 7nm_TT -temp 25 -supply 0.7 -header [case_path core_header_absent.lib]
} -cleanup $restore_corners -returnCodes error -match glob \
    -result "$call_place: *[case_path core_header_absent.lib]*"

test corner-header-2 {garbled header names the header file and line} -setup $fresh_corners -body {
    corner_call -model 7nm_TT -temp 25 -supply 0.7 -header [case_path core_header_stray.lib]
} -cleanup $restore_corners -returnCodes error \
    -result "$call_place: corner case_corner: [case_path core_header_stray.lib]:11: expected ':' or '(' after 'nom_process', found '1'"

test corner-header-3 {header without a required template} -setup $fresh_corners -body {
    corner_call -model 7nm_TT -temp 25 -supply 0.7 -header [case_path core_header_notemplate.lib]
} -cleanup $restore_corners -returnCodes error \
    -result "$call_place: corner case_corner: [case_path core_header_notemplate.lib]:2: header has no template power_template_7x7 with index_1"

test corner-header-4 {nominal voltage that is not a number} -setup $fresh_corners -body {
    corner_call -model 7nm_TT -temp 25 -supply_factor 0.9 -header [case_path core_header_voltage.lib]
} -cleanup $restore_corners -returnCodes error -match regexp \
    -result "^$call_place: corner case_corner: [case_path core_header_voltage.lib]:\[0-9\]+: header attribute nom_voltage is missing or not a number \\('0.6V'\\)\$"

test header-read-1 {made-up header read up to its first cell} -body {
    set header [egwatt::read_header [case_path core_header.lib]]
    list [dict get $header name] [dict get $header nom_voltage] [dict get $header nom_temperature] \
        [dict get $header slews] [dict get $header loads] \
        [dict get $header templates passive_power_template_7x1 type]
} -result {core_header 0.6 50.0 {4.0 8.0 16.0 32.0 64.0 128.0 256.0} {0.5 1.0 2.0 4.0 8.0 16.0 32.0} power_lut_template}

# ----------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------

set fresh_cells {
    set saved_cells $egwatt::cells
    set egwatt::cells [dict create]
}
set restore_cells {
    set egwatt::cells $saved_cells
}

test cell-confirm-1 {cell absent from the kit netlist} -setup $fresh_cells -body {
    namespace eval egwatt {
        define_cell NOCELLx1_ASAP7_75t_R -pins {VSS VDD CLK D QN} \
            -ff {IQ IQN clocked_on CLK next_state D} -function {QN IQN}
    }
    egwatt::confirm_cells NOCELLx1_ASAP7_75t_R
} -cleanup $restore_cells -returnCodes error \
    -result "cell NOCELLx1_ASAP7_75t_R is not in the kit netlist [file join $env(PDK_ROOT) asap7 netlist asap7sc7p5t_28_R.sp]"

test cell-confirm-2 {port order differs from the kit netlist} -setup $fresh_cells -body {
    namespace eval egwatt {
        define_cell DFFHQNx1_ASAP7_75t_R -pins {VSS VDD D CLK QN} \
            -ff {IQ IQN clocked_on CLK next_state D} -function {QN IQN}
    }
    egwatt::confirm_cells DFFHQNx1_ASAP7_75t_R
} -cleanup $restore_cells -returnCodes error \
    -result "cell DFFHQNx1_ASAP7_75t_R: kit netlist [file join $env(PDK_ROOT) asap7 netlist asap7sc7p5t_28_R.sp] has ports {VSS VDD CLK D QN}, the cell list has {VSS VDD D CLK QN}"

test cell-confirm-3 {matching cell passes} -setup $fresh_cells -body {
    namespace eval egwatt {
        define_cell DFFHQNx1_ASAP7_75t_R -pins {VSS VDD CLK D QN} \
            -ff {IQ IQN clocked_on CLK next_state D} -function {QN IQN}
    }
    egwatt::confirm_cells DFFHQNx1_ASAP7_75t_R
} -cleanup $restore_cells -result DFFHQNx1_ASAP7_75t_R

test cell-confirm-4 {missing netlist} -setup $fresh_cells -body {
    egwatt::confirm_cells TINYx1 [case_path core_netlist_absent.sp]
} -cleanup $restore_cells -returnCodes error \
    -result "kit netlist [case_path core_netlist_absent.sp] is missing"

# ----------------------------------------------------------------------
# Netlist preparation
# ----------------------------------------------------------------------

test netlist-line-1 {device line: N name, W and annotations gone, L and nfin kept} -body {
    egwatt::netlist::prepare_line {M0 VSS N_M0_g N_M0_s VSS nmos_rvt L=2e-08 W=5.4e-08 nfin=2 $X=0.071 $Y=0.027}
} -result {N0 VSS N_M0_g N_M0_s VSS nmos_rvt L=2e-08 nfin=2}

test netlist-line-2 {lower-case device line} -body {
    egwatt::netlist::prepare_line {m12 d g s b pmos_rvt l=2e-08 w=8.1e-08 nfin=3}
} -result {N12 d g s b pmos_rvt l=2e-08 nfin=3}

test netlist-line-3 {resistor line loses its annotations} -body {
    egwatt::netlist::prepare_line {r1 16 15 1.92382 $w=1.3e-08 $l=8.3e-09 $layer=M1 $thickness=3.6e-08 $X=0.08 $Y=0.16 $X2=0.081 $Y2=0.1517}
} -result {r1 16 15 1.92382}

test netlist-line-4 {capacitor line loses its annotations} -body {
    egwatt::netlist::prepare_line {cc_1 N_15_1 N_6_15 0.00756212f $X=0.486 $Y=0.0405}
} -result {cc_1 N_15_1 N_6_15 0.00756212f}

test netlist-line-5 {resistor under the floor is raised to it} -body {
    list [egwatt::netlist::prepare_line {r5 1 5 1e-05}] \
        [egwatt::netlist::prepare_line {r6 1 5 0.000999}] \
        [egwatt::netlist::prepare_line {r7 1 5 0.001}] \
        [egwatt::netlist::prepare_line {r8 1 5 0.0011}]
} -result {{r5 1 5 1e-3} {r6 1 5 1e-3} {r7 1 5 0.001} {r8 1 5 0.0011}}

test netlist-line-6 {resistor with a garbled value fails} -body {
    egwatt::netlist::prepare_line {r9 1 5 1k2}
} -returnCodes error -match glob -result {*not 'name node node value'*}

test netlist-subcircuits-1 {subcircuits by name, continuations joined} -body {
    set found [egwatt::netlist::subcircuits [case_path core_netlist.sp]]
    list [lsort [dict keys $found]] [llength [dict get $found TINYx1]] \
        [regsub -all { +} [lindex [dict get $found TINYx1] end-2] " "]
} -result {{BROKENx1 PM_TINYx1%A PM_TINYx1%Y TINYx1} 10 {x_PM_TINYx1%Y VSS Y N_M0_d N_M1_d PM_TINYx1%Y}}

test netlist-cut-1 {cell with its two parasitic subcircuits, callees first} -body {
    set text [egwatt::netlist::cut [egwatt::netlist::subcircuits [case_path core_netlist.sp]] TINYx1]
    regsub -all { +} $text " "
} -result {.subckt PM_TINYx1%Y vss Y N_M0_d N_M1_d
r1 N_M0_d Y 8.1
r2 N_M1_d Y 8.3
c1 Y vss 0.011f
.ends

.subckt PM_TINYx1%A vss A N_M0_g N_M1_g
r1 A N_A_2 12.5
c1 N_A_2 vss 0.0052f
r2 N_A_2 N_M0_g 3.2
r3 N_A_2 N_M1_g 3.4
.ends

.subckt TINYx1 VSS VDD A Y
N0 N_M0_d N_M0_g VSS VSS nmos_rvt L=2e-08 nfin=2
N1 N_M1_d N_M1_g VDD VDD pmos_rvt L=2e-08 nfin=2
x_PM_TINYx1%A VSS A N_M0_g N_M1_g PM_TINYx1%A
x_PM_TINYx1%Y VSS Y N_M0_d N_M1_d PM_TINYx1%Y
cc_1 N_M0_g Y 0.0015f
.ends

}

test netlist-cut-2 {call to an undefined subcircuit} -body {
    egwatt::netlist::cut [egwatt::netlist::subcircuits [case_path core_netlist.sp]] BROKENx1
} -returnCodes error -result {cell BROKENx1 calls PM_BROKENx1%A, which the netlist does not define}

test netlist-cut-3 {cell not in the netlist} -body {
    egwatt::netlist::cut [egwatt::netlist::subcircuits [case_path core_netlist.sp]] NOCELLx1
} -returnCodes error -result {cell NOCELLx1 has no subcircuit}

# ----------------------------------------------------------------------
# Session key
# ----------------------------------------------------------------------

# A small kit of its own, so that the OSDI model can change.
set session_files {
    set model [makeFile ".model nmos_rvt nmos level=72\n" core_key.pm]
    set netlist [makeFile ".subckt TINYx1 VSS VDD A Y\n.ends\n" core_key.sp]
    set egwatt::file_digests [dict create]
    set saved_kit [array get env PDK_ROOT]
    set env(PDK_ROOT) [makeDirectory core_kit]
    set osdi_dir [file join $env(PDK_ROOT) asap7 models osdi]
    file mkdir $osdi_dir
    set osdi [makeFile "osdi one" bsimcmg.osdi $osdi_dir]
}
set session_cleanup {
    removeFile core_key.pm
    removeFile core_key.sp
    removeDirectory core_kit
    unset env(PDK_ROOT)
    array set env $saved_kit
}

test session-key-1 {equal inputs give equal keys} -setup $session_files -body {
    set first [egwatt::session_key "deck\n.end\n" [list $model $netlist]]
    set second [egwatt::session_key "deck\n.end\n" [list $model $netlist]]
    list [expr {$first eq $second}] [string length $first]
} -cleanup $session_cleanup -result {1 64}

test session-key-2 {deck text change changes the key} -setup $session_files -body {
    set first [egwatt::session_key "deck\n.temp 25\n" [list $model $netlist]]
    set second [egwatt::session_key "deck\n.temp 26\n" [list $model $netlist]]
    expr {$first ne $second}
} -cleanup $session_cleanup -result 1

test session-key-3 {netlist content change changes the key} -setup $session_files -body {
    set first [egwatt::session_key "deck\n" [list $model $netlist]]
    makeFile ".subckt TINYx1 VSS VDD A Y\nr1 A Y 1\n.ends\n" core_key.sp
    set second [egwatt::session_key "deck\n" [list $model $netlist]]
    expr {$first ne $second}
} -cleanup $session_cleanup -result 1

test session-key-4 {model content change changes the key} -setup $session_files -body {
    set first [egwatt::session_key "deck\n" [list $model $netlist]]
    makeFile ".model nmos_rvt nmos level=72 nfin=3\n" core_key.pm
    set second [egwatt::session_key "deck\n" [list $model $netlist]]
    expr {$first ne $second}
} -cleanup $session_cleanup -result 1

test session-key-5 {missing input file} -setup $session_files -body {
    egwatt::session_key "deck\n" [list $model [file join [temporaryDirectory] core_key_absent.sp]]
} -cleanup $session_cleanup -returnCodes error \
    -result "session input [file join [temporaryDirectory] core_key_absent.sp] is missing"

test session-key-6 {OSDI content change of the same size changes the key} -setup $session_files -body {
    set first [egwatt::session_key "deck\n" [list $model $netlist]]
    makeFile "osdi two" bsimcmg.osdi $osdi_dir
    set second [egwatt::session_key "deck\n" [list $model $netlist]]
    expr {$first ne $second}
} -cleanup $session_cleanup -result 1

test session-key-7 {kept OSDI digest: new mtime changes the key, same file keeps it} -setup $session_files -body {
    file mtime $osdi 1000000
    set first [egwatt::session_key "deck\n" [list $model $netlist]]
    set again [egwatt::session_key "deck\n" [list $model $netlist]]
    set kept [dict exists $egwatt::file_digests $osdi]
    makeFile "osdi two" bsimcmg.osdi $osdi_dir
    file mtime $osdi 1000100
    set second [egwatt::session_key "deck\n" [list $model $netlist]]
    list $kept [expr {$first eq $again}] [expr {$first ne $second}]
} -cleanup $session_cleanup -result {1 1 1}

test session-key-8 {missing OSDI model names the file} -setup $session_files -body {
    file delete $osdi
    egwatt::session_key "deck\n" [list $model $netlist]
} -cleanup $session_cleanup -returnCodes error \
    -result "session input [file join [temporaryDirectory] core_kit asap7 models osdi bsimcmg.osdi] is missing"

test session-key-9 {digest kept two seconds after the mtime, not one} -setup $session_files -body {
    file mtime $osdi 1000000
    egwatt::file_digest $osdi 1000001
    set young [dict exists $egwatt::file_digests $osdi]
    egwatt::file_digest $osdi 1000002
    set settled [dict exists $egwatt::file_digests $osdi]
    list $young $settled
} -cleanup $session_cleanup -result {0 1}

# digest from sha256sum of the same nine bytes
test session-key-10 {digest is the SHA-256 of the file, fresh and kept} -setup $session_files -body {
    file mtime $osdi 1000000
    list [egwatt::file_digest $osdi] [egwatt::file_digest $osdi]
} -cleanup $session_cleanup \
    -result [lrepeat 2 b544285c488dd0f9e5739b2119d0ce707431b73741c8611054d7bbb6e96a9cbb]

# ----------------------------------------------------------------------
# Log parsing and measures
# ----------------------------------------------------------------------

proc case_record {} {
    set record [egwatt::measure::parse [egwatt::read_text [case_path core_measure.log]]]
    dict set record bench arc.rise
    return $record
}

test measure-parse-1 {points in order, values read} -body {
    set record [case_record]
    list [dict get $record order] \
        [egwatt::measure::value $record rise_s0_l0 tout] \
        [egwatt::measure::value $record rise_s0_l0 q0] \
        [egwatt::measure::value $record rise_s1_l0 tin]
} -result {{rise_s0_l0 rise_s0_l1 rise_s1_l0} 6.234e-11 -1.2e-15 5.2e-11}

test measure-parse-2 {names are read in lower case} -body {
    list [egwatt::measure::value [case_record] rise_s0_l0 q1] [egwatt::measure::value [case_record] rise_s0_l0 Q1]
} -result {-1.25e-15 -1.25e-15}

test measure-value-1 {failed measure names bench, point and measure} -body {
    egwatt::measure::value [case_record] rise_s0_l0 q2
} -returnCodes error -result {arc.rise point rise_s0_l0: measure q2 failed}

test measure-value-2 {missing measure} -body {
    egwatt::measure::value [case_record] rise_s0_l0 q3
} -returnCodes error -result {arc.rise point rise_s0_l0: measure q3 is missing}

test measure-value-3 {missing point} -body {
    egwatt::measure::value [case_record] rise_s9_l9 tin
} -returnCodes error -result {arc.rise point rise_s9_l9: no such point in the log}

test measure-fatal-1 {fatal line voids its point, values and all} -body {
    egwatt::measure::value [case_record] rise_s0_l1 tin
} -returnCodes error -match glob -result {arc.rise point rise_s0_l1: doAnalyses: TRAN:  Timestep too small*}

test measure-fatal-2 {fatal line in a point leaves the session clean} -body {
    dict get [case_record] errors
} -result {}

test measure-fatal-3 {fatal line before any point voids the session} -body {
    dict get [egwatt::measure::parse "Error on line 12 : tran 1p\npoint = a\nq0 = 1\n"] errors
} -result {{Error on line 12 : tran 1p}}

test measure-fatal-4 {session error kept past a failed measure} -body {
    set log "Error on line 12 : tran 1p\npoint = a\n meas tran q0 integ i(vdd) from=1p to=2p failed!\n"
    dict get [egwatt::measure::parse $log] errors
} -result {{Error on line 12 : tran 1p}}

test measure-fatal-5 {measure complaint is not fatal} -body {
    dict get [egwatt::measure::parse "point = a\nError: measure  q2 integ: out of interval\n"] points a errors
} -result {}

# ngspice 45 prints this for an integral whose from= lies past the data.
test measure-parse-4 {a measure printed with an interval of nan is failed} -body {
    set record [egwatt::measure::parse "point = a\nq0 = 1e-15 from= 4e-11 to= 2e-10\nq1                  =  0.00000e+00 from=         nan to=  3.00000e-10\n"]
    dict set record bench b
    list [egwatt::measure::value $record a q0] [catch {egwatt::measure::value $record a q1} message] $message
} -result {1e-15 1 {b point a: measure q1 failed}}

test measure-parse-3 {point printed twice} -body {
    dict get [egwatt::measure::parse "point = a\nq0 = 1\npoint = a\n"] errors
} -result {{point 'a' appears twice}}

# ----------------------------------------------------------------------
# Liberty reader
# ----------------------------------------------------------------------

proc case_library {} {
    return [egwatt::lib::parse [egwatt::read_text [case_path core_library.lib]] core_library.lib]
}

test lib-parse-1 {groups, simple and complex attributes} -body {
    set library [lindex [case_library] 0]
    set cell [egwatt::lib::child $library cell TINYx1.5]
    list [dict get $library type] [dict get $library args] [egwatt::lib::attr $library time_unit] \
        [egwatt::lib::complex_args $library capacitive_load_unit] \
        [llength [egwatt::lib::children $library cell]] [egwatt::lib::attr $cell area] \
        [dict get $cell line] [egwatt::lib::attr [egwatt::lib::child $cell pin Y] function]
} -result {library core_library 1ps {1 ff} 2 0.2 8 !A}

test lib-table-1 {table numbers across continuations and comments} -body {
    set cell [egwatt::lib::child [lindex [case_library] 0] cell TINYx1.5]
    set timing [egwatt::lib::first [egwatt::lib::child $cell pin Y] timing]
    egwatt::lib::table [egwatt::lib::first $timing cell_rise]
} -result {index_1 {4.0 16.0} index_2 {0.5 2.0 8.0} values {{1.5 2.5 4.5} {3.0 4.25 -0.05}}}

test lib-table-2 {non-number in a table} -body {
    set group [lindex [egwatt::lib::parse "cell_rise (t) \{\n  index_1 (\"1, 2\");\n  values (\"1, x2\");\n\}\n"] 0]
    egwatt::lib::table $group
} -returnCodes error -result {not a number: 'x2'}

test lib-attr-1 {missing attribute names the group line} -body {
    egwatt::lib::attr [lindex [case_library] 0] nom_voltage
} -returnCodes error -result {line 2: library (core_library) has no attribute 'nom_voltage'}

test lib-parse-2 {unclosed group} -body {
    egwatt::lib::parse "library (x) \{\n  cell (a) \{\n    area : 1;\n  \}\n" garbled.lib
} -returnCodes error -result {garbled.lib:5: group 'library' is not closed}

test lib-parse-3 {stray token} -body {
    egwatt::lib::parse "library (x) \{\n  time_unit : \"1ps\";\n  area 1;\n\}\n" garbled.lib
} -returnCodes error -result {garbled.lib:3: expected ':' or '(' after 'area', found '1'}

test lib-parse-4 {stray closing brace} -body {
    egwatt::lib::parse "library (x) \{\n  area : 1;\n\}\n\}\n" garbled.lib
} -returnCodes error -result "garbled.lib:4: expected a name, found '\}'"

test lib-parse-5 {a simple attribute ends at its line without a semicolon} -body {
    set group [lindex [egwatt::lib::parse "cell (a) \{\n  area : 0.29\n  pin (A) \{\n    direction : input;\n  \}\n\}\n"] 0]
    list [dict get $group attrs] [llength [egwatt::lib::children $group pin]]
} -result {{area 0.29} 1}

test lib-parse-6 {an attribute with no value names its own line} -body {
    egwatt::lib::parse "library (x) \{\n  area : ;\n\}\n" garbled.lib
} -returnCodes error -result {garbled.lib:2: attribute 'area' has no value}

test lib-cell-1 {cell cut by name} -body {
    egwatt::lib::cell_text [egwatt::read_text [case_path core_library.lib]] TINYx1
} -result "cell (TINYx1) \{\n    area : 0.1;\n  \}"

test lib-cell-2 {cell cut with a dot in its name} -body {
    set body [egwatt::lib::cell_text [egwatt::read_text [case_path core_library.lib]] TINYx1.5]
    list [string range $body 0 16] [string range $body end-2 end] \
        [dict get [lindex [egwatt::lib::parse $body] 0] args]
} -result [list "cell (TINYx1.5) \{" "  \}" TINYx1.5]

test lib-cell-3 {dot is not a wildcard} -body {
    egwatt::lib::cell_text [egwatt::read_text [case_path core_library.lib]] TINYx1x5
} -result {}

rename case_path {}
rename corner_call {}
rename case_record {}
rename case_library {}
# the cell list, for the tests below
namespace eval egwatt [list source [file join [file dirname [testsDirectory]] config cells.tcl]]

test characterize-kind-1 {a scan flop's arcs from several side states pass, and an unknown corner stops it} -body {
    egwatt::characterize_power -cell SDFHx1_ASAP7_75t_R -corner nokit
} -returnCodes error -match glob -result {unknown corner 'nokit'*}

test characterize-kind-2 {a latch is refused before any run} -body {
    egwatt::characterize_power -cell DHLx1_ASAP7_75t_R -corner nokit
} -returnCodes error -result {characterize_power: DHLx1_ASAP7_75t_R is a latch cell with outputs {Q}; only flip-flops and clock gates with one output are written so far}

test corner-shipped-3 {a corner is shipped when the header's nominal conditions are its own} -body {
    set header [dict create nom_voltage 0.63 nom_temperature 100.0]
    lmap conditions {{0.63 100.0} {0.63 125.0} {0.567 100.0}} {
        lassign $conditions vdd temp
        egwatt::shipped_corner [dict create header $header vdd $vdd temp $temp]
    }
} -result {1 0 0}

test grid-middles-1 {interval middles and probe lines of an index} -body {
    list [egwatt::middles {5 10 20 40}] [egwatt::ends_and_middle {1 2 3 4 5 6 7}] \
        [egwatt::ends_and_middle {0.72 1.44}]
} -result {{7.5 15.0 30.0} {1 4 7} {0.72 1.44}}

# ----------------------------------------------------------------------
# Test runner
# ----------------------------------------------------------------------

# exit code and closing line of the runner on one case file
proc run_runner {case} {
    set code 0
    if {[catch {
        exec [info nameofexecutable] [file join [testsDirectory] all.tcl] -file [file join cases $case]
    } output options]} {
        lassign [dict get $options -errorcode] kind - code
        if {$kind ne "CHILDSTATUS"} { error $output }
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return [list $code [lindex [split [string trim $output] \n] end]]
}

test runner-skip-1 {one skipped test fails the run} -body {
    run_runner runner_skip.test
} -result {1 {1 passed, 0 failed, 1 skipped}}

test runner-skip-2 {no skipped test passes the run} -body {
    run_runner runner_pass.test
} -result {0 {1 passed, 0 failed, 0 skipped}}

# ----------------------------------------------------------------------
# Liberty writer
# ----------------------------------------------------------------------

# A made-up model of two slews and two loads, every table a constant,
# for the cell kind's groups and attributes only.
proc writer_model {cell_name} {
    set cell [egwatt::cell $cell_name]
    set table {{1.0 2.0} {3.0 4.0}}
    set arcs [dict create slews {5.0 320.0} loads {0.72 46.08} related [lindex [dict get $cell inputs] end] \
                  output [lindex [dict get $cell outputs] 0]]
    foreach edge {rise fall} {
        foreach field {delay slew energy} { dict set arcs $edge $field $table }
    }
    set capacitance [dict create]
    foreach pin [dict get $cell inputs] { dict set capacitance $pin {rise 0.4 fall 0.5} }
    set leakage [dict create "([join [dict get $cell inputs] { * }])" {total_pw 100.0}]
    return [dict create cell $cell_name arcs $arcs capacitance $capacitance leakage $leakage held {}]
}

test liberty-gate-1 {a clock gate is written with its category, latch group and pin roles} -body {
    set text [egwatt::liberty::cell_text [writer_model ICGx1_ASAP7_75t_R]]
    set cell [lindex [egwatt::lib::parse $text writer] 0]
    set latch [egwatt::lib::first $cell latch]
    set gclk [egwatt::lib::child $cell pin GCLK]
    set timing [egwatt::lib::first $gclk timing]
    list [egwatt::lib::attr $cell clock_gating_integrated_cell] [dict get $latch args] \
        [egwatt::lib::attr $latch enable] [egwatt::lib::attr $latch data_in] \
        [egwatt::lib::attr [egwatt::lib::child $cell pin ENA] clock_gate_enable_pin] \
        [egwatt::lib::attr [egwatt::lib::child $cell pin SE] clock_gate_test_pin] \
        [egwatt::lib::attr [egwatt::lib::child $cell pin CLK] clock_gate_clock_pin] \
        [egwatt::lib::attr [egwatt::lib::child $cell pin CLK] clock] \
        [egwatt::lib::attr $gclk clock_gate_out_pin] [egwatt::lib::attr $gclk function] \
        [egwatt::lib::attr $timing timing_type] [egwatt::lib::attr $timing timing_sense] \
        [llength [egwatt::lib::children $cell ff]]
} -result {latch_posedge_precontrol {IQ IQN} !CLK {ENA + SE} true true true true true {CLK * IQ} combinational positive_unate 0}

test liberty-gate-2 {a flop keeps its ff group and edge arc, with no clock gate attribute} -body {
    set text [egwatt::liberty::cell_text [writer_model DFFHQNx1_ASAP7_75t_R]]
    set cell [lindex [egwatt::lib::parse $text writer] 0]
    set timing [egwatt::lib::first [egwatt::lib::child $cell pin QN] timing]
    list [egwatt::lib::attr $cell clock_gating_integrated_cell none] [llength [egwatt::lib::children $cell ff]] \
        [egwatt::lib::attr $timing timing_type] [egwatt::lib::attr $timing timing_sense] \
        [egwatt::lib::attr [egwatt::lib::child $cell pin CLK] clock_gate_clock_pin none]
} -result {none 1 rising_edge non_unate none}

test liberty-gate-3 {a latch cell is refused by the writer} -body {
    egwatt::liberty::cell_text [writer_model DHLx1_ASAP7_75t_R]
} -returnCodes error -result {liberty: DHLx1_ASAP7_75t_R is a latch cell, which the writer does not build}

cleanupTests
