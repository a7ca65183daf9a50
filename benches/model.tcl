# -----------------------------------------------------------------------------
# model.tcl : block characterisation and model SNDR near Nyquist
# -----------------------------------------------------------------------------

set root [pwd]
source [file join $root model characterise.tcl]
source [file join $root measure spectrum.tcl]

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_VGND1 SIGNOFF_CORNER} {
    if {![info exists env($name)] || $env($name) eq ""} {
        puts stderr "model: $name is not set"
        exit 2
    }
}
set dir $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
set vgnd1 $env(SIGNOFF_VGND1)
set seed [expr {[info exists env(SIGNOFF_SEED)] && $env(SIGNOFF_SEED) ne "" ? $env(SIGNOFF_SEED) : 1}]

# Record: 4096 conversions of a -1 dBFS sine in bin 2047
set count     4096
set bin       2047
set amplitude [expr {pow(10.0, -1.0 / 20.0) * $vdd / 2.0}]
set phase     0.3
set pi        [expr {acos(-1.0)}]
set inputs {}
for {set index 0} {$index < $count} {incr index} {
    lappend inputs [expr {$amplitude * sin(2.0 * $pi * $bin * $index / $count + $phase)}]
}

# Modes: name, figure prefix, narrow, clock period.  The fast and narrow
# rows are judged on mismatch samples and the 12 MS/s row on the corner
# alone, so to hold a run within its time a sample characterises fast and
# narrow mode and a run without mismatch fast mode and 12 MS/s.
set channel [open $env(SIGNOFF_HEADER)]
set mismatch [regexp -line {^\.param MC_MM_SWITCH=1\s*$} [read $channel]]
close $channel
set modes {fast fast 0 125e-9}
if {$mismatch} {
    lappend modes narrow narrow 1 500e-9
} else {
    lappend modes 12msps fast12 0 83.333e-9
}

# Power per bin in dB against a full-scale sine, for the datasheet's plots
proc model::write_spectrum {path codes} {
    set full [expr {512.0 * 512.0 / 2.0}]
    set channel [open $path w]
    puts $channel [format "%-6s %10s" bin dbfs]
    set index 0
    foreach power [spectrum::power $codes] {
        puts $channel [format "%-6d %10.3f" $index [expr {10.0 * log10(max($power, 1e-30) / $full)}]]
        incr index
    }
    close $channel
}

# ------------------------------------------------------------------- runs ---

set shared {}
set printed {}
if {[catch {
    foreach {mode prefix narrow period} $modes {
        lassign [model::characterise [file join $dir $mode] $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) \
            $vdd $vgnd1 $narrow $period $shared] parameters figures shared
        set path [model::write_parameters [file join $dir model_$mode.params] $parameters \
            "model parameters of $env(SIGNOFF_CORNER), seed $seed, $mode mode"]
        set codes [model::run [file join $dir $mode run] $path $inputs $period 1 $seed]
        set result [spectrum::measure $codes $bin]
        model::write_spectrum [file join $dir spectrum_$mode.txt] $codes
        lappend printed [format "sndr_%s_db = %.3f" $mode [dict get $result sndr_db]]
        lappend printed [format "sfdr_%s_db = %.3f" $mode [dict get $result sfdr_db]]
        dict for {name value} $figures {
            lappend printed [format "%s_%s = %.4f" $prefix $name $value]
        }
    }
} message]} {
    puts stderr "model: $message"
    exit 1
}

puts [join $printed \n]
