# -----------------------------------------------------------------------------
# linearity.tcl : DNL and INL from a code histogram of a uniform ramp
# -----------------------------------------------------------------------------

namespace eval linearity {}

# Per-code DNL and INL in LSB of a ramp that overdrives both ends of the
# range.  The end codes collect the overdrive and are left out; the ideal
# count is the mean of the inner codes, and INL is the running sum of DNL
# taken at each code's centre, so that it is zero at both ends.
proc linearity::histogram {codes first last} {
    if {$last - $first < 3} {
        error "linearity: codes $first to $last leave no inner codes"
    }
    set counts [lrepeat [expr {$last - $first + 1}] 0]
    set line 0
    foreach code $codes {
        incr line
        if {![string is integer -strict $code]} {
            error "linearity: conversion $line is not a code: '$code'"
        }
        if {$code < $first || $code > $last} {
            error "linearity: code $code of conversion $line lies outside $first to $last"
        }
        lset counts [expr {$code - $first}] [expr {[lindex $counts [expr {$code - $first}]] + 1}]
    }
    if {[lindex $counts 0] == 0 || [lindex $counts end] == 0} {
        error "linearity: the ramp does not overdrive both end codes"
    }
    set inner [lrange $counts 1 end-1]
    set mean [expr {[tcl::mathop::+ {*}$inner] / double([llength $inner])}]
    if {$mean < 4.0} {
        error "linearity: [format %.1f $mean] conversions a code is too few for a histogram"
    }

    set rows {}
    set sum 0.0
    set dnl_max 0.0
    set inl_max 0.0
    set code $first
    foreach count $inner {
        incr code
        set dnl [expr {$count / $mean - 1.0}]
        set inl [expr {$sum + $dnl / 2.0}]
        set sum [expr {$sum + $dnl}]
        lappend rows [list $code $count $dnl $inl]
        set dnl_max [expr {max($dnl_max, abs($dnl))}]
        set inl_max [expr {max($inl_max, abs($inl))}]
    }
    return [dict create rows $rows dnl_max_lsb $dnl_max inl_max_lsb $inl_max \
        missing [llength [lsearch -all -exact $inner 0]]]
}
