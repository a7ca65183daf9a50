# -----------------------------------------------------------------------------
# settling.tcl : settling error from fast and slow-clock residue runs
# -----------------------------------------------------------------------------

namespace eval settling {}

# Figures printed as "name = number" in a post log
proc settling::figures {path} {
    if {![file readable $path]} {
        error "settling: cannot read $path"
    }
    set channel [open $path r]
    set figures [dict create]
    while {[gets $channel line] >= 0} {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {![string is double -strict $value]} {
                close $channel
                error "settling: $path gives $name a non-number '$value'"
            }
            dict set figures $name $value
        }
    }
    close $channel
    return $figures
}

proc settling::value {figures name path} {
    if {![dict exists $figures $name]} {
        error "settling: $path has no $name"
    }
    return [dict get $figures $name]
}

# The larger change of the plus and minus three-quarter errors between the
# run at the clock of the mode and the run with the slower clock, in mV
proc settling::change {fast slow} {
    set fastFigures [settling::figures $fast]
    set slowFigures [settling::figures $slow]
    set worst 0.0
    foreach name {error_plus_mv error_minus_mv} {
        set change [expr {[settling::value $fastFigures $name $fast] - [settling::value $slowFigures $name $slow]}]
        set worst [expr {max($worst, abs($change))}]
    }
    return $worst
}

# The one post log below a run folder
proc settling::log {folder} {
    set logs [glob -nocomplain -directory $folder -- spec/residue/*/post.log]
    if {[llength $logs] != 1} {
        error "settling: expected one post log under $folder, found [llength $logs]"
    }
    return [lindex $logs 0]
}

# Table per corner from folder/fast.CORNER and folder/slow.CORNER
if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[llength $argv] < 2} {
        puts stderr "usage: tclsh settling.tcl FOLDER CORNER..."
        exit 2
    }
    set folder [lindex $argv 0]
    puts [format "%-8s %12s %12s %12s %10s %10s" corner fast_mv slow_mv settling_mv delay_a_ns delay_b_ns]
    foreach corner [lrange $argv 1 end] {
        set fast [settling::log [file join $folder fast.$corner]]
        set slow [settling::log [file join $folder slow.$corner]]
        set figures [settling::figures $fast]
        puts [format "%-8s %12.4f %12.4f %12.4f %10.2f %10.2f" $corner \
            [settling::value $figures error_mv $fast] \
            [settling::value [settling::figures $slow] error_mv $slow] \
            [settling::change $fast $slow] \
            [settling::value $figures delay_a_ns $fast] [settling::value $figures delay_b_ns $fast]]
    }
}
