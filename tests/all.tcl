# Tobiq measurement tests

package require tcltest 2.5
namespace import ::tcltest::*

set here [file normalize [file dirname [info script]]]
configure -testdir $here -tmpdir [file join [pwd] build tests] -verbose {start error}
file mkdir [temporaryDirectory]

# Run every test file in this interpreter, so that the counts add up.
proc ::tcltest::cleanupTests {args} {}
foreach file [lsort [glob -directory $here *.test]] {
    puts "== [file tail $file]"
    source $file
}

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
set skipped $::tcltest::numTests(Skipped)
if {$skipped > 0} {
    puts "skipped: [array get ::tcltest::skippedBecause]"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || $skipped > 0 || $passed == 0}]
