# -----------------------------------------------------------------------------
# test_dynamic.tcl : memory and compression by clock from conversion files
# -----------------------------------------------------------------------------

source [file join [file dirname [info script]] .. measure dynamic.tcl]

set cases [file join [file dirname [info script]] cases]
set fast  [file join $cases dynamic_fast.txt]
set slow  [file join $cases dynamic_slow.txt]

# ----------------------------------------------------------- LSB scaling ---

# 1 mV LSB at 1.024 V, full scale 0.512 V, gain exactly 2
set scaled [dynamic::figures [dict create gain 2.0 memory 0.004 compression -0.02 residual 0.001] 1.024]
check::near "memory per full scale of the previous input" [dict get $scaled memory_lsb] 1.024 1e-9
check::near "compression at full scale" [dict get $scaled compression_lsb] -1.34217728 1e-9
check::near "fit residual at the input" [dict get $scaled fit_residual_lsb] 0.5 1e-9
check::near "no gain error at 2" [dict get $scaled gain_error_pct] 0.0 1e-9
set scaled [dynamic::figures [dict create gain 2.02 memory 0.0 compression 0.0 residual 0.0] 1.024]
check::near "gain error of 1 %" [dict get $scaled gain_error_pct] 1.0 1e-9

# ------------------------------------------------------------ known table ---

# Synthetic conversions at 1.4 V: stage one with 2.0 LSB of memory and
# -4.5 LSB of compression at 125 ns and 0.5 and -0.5 at 500 ns, stage two
# with 1.0 and -2.5, then 0.2 and -0.3
lassign [dynamic::table $fast $slow] fast_label slow_label rows
check::record "fast clock label" [expr {$fast_label eq "125_ns"}] "got $fast_label"
check::record "slow clock label" [expr {$slow_label eq "500_ns"}] "got $slow_label"
set expected {
    1 memory_lsb      2.0  0.5  1.5
    1 compression_lsb -4.5 -0.5 -4.0
    2 memory_lsb      1.0  0.2  0.8
    2 compression_lsb -2.5 -0.3 -2.2
}
foreach {stage name at_fast at_slow change} $expected {
    set row [lsearch -inline -index 1 [lsearch -all -inline -index 0 $rows $stage] $name]
    check::near "stage $stage $name at 125 ns" [lindex $row 2] $at_fast 0.02
    check::near "stage $stage $name at 500 ns" [lindex $row 3] $at_slow 0.02
    check::near "stage $stage $name, dynamic part" [lindex $row 4] $change 0.02
}
set row [lsearch -inline -index 1 [lsearch -all -inline -index 0 $rows 1] fit_residual_lsb]
check::below "exact sequence leaves no residual" [lindex $row 2] 1e-4
check::record "eight rows" [expr {[llength $rows] == 8}] "got [llength $rows]"

# ------------------------------------------------------- scale and sign ---

# Memory and compression of stage one doubled, then of the other sign
set conversions [dynamic::load $fast]
proc rescaled {conversions factor} {
    set vdd  [dict get $conversions vdd]
    set fit  [fit::residue [dict get $conversions rows 1] $vdd]
    set rows {}
    foreach row [dict get $conversions rows 1] {
        dict with row {}
        set linear [expr {[dict get $fit gain] * $input - ($decision > 0 ? [dict get $fit dac_pos] : 0.0) \
            + ($decision < 0 ? [dict get $fit dac_neg] : 0.0)}]
        set residue [expr {$linear + $factor * [dict get $fit compression] * pow($linear, 3) \
            + $factor * [dict get $fit memory] * $previous + [dict get $fit offset]}]
        lappend rows [dict create input $input previous $previous residue $residue decision $decision]
    }
    dict set conversions rows 1 $rows
    return [dynamic::stage_figures $conversions]
}
set doubled [rescaled $conversions 2.0]
check::near "doubled memory reads 4.0" [dict get $doubled 1 memory_lsb] 4.0 0.04
check::near "doubled compression reads -9.0" [dict get $doubled 1 compression_lsb] -9.0 0.09
set negated [rescaled $conversions -1.0]
check::near "memory of the other sign reads -2.0" [dict get $negated 1 memory_lsb] -2.0 0.02
check::near "expansion reads 4.5" [dict get $negated 1 compression_lsb] 4.5 0.05
lassign [dynamic::table $slow $fast] - - swapped
check::near "clocks swapped turn the dynamic part over" [lindex [lsearch -inline -index 1 $swapped memory_lsb] 4] -1.5 0.02

# --------------------------------------------------------------- failures ---

check::fails "missing file fails" {dynamic::load [file join $cases dynamic_none.txt]} "*cannot read*"
check::fails "garbled number fails" {dynamic::load [file join $cases dynamic_garbled.txt]} "*non-number '-0.385x'*"
check::fails "short row fails" {dynamic::load [file join $cases dynamic_short_row.txt]} "*line 8 is garbled*"
check::fails "file without supply fails" {dynamic::load [file join $cases dynamic_no_vdd.txt]} "*has no vdd*"
check::fails "file without stage two fails" {dynamic::load [file join $cases dynamic_one_stage.txt]} "*no conversion of stage 2*"
check::fails "run folder without a conversion file fails" {dynamic::conversion_file $cases} "*expected one conversion file*"
