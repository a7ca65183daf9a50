# -----------------------------------------------------------------------------
# threshold.tcl : comparator thresholds from a stepped input
# -----------------------------------------------------------------------------

source [file join [file dirname [info script]] wave.tcl]

namespace eval threshold {}

# Decision bits with their ideal thresholds, differential, in units of VDD
proc threshold::bits {} {
    return {t9_0 -0.25 t0 -0.125 t9_1 0.0 t1 0.125 t9_2 0.25}
}

# Threshold of one decision from its levels and bits, both ordered by
# level.  The bit must read 0 below and 1 above exactly one step.
proc threshold::find {levels bits} {
    set pairs {}
    foreach level $levels bit $bits { lappend pairs [list $level $bit] }
    set pairs [lsort -real -index 0 $pairs]
    set below {}
    set above {}
    set steps 0
    set previous {}
    foreach pair $pairs {
        lassign $pair level bit
        if {$previous ne {} && $bit != $previous} {
            incr steps
            if {$bit == 0} { error "threshold: decision falls as the input rises at $level" }
            set above $level
        }
        if {$bit == 0} { set below $level }
        set previous $bit
    }
    if {$steps != 1} {
        error "threshold: decision steps $steps times in its window"
    }
    return [expr {($below + $above) / 2.0}]
}

# Levels and bits of every conversion after the warm-up.  Each level is
# read where its sample ends, on the falling clk edge, and its decisions on
# the next rising edge.
proc threshold::decisions {table vdd warmup} {
    set times [wave::column $table time]
    set clk [wave::column $table clk]
    set rises [wave::crossings $times $clk [expr {$vdd / 2.0}] rise]
    if {[llength $rises] < $warmup + 3} {
        error "threshold: [llength $rises] rising clk edges"
    }
    set period [expr {[lindex $rises 1] - [lindex $rises 0]}]
    set levels {}
    set instants {}
    foreach rise [lrange $rises [expr {$warmup + 1}] end] {
        set sample [expr {$rise - $period / 2.0}]
        lappend levels [lindex [wave::sample $times [wave::column $table level] [list $sample]] 0]
        lappend instants $rise
    }
    set result [dict create levels $levels]
    dict for {name ideal} [threshold::bits] {
        set bits {}
        foreach value [wave::sample $times [wave::column $table $name] $instants] {
            if {abs($value - $vdd / 2.0) < $vdd / 4.0} {
                error "threshold: $name is near mid-rail at a capture edge"
            }
            lappend bits [expr {$value > $vdd / 2.0 ? 1 : 0}]
        }
        dict set result $name $bits
    }
    return $result
}

# Threshold errors in mV, each found within 0.125 VDD/2 of its ideal level
proc threshold::measure {table vdd {warmup 3}} {
    set decisions [threshold::decisions $table $vdd $warmup]
    set levels [dict get $decisions levels]
    set figures {}
    dict for {name ideal} [threshold::bits] {
        set window {}
        set bits {}
        foreach level $levels bit [dict get $decisions $name] {
            if {abs($level / 2.0 - $ideal) < 0.0625} {
                lappend window $level
                lappend bits $bit
            }
        }
        if {[llength $window] < 4} {
            error "threshold: only [llength $window] levels near the threshold of $name"
        }
        set found [threshold::find $window $bits]
        dict set figures ${name}_error_mv [expr {1e3 * ($found / 2.0 - $ideal) * $vdd}]
    }
    return $figures
}
