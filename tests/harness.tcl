# -----------------------------------------------------------------------------
# harness.tcl : small assertion helpers for the measurement tests
# -----------------------------------------------------------------------------

namespace eval check {
    variable passed 0
    variable failed 0
}

proc check::record {name ok detail} {
    variable passed
    variable failed
    if {$ok} {
        incr passed
        puts "pass  $name"
    } else {
        incr failed
        puts "FAIL  $name: $detail"
    }
}

proc check::near {name value expected tolerance} {
    check::record $name [expr {abs($value - $expected) <= $tolerance}] \
        "got $value, expected $expected +- $tolerance"
}

proc check::below {name value limit} {
    check::record $name [expr {$value < $limit}] "got $value, expected below $limit"
}

proc check::above {name value limit} {
    check::record $name [expr {$value > $limit}] "got $value, expected above $limit"
}

# The script must raise an error whose message matches pattern.
proc check::fails {name script pattern} {
    set code [catch {uplevel 1 $script} message]
    check::record $name [expr {$code == 1 && [string match $pattern $message]}] \
        "expected an error matching '$pattern', got code $code: $message"
}

proc check::summary {} {
    variable passed
    variable failed
    puts "$passed passed, $failed failed"
    return [expr {$failed == 0}]
}
