# -----------------------------------------------------------------------------
# sine.tcl : code error of a sine conversion run
# -----------------------------------------------------------------------------

source [file join [file dirname [info script]] wave.tcl]

namespace eval sine {}

proc sine::rms {values} {
    set sum 0.0
    foreach value $values { set sum [expr {$sum + $value * $value}] }
    return [expr {sqrt($sum / [llength $values])}]
}

# Sample instants of stage one: its S3 gate falling through VDD/2.
# The held charge is read hold seconds later, once the switch is surely open
# and before S4 closes, so an aperture delay of the switch does not count.
proc sine::held {table vdd hold {edge fall}} {
    set times [wave::column $table time]
    set instants [wave::crossings $times [wave::column $table s3] [expr {$vdd / 2.0}] $edge]
    return [list $instants [wave::held $table $instants $hold]]
}

# Code of the conversion sampled at each instant: the code column half a
# clock period after the latency-th rising clk edge that follows it.
proc sine::codes {table vdd instants latency} {
    set times [wave::column $table time]
    set rises [wave::crossings $times [wave::column $table clk] [expr {$vdd / 2.0}] rise]
    if {[llength $rises] < 2} {
        error "sine: fewer than two clk edges"
    }
    set half [expr {([lindex $rises end] - [lindex $rises 0]) / (2.0 * ([llength $rises] - 1))}]
    set at {}
    foreach instant $instants {
        set index [expr {[lsearch -real -bisect $rises $instant] + $latency}]
        if {$index >= [llength $rises]} {
            error "sine: the run ends before the code of the sample at $instant"
        }
        lappend at [expr {[lindex $rises $index] + $half}]
    }
    set codes {}
    foreach value [wave::sample $times [wave::column $table code] $at] {
        lappend codes [expr {round($value)}]
    }
    return $codes
}

# Error in LSB of each code against a differential input voltage.
proc sine::errors {codes inputs vdd} {
    set errors {}
    foreach code $codes input $inputs {
        lappend errors [expr {$code - (511.5 + $input * 1024.0 / $vdd)}]
    }
    return $errors
}

# Codes against the sine applied at the source, with one delay fitted.
proc sine::source_error {codes instants amplitude frequency phase vdd} {
    set pi [expr {acos(-1.0)}]
    set best {}
    for {set step -500} {$step <= 500} {incr step} {
        set delay [expr {$step * 1e-11}]
        set inputs {}
        foreach instant $instants {
            lappend inputs [expr {$amplitude * sin(2.0 * $pi * $frequency * ($instant - $delay) + $phase)}]
        }
        set error [sine::rms [sine::errors $codes $inputs $vdd]]
        if {$best eq {} || $error < [lindex $best 0]} {
            set best [list $error $delay]
        }
    }
    return $best
}

# Largest distance of the stage-eight output CM from VDD/2 at the instants.
proc sine::cm_error {table vdd instants} {
    set times [wave::column $table time]
    set worst 0.0
    foreach outp [wave::sample $times [wave::column $table o8p] $instants] \
            outn [wave::sample $times [wave::column $table o8n] $instants] {
        set distance [expr {abs(($outp + $outn) / 2.0 - $vdd / 2.0)}]
        if {$distance > $worst} { set worst $distance }
    }
    return $worst
}

# Whole measurement.  options: vdd amplitude frequency phase latency hold
# skip count edge.  Returns a dict of figures and the per-conversion rows.
proc sine::measure {table options} {
    dict with options {}
    lassign [sine::held $table $vdd $hold $edge] instants held
    if {[llength $instants] < $skip + $count} {
        error "sine: [llength $instants] samples, needed [expr {$skip + $count}]"
    }
    set last [expr {$skip + $count - 1}]
    set instants [lrange $instants $skip $last]
    set held [lrange $held $skip $last]
    set codes [sine::codes $table $vdd $instants $latency]

    # Peak input against -1 dBFS, within 1 %
    set peak 0.0
    foreach value $held { if {abs($value) > $peak} { set peak [expr {abs($value)}] } }
    set expected [expr {$amplitude}]
    if {abs($peak / $expected - 1.0) > 0.01} {
        error [format "sine: peak differential input %.4f V is not within 1 %% of %.4f V" $peak $expected]
    }

    set errors [sine::errors $codes $held $vdd]
    lassign [sine::source_error $codes $instants $amplitude $frequency $phase $vdd] sourceError delay
    set rows {}
    foreach instant $instants input $held code $codes error $errors {
        lappend rows [list $instant $input $code $error]
    }
    return [dict create \
        error_lsb [sine::rms $errors] \
        source_error_lsb $sourceError \
        source_delay_ns [expr {$delay * 1e9}] \
        peak_input_v $peak \
        stage8_cm_error_mv [expr {1e3 * [sine::cm_error $table $vdd $instants]}] \
        rows $rows]
}
