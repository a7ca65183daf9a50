# -----------------------------------------------------------------------------
# test_threshold.tcl : threshold measurement on synthetic decisions
# -----------------------------------------------------------------------------

source [file join [file dirname [info script]] .. measure threshold.tcl]

# Synthetic run
# Levels as the bench steps them, each bit set where its level passes its
# ideal threshold plus an offset (mV).  flip inverts one bit's polarity.
proc synthetic {offsets {flip {}} {period 125e-9}} {
    set vdd 1.5
    set step 1e-9
    set conversions 163
    set table [dict create time {} clk {} level {}]
    foreach name {t9_0 t0 t9_1 t1 t9_2} { dict set table $name {} }
    set rows [expr {int(($conversions + 3) * $period / $step)}]
    for {set row 0} {$row < $rows} {incr row} {
        set time [expr {$row * $step}]
        set index [expr {int(floor(($time - 20e-9) / $period)) - 3}]
        if {$index < 0} {
            set level 0.0
        } else {
            set window [expr {$index / 32}]
            set level [expr {-0.5 + 0.25 * $window - 0.124 + 0.008 * ($index - 32 * $window)}]
        }
        set phase [expr {fmod($time, $period)}]
        dict lappend table time $time
        dict lappend table clk [expr {$phase >= $period / 2.0 ? $vdd : 0.0}]
        dict lappend table level $level

        # Decision of the sample that ended at the last falling edge
        set last [expr {int(floor($time / $period)) * $period - 0.5e-9}]
        set held [expr {$last < 20e-9 ? 0.0 : [lindex [dict get $table level] [expr {int($last / $step)}]]}]
        foreach {name ideal} [threshold::bits] offset $offsets {
            set bit [expr {$held / 2.0 * $vdd > $ideal * $vdd + $offset * 1e-3}]
            if {$name eq $flip} { set bit [expr {!$bit}] }
            dict lappend table $name [expr {$bit ? $vdd : 0.0}]
        }
    }
    return $table
}

# Known offsets, unequal and of both signs
set table [synthetic {-20 47 0 -13 81}]
set figures [threshold::measure $table 1.5]
check::near "back end low threshold" [dict get $figures t9_0_error_mv] -20 3.1
check::near "stage low threshold" [dict get $figures t0_error_mv] 47 3.1
check::near "back end middle threshold" [dict get $figures t9_1_error_mv] 0 3.1
check::near "stage high threshold" [dict get $figures t1_error_mv] -13 3.1
check::near "back end high threshold" [dict get $figures t9_2_error_mv] 81 3.1

# The same at a narrow clock
set figures [threshold::measure [synthetic {0 -30 12 0 0} {} 500e-9] 1.5]
check::near "narrow stage low threshold" [dict get $figures t0_error_mv] -30 3.1
check::near "narrow back end middle threshold" [dict get $figures t9_1_error_mv] 12 3.1

# Inverted decision, threshold outside its window, missing column
check::fails "inverted decision fails" {threshold::measure [synthetic {0 0 0 0 0} t1] 1.5} "*falls as the input rises*"
check::fails "threshold beyond its window fails" {threshold::measure [synthetic {0 0 0 120 0}] 1.5} "*steps 0 times*"
check::fails "missing bit column fails" {threshold::measure [dict remove [synthetic {0 0 0 0 0}] t9_2] 1.5} "*no column*"
check::fails "garbled level fails" {
    set table [synthetic {0 0 0 0 0}]
    dict set table level [lreplace [dict get $table level] 5000 5000 oops]
    threshold::measure $table 1.5
} "*"
