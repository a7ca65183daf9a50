# -----------------------------------------------------------------------------
# run_measure.tcl : run every measurement test
# -----------------------------------------------------------------------------

set here [file dirname [info script]]
source [file join $here harness.tcl]

foreach test [lsort [glob -directory $here test_*.tcl]] {
    puts "-- [file tail $test]"
    if {[catch {source $test} message]} {
        check::record [file tail $test] 0 "stopped: $message"
    }
}

exit [expr {[check::summary] ? 0 : 1}]
