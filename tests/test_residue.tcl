# -----------------------------------------------------------------------------
# test_residue.tcl : residue measurement on a synthetic stage one
# -----------------------------------------------------------------------------

source [file join [file dirname [info script]] .. measure residue.tcl]

# Synthetic stage one
# Inputs in units of VDD/2, one per conversion, sampled when clk falls.  The
# residue carries a gain error, a cubic compression (V^-2) and an extra
# error on plus or minus inputs.
proc residue_run {args} {
    set options [dict merge {
        vdd 1.5 vgnd1 0.2 period 125e-9 step 0.5e-9 gain 0.0 cubic 0.0 plus 0.0 minus 0.0
        levels {0 0 0.75 -0.75 0 0.9 -0.9 0.99 -0.99 0} scale 1.0 offset 0.0
    } $args]
    dict with options {}
    set half [expr {$vdd / 2.0}]
    set perPeriod [expr {int(round($period / $step))}]
    set rows [expr {([llength $levels] + 1) * $perPeriod}]
    foreach name {time s3 s5 s3next vinp vinn topp topn sump sumn o1p o1n cmc t1 t0} {
        dict set table $name {}
    }
    for {set row 0} {$row < $rows} {incr row} {
        set time [expr {$row * $step}]
        set cycle [expr {$row / $perPeriod}]
        set inPeriod [expr {($row % $perPeriod) * $step}]
        set high [expr {$inPeriod >= $period / 2.0}]

        # Conversion sampled at the end of this cycle, and the one amplified
        # from just after the start of this cycle until S5 closes
        set tracked [expr {$scale * $half * [lindex $levels [expr {min($cycle, [llength $levels] - 1)}]]}]
        set index [expr {$inPeriod < 2e-9 ? $cycle - 2 : $cycle - 1}]
        set amplified [expr {$index >= 0 ? $scale * $half * [lindex $levels [expr {min($index, [llength $levels] - 1)}]] : 0.0}]
        set decision [expr {($amplified > $vdd / 8.0) - ($amplified < -$vdd / 8.0)}]
        set error [expr {-2.0 * $gain * $amplified - $cubic * $amplified ** 3
            + ($amplified > 0 ? $plus : ($amplified < 0 ? $minus : 0.0)) + $offset}]
        set residue [expr {-(2.0 * $amplified - $decision * $half) + $error}]

        set s3 [expr {$high && $inPeriod >= $period / 2.0 + 1e-9 ? $vdd : 0.0}]
        set s5 [expr {($high && $inPeriod >= $period / 2.0 + 8e-9) || (!$high && $inPeriod < 0.8e-9 && $cycle > 0) ? $vdd : 0.0}]
        set s3next [expr {!$high && $inPeriod >= 2e-9 ? $vdd : 0.0}]
        if {$inPeriod < 2e-9 || $inPeriod >= $period / 2.0 + 8e-9} {
            set outCm $vgnd1
            set outDiff 0.0
        } else {
            set outCm $half
            set outDiff $residue
        }
        dict lappend table time $time
        foreach name {s3 s5 s3next} { dict lappend table $name [set $name] }
        dict lappend table vinp [expr {$high ? $half + $tracked / 2.0 : $vgnd1}]
        dict lappend table vinn [expr {$high ? $half - $tracked / 2.0 : $vgnd1}]
        set held [expr {$cycle >= 1 ? $scale * $half * [lindex $levels [expr {min($cycle - 1, [llength $levels] - 1)}]] : 0.0}]
        dict lappend table topp [expr {$high ? $vgnd1 : $vgnd1 - ($half + $held / 2.0 - $vgnd1)}]
        dict lappend table topn [expr {$high ? $vgnd1 : $vgnd1 - ($half - $held / 2.0 - $vgnd1)}]
        dict lappend table sump 0.09
        dict lappend table sumn 0.09
        dict lappend table o1p [expr {$outCm + $outDiff / 2.0}]
        dict lappend table o1n [expr {$outCm - $outDiff / 2.0}]
        dict lappend table cmc 0.6
        set decided [expr {$inPeriod < 1e-9 ? $cycle - 2 : $cycle - 1}]
        set judged [expr {$decided >= 0 ? [lindex $levels [expr {min($decided, [llength $levels] - 1)}]] : 0.0}]
        set upper [expr {$judged > 0.25 ? $vdd : 0.0}]
        set lower [expr {$judged > -0.25 ? $vdd : 0.0}]
        dict lappend table t1 $upper
        dict lappend table t0 $lower
    }
    return $table
}

# Gain error of 0.1 % reads 2 x 0.001 x 0.5625 V
set figures [residue::measure [residue_run gain 0.001] 1.5 0.2]
check::near "gain error at 3/4 scale" [dict get $figures error_mv] 1.125 0.01
check::near "plus and minus errors agree in size" [dict get $figures error_plus_mv] -1.125 0.01
check::near "offset is removed" [dict get [residue::measure [residue_run gain 0.001 offset 0.004] 1.5 0.2] error_mv] 1.125 0.01
check::near "offset is reported" [dict get [residue::measure [residue_run offset 0.004] 1.5 0.2] offset_mv] 4.0 0.01
check::near "twice the gain error reads twice" [dict get [residue::measure [residue_run gain 0.002] 1.5 0.2] error_mv] 2.25 0.01

# Worst of unequal errors, in both orders
check::near "minus worse" [dict get [residue::measure [residue_run plus 0.0005 minus -0.002] 1.5 0.2] error_mv] 2.0 0.01
check::near "plus worse" [dict get [residue::measure [residue_run plus 0.002 minus -0.0005] 1.5 0.2] error_mv] 2.0 0.01

# Nine tenths of full scale: the gain error reads 2 x 0.001 x 0.675 V
set figures [residue::measure [residue_run gain 0.001] 1.5 0.2]
check::near "gain error at 9/10 scale" [dict get $figures error_ninety_mv] 1.35 0.01
check::near "9/10 plus error keeps its sign" [dict get $figures error_ninety_plus_mv] -1.35 0.01
check::near "9/10 minus error keeps its sign" [dict get $figures error_ninety_minus_mv] 1.35 0.01
check::near "9/10 offset is removed" [dict get [residue::measure [residue_run gain 0.001 offset 0.004] 1.5 0.2] error_ninety_mv] 1.35 0.01
check::near "9/10 minus worse" [dict get [residue::measure [residue_run plus 0.0005 minus -0.002] 1.5 0.2] error_ninety_mv] 2.0 0.01
check::near "9/10 plus worse" [dict get [residue::measure [residue_run plus 0.002 minus -0.0005] 1.5 0.2] error_ninety_mv] 2.0 0.01

# Compression grows as the cube, so each level reads its own conversions
set figures [residue::measure [residue_run cubic 0.01] 1.5 0.2]
check::near "compression at 3/4 scale" [dict get $figures error_mv] [expr {1e3 * 0.01 * 0.5625 ** 3}] 0.01
check::near "compression at 9/10 scale" [dict get $figures error_ninety_mv] [expr {1e3 * 0.01 * 0.675 ** 3}] 0.01

# Operating checks
set figures [residue::measure [residue_run] 1.5 0.2]
check::near "ideal stage reads zero" [dict get $figures error_mv] 0.0 1e-6
check::near "reset CM at gnd1" [dict get $figures reset_cm_error_mv] 0.0 1e-6
check::near "amplify CM at VDD/2" [dict get $figures amplify_cm_error_mv] 0.0 1e-6
check::near "cmamp margin" [dict get $figures cmc_rail_margin_v] 0.6 1e-9
check::near "lowest summing node" [dict get $figures lowest_sum_v] [expr {0.2 - (0.75 + 0.99 * 0.75 / 2.0 - 0.2)}] 1e-6
check::near "peak input at 3/4 scale" [dict get $figures peak_input_v] 0.5625 1e-6

# A summing-node dip in the warm-up is left out, one after it is not
set dipped [residue_run]
set sump [dict get $dipped sump]
dict set dipped sump [lreplace $sump 10 10 -0.9]
check::near "warm-up dip left out" [dict get [residue::measure $dipped 1.5 0.2] lowest_sum_v] [expr {0.2 - (0.75 + 0.99 * 0.75 / 2.0 - 0.2)}] 1e-6
dict set dipped sump [lreplace $sump end-10 end-10 -0.9]
check::near "later dip counted" [dict get [residue::measure $dipped 1.5 0.2] lowest_sum_v] -0.9 1e-9

# Wrong input scale, missing conversions, missing columns
check::fails "input 2 % low fails" {residue::measure [residue_run scale 0.98] 1.5 0.2} "*not within 1 %*"
check::fails "no zero input fails" {residue::measure [residue_run levels {0.75 -0.75 0.75 -0.75 0.75 -0.75}] 1.5 0.2} "*no zero-input*"
check::fails "no minus input fails" {residue::measure [residue_run levels {0 0 0.75 0 0.75 0}] 1.5 0.2} "*no minus*"
check::fails "missing column fails" {residue::measure [dict remove [residue_run] cmc] 1.5 0.2} "*no column 'cmc'*"
check::fails "no 9/10 input fails" {residue::measure [residue_run levels {0 0 0.75 -0.75 0 0.99 -0.99 0}] 1.5 0.2} "*no plus nine-tenths*"
check::fails "no minus 9/10 input fails" {residue::measure [residue_run levels {0 0 0.75 -0.75 0 0.9 0 0.99 -0.99 0}] 1.5 0.2} "*no minus nine-tenths*"
check::fails "9/10 input 2 % low fails" {residue::measure [residue_run levels {0 0 0.75 -0.75 0 0.882 -0.9 0.99 -0.99 0}] 1.5 0.2} "*not within 1 % of 0.9*"

# Input read where S3 opens: top plates that move by 2 % of their voltage
# from 0.5 ns after it do not count
set moved [residue_run gain 0.001]
set times [dict get $moved time]
set instants [wave::crossings $times [dict get $moved s3] 0.75 fall]
foreach name {topp topn} {
    set plate [dict get $moved $name]
    foreach instant $instants {
        set first [expr {int(floor($instant / 0.5e-9)) + 2}]
        for {set index $first} {$index < $first + 4} {incr index} {
            lset plate $index [expr {0.2 + 1.02 * ([lindex $plate $index] - 0.2)}]
        }
    }
    dict set moved $name $plate
}
check::near "top plate moving after S3 opens is not read" [dict get [residue::measure $moved 1.5 0.2] error_mv] 1.125 0.01

# Synthetic clock phases
# Advanced phases high for the first and second half period less 1 ns, each
# delayed phase rising the given delays after its advanced one, one delay per
# cycle, and falling 0.8 ns after it.  Edges are 0.5 ns ramps.
proc phase_run {delaysA delaysB {vdd 1.5} {period 125e-9} {step 0.1e-9}} {
    set ramp 0.5e-9
    set cycles [llength $delaysA]
    set rows [expr {int(round($cycles * $period / $step))}]
    set table [dict create time {} aa {} a {} ba {} b {}]
    for {set row 0} {$row <= $rows} {incr row} {
        set time [expr {$row * $step}]
        set cycle [expr {min(int($time / $period), $cycles - 1)}]
        set start [expr {$cycle * $period}]
        foreach {advanced delayed offset delays} [list aa a 0.0 $delaysA ba b [expr {$period / 2.0}] $delaysB] {
            set rise [expr {$start + $offset}]
            set fall [expr {$rise + $period / 2.0 - 1e-9}]
            set late [expr {$rise + [lindex $delays $cycle]}]
            dict lappend table $advanced [phase_level $time $rise $fall $ramp $vdd]
            dict lappend table $delayed [phase_level $time $late [expr {$fall + 0.8e-9}] $ramp $vdd]
        }
        dict lappend table time $time
    }
    return $table
}

proc phase_level {time rise fall ramp vdd} {
    set up [expr {min(max(($time - $rise) / $ramp, 0.0), 1.0)}]
    set down [expr {min(max(($time - $fall) / $ramp, 0.0), 1.0)}]
    return [expr {$vdd * ($up - $down)}]
}

set phases [phase_run {7.9e-9 7.9e-9 7.9e-9} {8.3e-9 8.3e-9 8.3e-9}]
check::near "delay of A after Aa" [expr {1e9 * [residue::phase_delay $phases 1.5 aa a]}] 7.9 0.01
check::near "delay of B after Ba" [expr {1e9 * [residue::phase_delay $phases 1.5 ba b]}] 8.3 0.01
check::near "delay at 1.4 V" [expr {1e9 * [residue::phase_delay [phase_run {6.2e-9 6.2e-9} {6.2e-9 6.2e-9} 1.4] 1.4 aa a]}] 6.2 0.01
check::near "later delay last" [expr {1e9 * [residue::phase_delay [phase_run {7.0e-9 7.0e-9 9.0e-9} {8e-9 8e-9 8e-9}] 1.5 aa a]}] 9.0 0.01
check::near "later delay first" [expr {1e9 * [residue::phase_delay [phase_run {9.0e-9 7.0e-9 7.0e-9} {8e-9 8e-9 8e-9}] 1.5 aa a]}] 9.0 0.01
check::near "edges before begin left out" [expr {1e9 * [residue::phase_delay [phase_run {9.0e-9 7.0e-9 7.0e-9} {8e-9 8e-9 8e-9}] 1.5 aa a 100e-9]}] 7.0 0.01

check::fails "swapped phases fail" {residue::phase_delay $phases 1.5 a aa} "*does not rise while*"
check::fails "delayed phase past the advanced fall fails" {residue::phase_delay [phase_run {70e-9 70e-9} {8e-9 8e-9}] 1.5 aa a} "*does not rise while*"
check::fails "missing phase column fails" {residue::phase_delay [dict remove $phases b] 1.5 ba b} "*no column 'b'*"
check::fails "no phase edge fails" {residue::phase_delay $phases 1.5 aa a 1e-3} "*no full high phase*"

# Synthetic comparator reset and trk
# cmp_reset falls at 62 ns of every cycle and trk rises margin later, one
# margin per cycle; every edge is a 0.4 ns ramp.
proc margin_run {margins {vdd 1.5} {period 125e-9} {step 0.05e-9}} {
    set ramp 0.4e-9
    set cycles [llength $margins]
    set rows [expr {int(round($cycles * $period / $step))}]
    set table [dict create time {} trk {} cmp_reset {}]
    for {set row 0} {$row <= $rows} {incr row} {
        set time [expr {$row * $step}]
        set cycle [expr {min(int($time / $period), $cycles - 1)}]
        set start [expr {$cycle * $period}]
        set release [expr {$start + 62e-9}]
        set rise [expr {$release + [lindex $margins $cycle]}]
        dict lappend table time $time
        dict lappend table cmp_reset [phase_level $time [expr {$start + 20e-9 - $ramp / 2.0}] [expr {$release - $ramp / 2.0}] $ramp $vdd]
        dict lappend table trk [phase_level $time [expr {$rise - $ramp / 2.0}] [expr {$start + 110e-9}] $ramp $vdd]
    }
    return $table
}

check::near "reset margin" [expr {1e9 * [residue::reset_margin [margin_run {0.3e-9 0.3e-9 0.3e-9}] 1.5]}] 0.3 0.01
check::near "twice the reset margin" [expr {1e9 * [residue::reset_margin [margin_run {0.6e-9 0.6e-9 0.6e-9}] 1.5]}] 0.6 0.01
check::near "reset margin at 1.4 V" [expr {1e9 * [residue::reset_margin [margin_run {0.4e-9 0.4e-9} 1.4] 1.4]}] 0.4 0.01
check::near "smaller margin last" [expr {1e9 * [residue::reset_margin [margin_run {0.8e-9 0.8e-9 0.3e-9}] 1.5]}] 0.3 0.01
check::near "smaller margin first" [expr {1e9 * [residue::reset_margin [margin_run {0.3e-9 0.8e-9 0.8e-9}] 1.5]}] 0.3 0.01
check::near "trk ahead of the release reads negative" [expr {1e9 * [residue::reset_margin [margin_run {0.8e-9 -0.2e-9 0.8e-9}] 1.5]}] -0.2 0.01
check::near "edges before begin left out" [expr {1e9 * [residue::reset_margin [margin_run {0.1e-9 0.8e-9 0.9e-9}] 1.5 100e-9]}] 0.8 0.01

set margins [margin_run {0.3e-9 0.3e-9}]
check::fails "missing trk fails" {residue::reset_margin [dict remove $margins trk] 1.5} "*no column 'trk'*"
check::fails "missing cmp_reset fails" {residue::reset_margin [dict remove $margins cmp_reset] 1.5} "*no column 'cmp_reset'*"
check::fails "no trk rise fails" {residue::reset_margin $margins 1.5 1e-3} "*no rise of trk*"
dict set margins cmp_reset [lrepeat [llength [dict get $margins time]] 0.0]
check::fails "reset that never releases fails" {residue::reset_margin $margins 1.5} "*no release of cmp_reset*"
