# ----------------------------------------------------------------------
# kit.test      comparison with the kit's shipped tables
# ----------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

# the package, also when this file runs in its own interpreter
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require egwatt

# ----------------------------------------------------------------------
# Kit medians
# ----------------------------------------------------------------------

proc kit_cell {} {
    set text [egwatt::read_text [file join [testsDirectory] cases check_kit_cell.lib]]
    return [lindex [egwatt::lib::parse $text check_kit_cell.lib] 0]
}

test check-kit-1 {kit energy sums the VDD and VSS groups} -body {
    dict get [egwatt::check::kit_energy [kit_cell] QN CLK rise] values
} -result {{1.1 2.2} {3.3 4.4}}

test check-kit-2 {kit leakage sums the VDD and VSS groups of each when} -body {
    egwatt::check::kit_leakage [kit_cell]
} -result {{(CLK * !QN)} 120.0 {(!CLK * QN)} 50.0}

test check-kit-3 {kit pin with one group for the clock fails} -body {
    set cell [kit_cell]
    set pin [egwatt::lib::child $cell pin QN]
    dict set pin groups [lrange [dict get $pin groups] 0 0]
    dict set cell groups [list $pin]
    egwatt::check::kit_energy $cell QN CLK rise
} -returnCodes error -result {kit pin QN has 1 internal_power groups for CLK, expected VDD and VSS}

test check-kit-4 {median just inside and just past 40 %} -body {
    set inside {{a 1.40 1.0} {b 1.40 1.0} {c 1.0 1.0}}
    set past {{a 1.401 1.0} {b 1.401 1.0} {c 1.0 1.0}}
    list [dict get [egwatt::check::median_verdict kit $inside 40.0] pass] \
        [dict get [egwatt::check::median_verdict kit $past 40.0] pass]
} -result {1 0}

test check-kit-5 {worst kit row is the largest error, in both orders} -body {
    list [dict get [egwatt::check::median_verdict kit {{a 1.1 1.0} {b 1.3 1.0}} 40.0] worst label] \
        [dict get [egwatt::check::median_verdict kit {{b 1.3 1.0} {a 1.1 1.0}} 40.0] worst label]
} -result {b b}

test check-kit-6 {garbled kit text fails} -body {
    egwatt::lib::parse "cell (KITx1) \{ pin (QN) \{ direction : ; \}" garbled.lib
} -returnCodes error -match glob -result {garbled.lib:*}

# ----------------------------------------------------------------------
# Histogram
# ----------------------------------------------------------------------

test check-histogram-1 {errors in bins of 10 %} -body {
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

test check-histogram-2 {zero reference goes to the last bin} -body {
    set result [egwatt::check::compare energy {{a 1.03 1.0} {b 0.01 0.0}} 5.0 0.01]
    lindex [egwatt::check::histogram $result] end
} -result "   >=100 %    1 [string repeat # 40]"

test check-histogram-3 {zero reference under the unbounded kit comparison} -body {
    set result [egwatt::check::compare kit {{a 1.03 1.0} {b 0.01 0.0}} Inf Inf]
    list [dict get [lindex [dict get $result rows] 1] percent] [lindex [egwatt::check::histogram $result] end]
} -result [list Inf "   >=100 %    1 [string repeat # 40]"]

cleanupTests
