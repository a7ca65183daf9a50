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

# Sample instants of stage one, its S3 gate falling through VDD/2, and the
# input held on Cs there
proc sine::held {table vdd {edge fall}} {
    set times [wave::column $table time]
    set instants [wave::crossings $times [wave::column $table s3] [expr {$vdd / 2.0}] $edge]
    return [list $instants [wave::held $table $instants]]
}

# Decision bits in raw order, t9_2 first and t1_0 last
proc sine::bit_names {} {
    set names {t9_2 t9_1 t9_0}
    for {set stage 8} {$stage >= 1} {incr stage -1} {
        lappend names t${stage}_1 t${stage}_0
    }
    return $names
}

# One replay vector per clk edge: "clk rst_n raw", with every decision bit
# sampled at the instant clk crosses VDD/2.  rst_n is low up to and including
# the reset-th rising edge.  Once out of reset, a bit within a quarter of VDD
# from mid-rail at an edge is an error, because its logic level there is not
# defined.  Before that the stages are still starting and nothing is kept.
proc sine::vectors {table vdd {reset 2}} {
    set times [wave::column $table time]
    set clk [wave::column $table clk]
    set level [expr {$vdd / 2.0}]
    set edges {}
    foreach instant [wave::crossings $times $clk $level rise] { lappend edges [list $instant 1] }
    foreach instant [wave::crossings $times $clk $level fall] { lappend edges [list $instant 0] }
    set edges [lsort -real -index 0 $edges]
    if {[llength $edges] < 2} {
        error "sine: fewer than two clk edges"
    }
    set instants {}
    foreach edge $edges { lappend instants [lindex $edge 0] }

    set columns {}
    foreach name [sine::bit_names] {
        lappend columns [wave::sample $times [wave::column $table $name] $instants]
    }

    set lines {}
    set rises 0
    set index -1
    foreach edge $edges {
        lassign $edge instant rising
        incr rises $rising
        incr index
        set running [expr {$rises > $reset}]
        set bits ""
        foreach name [sine::bit_names] column $columns {
            set value [lindex $column $index]
            if {$running && abs($value - $level) < $vdd / 4.0} {
                error [format "sine: %s is %.3f V at the clk edge at %.3f ns" $name $value [expr {$instant * 1e9}]]
            }
            append bits [expr {$value > $level ? 1 : 0}]
        }
        lappend lines "$rising $running $bits"
    }
    return $lines
}

# adc_correct in Icarus on the vectors; returns data after each rising edge.
proc sine::replay {root dir lines} {
    set image [file join $dir correct_replay.vvp]
    set vectors [file join $dir vectors.txt]
    set codes [file join $dir edge_codes.txt]
    set channel [open $vectors w]
    puts $channel [join $lines \n]
    close $channel
    file delete $codes
    exec iverilog -g2012 -Wall -o $image [file join $root rtl adc_correct.sv] \
        [file join $root benches correct_replay.sv] 2>@1
    exec vvp -n $image +vectors=$vectors +codes=$codes
    set channel [open $codes r]
    set text [read $channel]
    close $channel
    set result {}
    foreach value [split [string trim $text] \n] {
        if {![string is integer -strict $value] || $value < 0 || $value > 1023} {
            error "sine: adc_correct gave '$value' in $codes"
        }
        lappend result $value
    }
    set expected 0
    foreach line $lines { incr expected [lindex $line 0] }
    if {[llength $result] != $expected} {
        error "sine: adc_correct gave [llength $result] codes for $expected rising edges"
    }
    return $result
}

# Code of the conversion sampled at each instant: data after the
# latency-th rising clk edge that follows it.  codes holds one value per
# rising edge of the table, in order.
proc sine::codes {table vdd codes instants latency} {
    set times [wave::column $table time]
    set rises [wave::crossings $times [wave::column $table clk] [expr {$vdd / 2.0}] rise]
    if {[llength $rises] != [llength $codes]} {
        error "sine: [llength $codes] codes for [llength $rises] rising clk edges"
    }
    set at {}
    foreach instant $instants {
        set index [expr {[lsearch -real -bisect $rises $instant] + $latency}]
        if {$index >= [llength $rises]} {
            error "sine: the run ends before the code of the sample at $instant"
        }
        lappend at [lindex $codes $index]
    }
    return $at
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

# SNDR in dB of codes taken at the instants, from a sine fit at the known
# frequency: the two quadrature amplitudes and the offset by least squares,
# everything left over counted as noise and distortion.
proc sine::sndr {codes instants frequency} {
    if {[llength $codes] != [llength $instants] || [llength $codes] < 4} {
        error "sine: [llength $codes] codes for [llength $instants] instants, needed at least 4"
    }
    set pi [expr {acos(-1.0)}]

    # Normal equations
    foreach name {ss sc s1 cc c1 n ys yc y1} { set $name 0.0 }
    foreach code $codes instant $instants {
        set angle [expr {2.0 * $pi * $frequency * $instant}]
        set sine [expr {sin($angle)}]
        set cosine [expr {cos($angle)}]
        set ss [expr {$ss + $sine * $sine}]
        set sc [expr {$sc + $sine * $cosine}]
        set s1 [expr {$s1 + $sine}]
        set cc [expr {$cc + $cosine * $cosine}]
        set c1 [expr {$c1 + $cosine}]
        set n  [expr {$n + 1.0}]
        set ys [expr {$ys + $code * $sine}]
        set yc [expr {$yc + $code * $cosine}]
        set y1 [expr {$y1 + $code}]
    }
    lassign [sine::solve3 [list $ss $sc $s1 $sc $cc $c1 $s1 $c1 $n] [list $ys $yc $y1]] a b offset

    set residual 0.0
    foreach code $codes instant $instants {
        set angle [expr {2.0 * $pi * $frequency * $instant}]
        set left [expr {$code - $a * sin($angle) - $b * cos($angle) - $offset}]
        set residual [expr {$residual + $left * $left}]
    }
    set signal [expr {($a * $a + $b * $b) / 2.0}]
    if {$residual <= 0.0} {
        error "sine: the fit leaves no residual, so the SNDR is not defined"
    }
    return [expr {10.0 * log10($signal / ($residual / $n))}]
}

# Three linear equations by Cramer's rule; matrix in row order.
proc sine::solve3 {matrix right} {
    lassign $matrix a b c d e f g h i
    set determinant [expr {$a * ($e * $i - $f * $h) - $b * ($d * $i - $f * $g) + $c * ($d * $h - $e * $g)}]
    if {abs($determinant) < 1e-12 * (abs($a * $e * $i) + 1.0)} {
        error "sine: the sine fit is singular; the instants do not resolve the frequency"
    }
    set result {}
    foreach column {0 1 2} {
        set m $matrix
        foreach row {0 1 2} {
            lset m [expr {3 * $row + $column}] [lindex $right $row]
        }
        lassign $m a b c d e f g h i
        lappend result [expr {($a * ($e * $i - $f * $h) - $b * ($d * $i - $f * $g) + $c * ($d * $h - $e * $g)) / $determinant}]
    }
    return $result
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

# Whole measurement.  codes holds adc_correct's data after each rising clk
# edge.  options: vdd amplitude frequency phase latency skip count edge.
# Returns a dict of figures and the per-conversion rows.
proc sine::measure {table codes options} {
    dict with options {}
    lassign [sine::held $table $vdd $edge] instants held
    if {[llength $instants] < $skip + $count} {
        error "sine: [llength $instants] samples, needed [expr {$skip + $count}]"
    }
    set last [expr {$skip + $count - 1}]
    set instants [lrange $instants $skip $last]
    set held [lrange $held $skip $last]
    set codes [sine::codes $table $vdd $codes $instants $latency]

    # Peak input against the -1 dBFS sine at the same instants, within 1 %.
    # A short run does not reach the sine's own peak.
    set pi [expr {acos(-1.0)}]
    set peak 0.0
    set expected 0.0
    foreach value $held instant $instants {
        set ideal [expr {abs($amplitude * sin(2.0 * $pi * $frequency * $instant + $phase))}]
        if {abs($value) > $peak} { set peak [expr {abs($value)}] }
        if {$ideal > $expected} { set expected $ideal }
    }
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
        sndr_db [sine::sndr $codes $instants $frequency] \
        source_error_lsb $sourceError \
        source_delay_ns [expr {$delay * 1e9}] \
        peak_input_v $peak \
        stage8_cm_error_mv [expr {1e3 * [sine::cm_error $table $vdd $instants]}] \
        rows $rows]
}
