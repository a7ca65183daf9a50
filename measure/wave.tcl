# -----------------------------------------------------------------------------
# wave.tcl : read ngspice tables, find edges, sample columns
# -----------------------------------------------------------------------------

namespace eval wave {}

# Read a table written by wrdata with wr_singlescale and wr_vecnames.
# Returns a dict from column name to list of values; the first column is time.
proc wave::read {path} {
    if {![file readable $path]} {
        error "wave: cannot read $path"
    }
    set channel [open $path r]
    set header [gets $channel]
    set names [regexp -all -inline {\S+} $header]
    if {[llength $names] < 2 || [lindex $names 0] ne "time"} {
        close $channel
        error "wave: $path has no time header"
    }
    foreach name $names { dict set table $name {} }
    set count [llength $names]
    set row 1
    while {[gets $channel line] >= 0} {
        incr row
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] == 0} continue
        if {[llength $values] != $count} {
            close $channel
            error "wave: $path line $row has [llength $values] fields, expected $count"
        }
        foreach name $names value $values {
            if {![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $value]} {
                close $channel
                error "wave: $path line $row has a non-number '$value'"
            }
            dict lappend table $name $value
        }
    }
    close $channel
    if {[llength [dict get $table time]] < 2} {
        error "wave: $path holds fewer than two rows"
    }
    return $table
}

proc wave::column {table name} {
    if {![dict exists $table $name]} {
        error "wave: no column '$name' (have [dict keys $table])"
    }
    return [dict get $table $name]
}

# Times at which values cross level, interpolated; edge is rise or fall.
proc wave::crossings {times values level edge} {
    if {$edge ni {rise fall}} {
        error "wave: edge must be rise or fall, not '$edge'"
    }
    set found {}
    set previousTime [lindex $times 0]
    set previousValue [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        set crossed [expr {$edge eq "rise"
            ? ($previousValue < $level && $value >= $level)
            : ($previousValue > $level && $value <= $level)}]
        if {$crossed} {
            set fraction [expr {($level - $previousValue) / double($value - $previousValue)}]
            lappend found [expr {$previousTime + $fraction * ($time - $previousTime)}]
        }
        set previousTime $time
        set previousValue $value
    }
    return $found
}

# Linear interpolation of values at each of the sorted times in at.
proc wave::sample {times values at} {
    set result {}
    set index 0
    set last [expr {[llength $times] - 1}]
    foreach point $at {
        if {$point < [lindex $times 0] || $point > [lindex $times end]} {
            error "wave: time $point lies outside the waveform"
        }
        while {$index < $last - 1 && [lindex $times [expr {$index + 1}]] < $point} {
            incr index
        }
        set t0 [lindex $times $index]
        set t1 [lindex $times [expr {$index + 1}]]
        set v0 [lindex $values $index]
        set v1 [lindex $values [expr {$index + 1}]]
        lappend result [expr {$t1 == $t0 ? $v1 : $v0 + ($v1 - $v0) * ($point - $t0) / ($t1 - $t0)}]
    }
    return $result
}

# Differential voltage across stage one's Cs pair, (vinp - topp) - (vinn -
# topn), at each instant.  Read it where the S3 gate crosses VDD/2, the
# instant the switch opens.  Later the driver is still tracking, and the
# floating top plate, loaded by its own parasitic capacitance, follows only
# part of the input, so the voltage across Cs no longer equals its charge.
proc wave::held {table instants} {
    set times [wave::column $table time]
    set held {}
    foreach vinp [wave::sample $times [wave::column $table vinp] $instants] \
            topp [wave::sample $times [wave::column $table topp] $instants] \
            vinn [wave::sample $times [wave::column $table vinn] $instants] \
            topn [wave::sample $times [wave::column $table topn] $instants] {
        lappend held [expr {($vinp - $topp) - ($vinn - $topn)}]
    }
    return $held
}
