# -----------------------------------------------------------------------------
# test_sine.tcl : sine error measurement on synthetic converters
# -----------------------------------------------------------------------------

source [file join [file dirname [info script]] .. measure sine.tcl]

# Ideal converter
# The switch opens aperture seconds after the S3 gate crosses VDD/2, the top
# plates then float with the input, and the code of each conversion appears
# latency rising edges later.  scale multiplies the converted input.
proc synthetic {args} {
    set options [dict merge {
        vdd 1.5 period 125e-9 conversions 64 cycles 29 aperture 0.4e-9 latency 5
        scale 1.0 step 0.25e-9 phase 0.3 cm {0.0} gnd1 0.2
    } $args]
    dict with options {}
    set pi [expr {acos(-1.0)}]
    set amplitude [expr {0.891 * $vdd / 2.0}]
    set frequency [expr {double($cycles) / ($conversions * $period)}]
    set half [expr {$period / 2.0}]
    set total [expr {($conversions + $latency + 2) * $period}]
    set rows [expr {int($total / $step)}]
    set perPeriod [expr {int(round($period / $step))}]

    # Codes of every conversion
    set codes {}
    for {set k 0} {$k < $conversions + $latency + 2} {incr k} {
        set open [expr {$k * $period + $half + $aperture}]
        set input [expr {$scale * $amplitude * sin(2.0 * $pi * $frequency * $open + $phase)}]
        set code [expr {int(floor($input * 1024.0 / $vdd + 512.0))}]
        lappend codes [expr {min(1023, max(0, $code))}]
    }

    foreach name {time clk s3 vinp vinn topp topn o8p o8n} { dict set table $name {} }
    for {set row 0} {$row < $rows} {incr row} {
        set time [expr {$row * $step}]
        set cycle [expr {$row / $perPeriod}]
        set phaseTime [expr {($row % $perPeriod) * $step}]
        set input [expr {$amplitude * sin(2.0 * $pi * $frequency * $time + $phase)}]
        set vinp [expr {$vdd / 2.0 + $input / 2.0}]
        set vinn [expr {$vdd / 2.0 - $input / 2.0}]
        set clk [expr {$phaseTime < $half ? $vdd : 0.0}]
        set s3 [expr {($phaseTime >= 1e-9 && $phaseTime < $half) ? $vdd : 0.0}]

        # Top plates float from the opening until S3 closes again
        set open [expr {($cycle - ($phaseTime < 1e-9 ? 1 : 0)) * $period + $half + $aperture}]
        if {$phaseTime >= 1e-9 && $phaseTime < $half + $aperture} {
            set topp $gnd1
            set topn $gnd1
        } else {
            set held [expr {$amplitude * sin(2.0 * $pi * $frequency * $open + $phase)}]
            set topp [expr {$gnd1 + $input / 2.0 - $held / 2.0}]
            set topn [expr {$gnd1 - $input / 2.0 + $held / 2.0}]
        }

        set offset [lindex $cm [expr {$cycle % [llength $cm]}]]
        foreach name {time clk s3 vinp vinn topp topn} {
            dict lappend table $name [set $name]
        }
        dict lappend table o8p [expr {$vdd / 2.0 + $offset + 0.1}]
        dict lappend table o8n [expr {$vdd / 2.0 + $offset - 0.1}]
    }

    # Data after each rising edge: clk rises at the start of every cycle but
    # the first, and conversion k shows from the rise of cycle k + latency.
    set edgeCodes {}
    for {set cycle 1} {$cycle < $conversions + $latency + 2} {incr cycle} {
        set index [expr {$cycle - $latency}]
        lappend edgeCodes [expr {$index >= 0 ? [lindex $codes $index] : 512}]
    }
    return [list $table $edgeCodes [dict create vdd $vdd amplitude $amplitude frequency $frequency \
        phase $phase latency $latency hold 1e-9 skip 0 count $conversions edge fall]]
}

# Ideal converter with 0.4 ns aperture delay
lassign [synthetic] table codes options
set result [sine::measure $table $codes $options]
check::below "ideal converter reads quantisation only" [dict get $result error_lsb] 0.3
check::above "ideal converter is not read as zero" [dict get $result error_lsb] 0.2
check::near  "peak input is -1 dBFS" [dict get $result peak_input_v] [expr {0.891 * 0.75}] 0.005
check::below "source error with a fitted delay is small" [dict get $result source_error_lsb] 0.35
check::near  "fitted delay is the aperture" [dict get $result source_delay_ns] -0.4 0.15

# Half the gain and the wrong edge must fail the limit
lassign [synthetic scale 0.5] table codes options
check::above "half gain reads a large error" [dict get [sine::measure $table $codes $options] error_lsb] 50
lassign [synthetic] table codes options
dict set options edge rise
check::fails "rising S3 edge is refused or reads large" {
    set value [dict get [sine::measure $table $codes $options] error_lsb]
    if {$value > 3} { error "large error $value" }
} "*"

# Acquisition loss: 1 % low at the switch, invisible against Cs
lassign [synthetic scale 0.99] table codes options
set result [sine::measure $table $codes $options]
check::above "1 % acquisition loss shows against the source" [dict get $result source_error_lsb] 2.0

# Stage-eight common mode, worst of unequal offsets in both orders
lassign [synthetic conversions 16 cycles 5 cm {0.010 -0.030}] table codes options
check::near "stage-eight CM worst, small first" [dict get [sine::measure $table $codes $options] stage8_cm_error_mv] 30 0.01
lassign [synthetic conversions 16 cycles 5 cm {-0.030 0.010}] table codes options
check::near "stage-eight CM worst, large first" [dict get [sine::measure $table $codes $options] stage8_cm_error_mv] 30 0.01

# Missing column and short run
lassign [synthetic conversions 16 cycles 5] table codes options
check::fails "missing clk column fails" {sine::measure [dict remove $table clk] $codes $options} "*no column 'clk'*"
check::fails "one code short fails" {sine::measure $table [lrange $codes 1 end] $options} "*codes for*rising clk edges*"
dict set options count 40
check::fails "too few samples fails" {sine::measure $table $codes $options} "*samples, needed*"

# Narrow run: eight samples that never reach the sine's own peak
lassign [synthetic period 500e-9 conversions 8 cycles 3 phase 1.0] table codes options
set result [sine::measure $table $codes $options]
check::below "eight narrow samples read quantisation only" [dict get $result error_lsb] 0.5
check::near  "eight narrow samples peak below the sine's" [dict get $result peak_input_v] [expr {0.871 * 0.75}] 0.005
dict set options amplitude [expr {1.02 * [dict get $options amplitude]}]
check::fails "driver 2 % low fails the peak check" {sine::measure $table $codes $options} "*not within 1 %*"
