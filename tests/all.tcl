# ----------------------------------------------------------------------------
# all.tcl   runs every test file in tests
# ----------------------------------------------------------------------------

package require Tcl 8.6
package require tcltest 2.5

namespace eval all {
    # Tests that fail against correct expectations.  They run apart, are
    # reported as known misses and do not fail the run.
    variable known_misses {}

    variable here [file dirname [file normalize [info script]]]
    variable scratch [file join \
        [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
        measure_tests_[pid]]
    variable tally {}
}

file delete -force $all::scratch
file mkdir $all::scratch
tcltest::configure -testdir $all::here -tmpdir $all::scratch -singleproc 0 \
    -file *.test

# ============================================================================
# Counting
# ============================================================================

# runAllTests ends with cleanupTests, which calls this hook with the counts
# of every file before it clears them
proc tcltest::cleanupTestsHook {} {
    variable numTests
    set ::all::tally [array get numTests]
}

# Runs the files once and returns {total passed failed}.  A file that stops
# with an error reports no counts, so a failed run without a failed test
# is counted as one failure.
proc all::run_pass {} {
    variable tally
    set tally {}
    set broken [tcltest::runAllTests]
    lassign [lmap name {Total Passed Failed} {dict get $tally $name}] \
        total passed failed
    if {$broken && $failed == 0} {
        puts "a test file stopped with an error"
        set failed 1
    }
    return [list $total $passed $failed]
}

# ============================================================================
# Runs
# ============================================================================

tcltest::configure -skip $all::known_misses
lassign [all::run_pass] total passed failed

set missed 0
foreach name $all::known_misses {
    tcltest::configure -skip {} -match [list $name]
    lassign [all::run_pass] miss_total miss_passed miss_failed
    if {$miss_total == 0} {
        puts "known miss $name: no such test"
        incr failed
    } elseif {$miss_failed > 0} {
        puts "known miss $name: fails"
        incr missed $miss_failed
    } else {
        puts "known miss $name: passes now"
        incr passed $miss_passed
    }
}

file delete -force $all::scratch

puts "$passed passed, [expr {$failed + $missed}] failed"
exit [expr {$failed > 0}]
