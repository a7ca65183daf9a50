# -----------------------------------------------------------------------------
# spectrum.tcl : SNDR, SFDR and ENOB of a coherent record of codes
# -----------------------------------------------------------------------------

namespace eval spectrum {}

# In-place radix-2 FFT of real and imaginary lists; returns {real imaginary}
proc spectrum::fft {real imaginary} {
    set count [llength $real]
    if {$count < 4 || ($count & ($count - 1)) != 0} {
        error "spectrum: $count points is not a power of two of at least 4"
    }

    # Bit reversal
    set j 0
    for {set i 0} {$i < $count - 1} {incr i} {
        if {$i < $j} {
            set swap [lindex $real $i]
            lset real $i [lindex $real $j]
            lset real $j $swap
            set swap [lindex $imaginary $i]
            lset imaginary $i [lindex $imaginary $j]
            lset imaginary $j $swap
        }
        set bit [expr {$count >> 1}]
        while {$j & $bit} {
            set j [expr {$j ^ $bit}]
            set bit [expr {$bit >> 1}]
        }
        set j [expr {$j | $bit}]
    }

    # Butterflies
    set pi [expr {acos(-1.0)}]
    for {set size 2} {$size <= $count} {set size [expr {$size * 2}]} {
        set half [expr {$size / 2}]
        set step [expr {-2.0 * $pi / $size}]
        for {set k 0} {$k < $half} {incr k} {
            set wr [expr {cos($step * $k)}]
            set wi [expr {sin($step * $k)}]
            for {set start $k} {$start < $count} {incr start $size} {
                set other [expr {$start + $half}]
                set xr [lindex $real $other]
                set xi [lindex $imaginary $other]
                set tr [expr {$wr * $xr - $wi * $xi}]
                set ti [expr {$wr * $xi + $wi * $xr}]
                set ur [lindex $real $start]
                set ui [lindex $imaginary $start]
                lset real $start [expr {$ur + $tr}]
                lset imaginary $start [expr {$ui + $ti}]
                lset real $other [expr {$ur - $tr}]
                lset imaginary $other [expr {$ui - $ti}]
            }
        }
    }
    return [list $real $imaginary]
}

# Power in each bin from DC to Nyquist, one-sided
proc spectrum::power {codes} {
    foreach code $codes {
        if {![string is double -strict $code]} {
            error "spectrum: '$code' is not a code"
        }
    }
    set count [llength $codes]
    set mean [expr {[tcl::mathop::+ 0.0 {*}$codes] / $count}]
    set real {}
    foreach code $codes { lappend real [expr {$code - $mean}] }
    lassign [spectrum::fft $real [lrepeat $count 0.0]] real imaginary
    set bins {}
    for {set k 0} {$k <= $count / 2} {incr k} {
        set value [expr {(pow([lindex $real $k], 2) + pow([lindex $imaginary $k], 2)) / double($count * $count)}]
        if {$k != 0 && $k != $count / 2} { set value [expr {2.0 * $value}] }
        lappend bins $value
    }
    return $bins
}

# Figures of a coherent record whose sine lies in bin: no window, the whole
# signal in one bin, DC left out.  The largest bin must be the signal's.
# amplitude is the sine's peak in codes.
proc spectrum::measure {codes bin} {
    set count [llength $codes]
    set bins [spectrum::power $codes]
    if {$bin < 1 || $bin >= $count / 2} {
        error "spectrum: signal bin $bin lies outside 1 to [expr {$count / 2 - 1}]"
    }
    set largest 1
    for {set k 1} {$k < [llength $bins]} {incr k} {
        if {[lindex $bins $k] > [lindex $bins $largest]} { set largest $k }
    }
    if {$largest != $bin} {
        error "spectrum: the largest bin is $largest, not the signal's bin $bin"
    }
    set signal [lindex $bins $bin]
    set rest 0.0
    set spur 0.0
    for {set k 1} {$k < [llength $bins]} {incr k} {
        if {$k == $bin} continue
        set rest [expr {$rest + [lindex $bins $k]}]
        set spur [expr {max($spur, [lindex $bins $k])}]
    }
    if {$rest <= 0.0} {
        error "spectrum: the record holds nothing but its sine"
    }
    set sndr [expr {10.0 * log10($signal / $rest)}]
    return [dict create sndr_db $sndr sfdr_db [expr {10.0 * log10($signal / $spur)}] \
        enob [expr {($sndr - 1.76) / 6.02}] amplitude [expr {sqrt(2.0 * $signal)}]]
}

# Codes from a file, one integer a line
proc spectrum::read_codes {path} {
    if {![file readable $path]} {
        error "spectrum: cannot read $path"
    }
    set channel [open $path]
    set codes {}
    set line_number 0
    while {[gets $channel line] >= 0} {
        incr line_number
        set line [string trim $line]
        if {![string is integer -strict $line]} {
            close $channel
            error "spectrum: $path line $line_number is not a code: '$line'"
        }
        lappend codes $line
    }
    close $channel
    if {[llength $codes] == 0} {
        error "spectrum: $path holds no codes"
    }
    return $codes
}
