package require tcltest 2.5

namespace eval tally {
    variable totals {}
    variable skipped {}
    variable file_errors 0
}

# Copy the counts before cleanupTests clears them.
proc tcltest::cleanupTestsHook {} {
    variable numTests
    variable skippedBecause
    set ::tally::totals [array get numTests]
    set ::tally::skipped [array get skippedBecause]
}

# A test file that dies while loading reports no counts of its own, only this line.
proc tally::watch {command handle args} {
    variable file_errors
    switch -- $command {
        initialize {
            return {initialize finalize write}
        }
        write {
            set bytes [lindex $args 0]
            incr file_errors [regexp -all -line {^Test file error} $bytes]
            return $bytes
        }
    }
}

chan configure stdout -buffering line
chan push stdout tally::watch
tcltest::configure -testdir [file dirname [file normalize [info script]]] -file *.test {*}$argv
tcltest::runAllTests

# SUMMARY
set passed [dict get $tally::totals Passed]
set failed [expr {[dict get $tally::totals Failed] + $tally::file_errors}]
dict for {constraint count} $tally::skipped {
    if {$constraint ni {userSpecifiedSkip userSpecifiedNonMatch}} {
        incr failed $count
    }
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
