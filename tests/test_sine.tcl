# -----------------------------------------------------------------------------
# test_sine.tcl : sine error measurement on synthetic converters
# -----------------------------------------------------------------------------

source [file join [file dirname [info script]] .. measure sine.tcl]

# Ideal converter
# The switch opens aperture seconds after the S3 gate crosses VDD/2, and the
# code of each conversion appears latency rising edges later.  The floating
# top plates then follow the input, less the fraction parasitic that their
# own capacitance to ground takes.  scale multiplies the converted input.
proc synthetic {args} {
    set options [dict merge {
        vdd 1.5 period 125e-9 conversions 64 cycles 29 aperture 0.0 latency 5
        scale 1.0 step 0.25e-9 phase 0.3 cm {0.0} gnd1 0.2 parasitic 0.0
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

        # S3 reaches VDD/2 on the row at half a period, so its crossing is exact
        if {$row % $perPeriod == $perPeriod / 2} {
            set s3 [expr {$vdd / 2.0}]
        }

        # Top plates float from the opening until S3 closes again
        set open [expr {($cycle - ($phaseTime < 1e-9 ? 1 : 0)) * $period + $half + $aperture}]
        if {$phaseTime >= 1e-9 && $phaseTime < $half + $aperture} {
            set topp $gnd1
            set topn $gnd1
        } else {
            set held [expr {$amplitude * sin(2.0 * $pi * $frequency * $open + $phase)}]
            set follow [expr {(1.0 - $parasitic) * ($input - $held) / 2.0}]
            set topp [expr {$gnd1 + $follow}]
            set topn [expr {$gnd1 - $follow}]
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
        phase $phase latency $latency skip 0 count $conversions edge fall]]
}

# Sine applied at the source at each instant
proc applied {options instants} {
    set pi [expr {acos(-1.0)}]
    set values {}
    foreach instant $instants {
        lappend values [expr {[dict get $options amplitude] * sin(2.0 * $pi * [dict get $options frequency] * $instant
            + [dict get $options phase])}]
    }
    return $values
}

proc largest_difference {first second} {
    set worst 0.0
    foreach a $first b $second { set worst [expr {max($worst, abs($a - $b))}] }
    return $worst
}

# Ideal converter
lassign [synthetic] table codes options
set result [sine::measure $table $codes $options]
check::below "ideal converter reads quantisation only" [dict get $result error_lsb] 0.3
check::above "ideal converter is not read as zero" [dict get $result error_lsb] 0.2
check::near  "peak input is -1 dBFS" [dict get $result peak_input_v] [expr {0.891 * 0.75}] 0.005
check::near  "ideal converter SNDR agrees with its code error" [dict get $result sndr_db] \
    [expr {20.0 * log10(0.891 * 512.0 / sqrt(2.0) / [dict get $result error_lsb])}] 0.6

# Aperture delay of 0.4 ns, seen against the source
lassign [synthetic aperture 0.4e-9] table codes options
set result [sine::measure $table $codes $options]
check::below "source error with a fitted delay is small" [dict get $result source_error_lsb] 0.35
check::near  "fitted delay is the aperture" [dict get $result source_delay_ns] -0.4 0.05

# Top plates with a 13 % parasitic while the input keeps moving.  At the
# crossing the reading is the charge taken; 1 ns later it is not.
lassign [synthetic parasitic 0.13] table codes options
lassign [sine::held $table 1.5] instants held
set taken [applied $options $instants]
check::below "held charge read at the crossing" [largest_difference $held $taken] 0.1e-3
set later {}
foreach instant $instants { lappend later [expr {$instant + 1e-9}] }
check::above "reading 1 ns after the crossing is off the charge" [largest_difference [wave::held $table $later] $taken] 0.1e-3
check::above "reading 1 ns after the crossing is off by about 13 % of the motion" \
    [largest_difference [wave::held $table $later] $taken] 1.5e-3
check::below "converter reads quantisation only under the parasitic" [dict get [sine::measure $table $codes $options] error_lsb] 0.3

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

# SNDR of a fitted sine
# 64 points of 29 cycles, 500 LSB, plus a third harmonic of 0.5 LSB, which
# aliases to 23 cycles and so is orthogonal to the fit: exactly 60 dB.
proc tone {amplitude harmonic {cycles 29} {count 64} {offset 511.5}} {
    set pi [expr {acos(-1.0)}]
    set codes {}
    set instants {}
    for {set k 0} {$k < $count} {incr k} {
        set angle [expr {2.0 * $pi * $cycles * $k / double($count) + 0.3}]
        lappend instants [expr {$k * 125e-9}]
        lappend codes [expr {$offset + $amplitude * sin($angle) + $harmonic * sin(3.0 * $angle + 1.1)}]
    }
    return [list $codes $instants [expr {$cycles / ($count * 125e-9)}]]
}
lassign [tone 500 0.5] codes instants frequency
check::near "sine with a known harmonic reads its SNDR" [sine::sndr $codes $instants $frequency] 60.0 0.01
lassign [tone 250 0.5] codes instants frequency
check::near "half the amplitude reads 6 dB less" [sine::sndr $codes $instants $frequency] 53.98 0.01
lassign [tone 500 0.5 29 64 100.0] codes instants frequency
check::near "offset does not count" [sine::sndr $codes $instants $frequency] 60.0 0.01
lassign [tone 500 0.5] codes instants frequency
check::below "frequency 1 % off reads low" [sine::sndr $codes $instants [expr {1.01 * $frequency}]] 30
check::below "frequency of 28 cycles reads low" [sine::sndr $codes $instants [expr {28.0 / (64 * 125e-9)}]] 10

# Quantised sine, -1 dBFS, 128 points of 61 cycles.  Its SNDR follows from
# the quantisation error against the known sine (61.5 dB, 0.27 LSB rms).
set pi [expr {acos(-1.0)}]
set codes {}
set instants {}
set power 0.0
for {set k 0} {$k < 128} {incr k} {
    set exact [expr {512.0 + 456.2 * sin(2.0 * $pi * 61 * $k / 128.0 + 0.3)}]
    set code [expr {int(floor($exact))}]
    lappend instants [expr {$k * 125e-9}]
    lappend codes $code
    set power [expr {$power + ($code + 0.5 - $exact) ** 2 / 128.0}]
}
set known [expr {10.0 * log10(456.2 ** 2 / 2.0 / $power)}]
check::near "quantised sine reads its SNDR" [sine::sndr $codes $instants [expr {61.0 / (128 * 125e-9)}]] $known 0.1
check::near "quantised sine is near 10-bit quantisation" $known 61.5 0.5

check::fails "codes and instants of unequal length fail" {sine::sndr [lrange $codes 1 end] $instants 1e6} "*codes for*instants*"
check::fails "three codes fail" {sine::sndr {1 2 3} {0 1e-7 2e-7} 1e6} "*needed at least 4*"
check::fails "zero frequency fails as singular" {sine::sndr $codes $instants 0.0} "*singular*"
