# ----------------------------------------------------------------------
# runner_pass.test      runner case with no skipped test
# ----------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

test runner-case-1 {passes} -body {
    expr {1 + 1}
} -result 2

cleanupTests
