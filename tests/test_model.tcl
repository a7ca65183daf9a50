# -----------------------------------------------------------------------------
# test_model.tcl : residue fit and converter model against known answers
# -----------------------------------------------------------------------------

source [file join [file dirname [info script]] .. model characterise.tcl]

set cases [file join [file dirname [info script]] cases]
set work [file join [file dirname [info script]] .. build tests model]
file mkdir $work

# ------------------------------------------------------------ residue fit ---

# Synthetic residues from the fit's own equation at known coefficients, on
# the stage-one levels of the characterisation, with an 1.5 V rail
proc synthetic {coefficients} {
    dict with coefficients {}
    set rows {}
    set previous 0.0
    foreach level {0.92 -0.55 0.15 -0.88 -0.95 0.62 0.78 -0.12 0.30} {
        set input [expr {0.75 * $level}]
        set decision [expr {$input > 0.147 ? 1 : ($input < -0.147 ? -1 : 0)}]
        set linear [expr {$gain * $input - ($decision > 0 ? $dac_pos : 0.0) + ($decision < 0 ? $dac_neg : 0.0)}]
        set residue [expr {$linear + $compression * pow($linear, 3) + $memory * $previous + $offset}]
        lappend rows [dict create input $input previous $previous residue $residue decision $decision]
        set previous $input
    }
    return $rows
}

# ss_hot-like figures: 4.5 LSB of compression and 2.1 LSB of memory at full
# scale, referred to the input through a gain near 2
set known [dict create gain 1.994 dac_pos 0.7478 dac_neg 0.7466 \
    compression [expr {-4.5 * 1.5 / 1024 * 1.994 / pow(0.75, 3)}] \
    memory [expr {2.1 * 1.5 / 1024 * 1.994 / 0.75}] offset 0.0012]
set fitted [fit::residue [synthetic $known] 1.5]
foreach name {gain dac_pos dac_neg offset} {
    check::near "fit recovers $name" [dict get $fitted $name] [dict get $known $name] 1e-6
}
foreach name {compression memory} {
    check::near "fit recovers $name within 1 %" [expr {[dict get $fitted $name] / [dict get $known $name]}] 1.0 0.01
}
check::below "fit residual of its own equation" [dict get $fitted residual] 1e-6

# Twice the memory, and memory of the other sign
set doubled $known
dict set doubled memory [expr {2.0 * [dict get $known memory]}]
check::near "doubled memory reads double" [expr {[dict get [fit::residue [synthetic $doubled] 1.5] memory] / [dict get $known memory]}] 2.0 0.02
set negative $known
dict set negative memory [expr {-[dict get $known memory]}]
check::below "memory of the other sign reads negative" [dict get [fit::residue [synthetic $negative] 1.5] memory] 0.0
set expanding $known
dict set expanding compression [expr {-[dict get $known compression]}]
check::above "expansion reads positive" [dict get [fit::residue [synthetic $expanding] 1.5] compression] 0.0

# Degenerate and incomplete sets
set rows [synthetic $known]
check::fails "no middle decision fails" {fit::residue [lsearch -all -inline -not -regexp $rows {decision 0}] 1.5} "*no residue with decision 0*"
check::fails "too few rows fail" {fit::solve {{1 2} } {3}} "*cannot fix*"
check::fails "collinear regressors fail" {fit::solve {{1 2} {2 4} {3 6}} {1 2 3}} "*degenerate*"
check::fails "row without residue fails" {fit::residue [list [dict create input 0.1 previous 0 decision 0]] 1.5} "*has no residue*"
lassign [fit::line {-1 0 1 2} {-4.5 -1.5 1.5 4.5}] slope intercept
check::near "line slope" $slope 3.0 1e-12
check::near "line intercept" $intercept -1.5 1e-12

# ------------------------------------------------------------ model runs ---

# Ideal parameters give the ideal codes floor((v / VDD + 1/2) 1024), in input
# order, for inputs at code centres in shuffled order
set inputs {}
set expected {}
foreach code {0 1023 512 511 3 1020 255 768 129 900 640 383 1 1022 700 300} {
    lappend inputs [expr {1.5 * (($code + 0.5) / 1024.0 - 0.5)}]
    lappend expected $code
}
set ideal [file join $cases model_ideal.params]
set codes [model::run [file join $work ideal] $ideal $inputs 125e-9 1 1]
check::record "ideal model gives ideal codes" [expr {$codes eq $expected}] "got $codes, expected $expected"
set codes [model::run [file join $work narrow] $ideal $inputs 500e-9 1 1]
check::record "ideal model at 2 MS/s" [expr {$codes eq $expected}] "got $codes, expected $expected"

# Comparator offsets of 80 mV in stage one are inside the redundancy and
# leave every code as it was.  A stage-one gain of 2.02 moves a code near
# full scale by about (0.02 x 0.7)/1.5 x 1024 / 2 = 5 codes.
set channel [open $ideal]
set text [read $channel]
close $channel
set offset [file join $work offset.params]
set channel [open $offset w]
puts $channel [regsub -line {^stage1_offset_hi .*$} [regsub -line {^stage1_offset_lo .*$} $text {stage1_offset_lo = 0.08}] {stage1_offset_hi = -0.08}]
close $channel
set codes [model::run [file join $work offset] $offset $inputs 125e-9 1 1]
check::record "offsets inside the redundancy" [expr {$codes eq $expected}] "got $codes, expected $expected"

set gain [file join $work gain.params]
set channel [open $gain w]
puts $channel [regsub -line {^stage1_ratio .*$} $text {stage1_ratio = 2.02}]
close $channel
set codes [model::run [file join $work gain] $gain [list [expr {1.5 * (1000.5 / 1024.0 - 0.5)}]] 125e-9 1 1]
check::near "gain error moves a code near full scale" [expr {[lindex $codes 0] - 1000}] 5 1

# Noise is seeded: one seed repeats, another differs
set noisy [file join $work noisy.params]
set channel [open $noisy w]
puts $channel [regsub -line {^stage1_noise .*$} $text {stage1_noise = 0.003}]
close $channel
set first [model::run [file join $work noisy1] $noisy $inputs 125e-9 1 7]
set again [model::run [file join $work noisy2] $noisy $inputs 125e-9 1 7]
set other [model::run [file join $work noisy3] $noisy $inputs 125e-9 1 8]
set quiet [model::run [file join $work noisy4] $noisy $inputs 125e-9 0 7]
check::record "a seed repeats" [expr {$first eq $again}] "got $first and $again"
check::record "another seed differs" [expr {$first ne $other}] "both $first"
check::record "noise off gives the ideal codes" [expr {$quiet eq $expected}] "got $quiet"

# Broken parameter files
check::fails "missing key fails" {model::run [file join $work missing] [file join $cases model_missing_key.params] $inputs 125e-9} "*has no key stage5_memory*"
check::fails "garbled value fails" {model::run [file join $work garbled] [file join $cases model_garbled.params] $inputs 125e-9} "*is not 'key = number'*"
check::fails "missing file fails" {model::run [file join $work absent] [file join $cases no_such_file.params] $inputs 125e-9} "*cannot read parameter file*"
