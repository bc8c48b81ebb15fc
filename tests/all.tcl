# ----------------------------------------------------------------------
# all.tcl -- run every tests/*.test file with tcltest
# ----------------------------------------------------------------------
# Usage: tclsh tests/all.tcl ?tcltest options?
#
# The files are sourced into this interpreter, so the counts of all
# files add up in tcltest::numTests. The last line printed is
# "N passed, M failed"; the exit status is 1 when M is not zero or no
# test passed. Counted as failed, beside failed tests:
#   a test file that stops before its cleanupTests   one per file
#   a test skipped by a constraint                   one per test

package require tcltest 2.5

set test_dir [file dirname [file normalize [info script]]]

# ----------------------------------------------------------------------
# Counts
# ----------------------------------------------------------------------
set passed        0
set failed        0
set skipped_by    0
set files_ended   {}

# cleanupTests calls this hook first, before it clears the counts
proc tcltest::cleanupTestsHook {} {
    variable numTests
    variable skippedBecause
    set ::passed $numTests(Passed)
    set ::failed $numTests(Failed)
    set ::skipped_by 0
    foreach constraint [array names skippedBecause] {
        incr ::skipped_by $skippedBecause($constraint)
    }
    lappend ::files_ended [file normalize [info script]]
}

# ----------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------
tcltest::configure -testdir $test_dir -file *.test -singleproc 1 {*}$argv
tcltest::runAllTests

set files_stopped 0
# same file list as runAllTests
foreach file [tcltest::GetMatchingFiles] {
    if {[file normalize $file] ni $files_ended} {
        puts "stopped early: [file tail $file]"
        incr files_stopped
    }
}

set failed [expr {$failed + $files_stopped + $skipped_by}]
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
