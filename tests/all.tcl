# ----------------------------------------------------------------------
# all.tcl      unit test runner, one process a file
# ----------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
set pattern [expr {[llength $argv] >= 2 && [lindex $argv 0] eq "-file" ? [lindex $argv 1] : "*.test"}]

# A file counts by its tcltest totals; a file that dies, or prints no
# totals, counts as one failure. A skipped test fails the run, because a
# missing kit or tool must never pass unseen.
set temporary [file join [file dirname $here] build tests]
file mkdir $temporary
set passed 0
set failed 0
set skipped 0
cd $here
foreach file [lsort [glob -directory $here $pattern]] {
    set status [catch {
        exec [info nameofexecutable] $file -testdir $here -tmpdir $temporary 2>@1
    } output]
    puts $output
    if {[regexp -line {^\S+:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} \
             $output -> total pass skip fail]} {
        incr passed $pass
        incr failed $fail
        incr skipped $skip
        if {$status != 0 && $fail == 0} {
            puts "[file tail $file]: exited with an error after its totals"
            incr failed
        }
    } else {
        puts "[file tail $file]: no totals, counted as one failure"
        incr failed
    }
}
puts "$passed passed, $failed failed, $skipped skipped"
exit [expr {$failed > 0 || $skipped > 0}]
