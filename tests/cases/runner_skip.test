# ----------------------------------------------------------------------
# runner_skip.test      runner case with one skipped test
# ----------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

testConstraint absent 0

test runner-case-1 {passes} -body {
    expr {1 + 1}
} -result 2

test runner-case-2 {skipped for a constraint that is never met} -constraints absent -body {
    expr {1 + 1}
} -result 2

cleanupTests
