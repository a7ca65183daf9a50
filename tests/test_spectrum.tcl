# -----------------------------------------------------------------------------
# test_spectrum.tcl : SNDR of quantised sines with known answers
# -----------------------------------------------------------------------------

source [file join [file dirname [info script]] .. measure spectrum.tcl]

set cases [file join [file dirname [info script]] cases]

# Ideal 10-bit quantiser of a coherent sine in bin 2047 of 4096.  At a peak
# of A LSB the quantisation noise is 1/12 LSB^2, so SNDR = 10 log10(6 A^2):
# 60.95 dB at 455.5 LSB (-1 dBFS) and 54.93 dB at half of it.
proc quantised {count bin peak} {
    set pi [expr {acos(-1.0)}]
    set codes {}
    for {set index 0} {$index < $count} {incr index} {
        set value [expr {511.5 + $peak * sin(2.0 * $pi * $bin * $index / $count + 0.3)}]
        lappend codes [expr {min(1023, max(0, int(floor($value + 0.5))))}]
    }
    return $codes
}

set peak [expr {511.5 * pow(10.0, -1.0 / 20.0)}]
set full [spectrum::measure [quantised 4096 2047 $peak] 2047]
check::near "SNDR of a quantised sine" [dict get $full sndr_db] [expr {10.0 * log10(6.0 * $peak * $peak)}] 0.3
check::near "its amplitude in codes" [dict get $full amplitude] $peak 0.5
check::near "its ENOB" [dict get $full enob] [expr {([dict get $full sndr_db] - 1.76) / 6.02}] 1e-9
check::above "SFDR above SNDR" [dict get $full sfdr_db] [dict get $full sndr_db]

set half [spectrum::measure [quantised 4096 2047 [expr {$peak / 2.0}]] 2047]
check::near "half amplitude reads 6 dB less" [expr {[dict get $full sndr_db] - [dict get $half sndr_db]}] 6.02 0.4
check::near "half amplitude in codes" [dict get $half amplitude] [expr {$peak / 2.0}] 0.5

# One code wrong in every 16 at +8 LSB adds 64/16 = 4 LSB^2 of error
set codes [quantised 4096 2047 $peak]
for {set index 0} {$index < 4096} {incr index 16} {
    lset codes $index [expr {[lindex $codes $index] + 8}]
}
set spoiled [spectrum::measure $codes 2047]
check::near "spoiled record" [dict get $spoiled sndr_db] [expr {10.0 * log10($peak * $peak / 2.0 / (4.0 + 1.0 / 12.0))}] 0.5

# Bins and records
check::fails "wrong bin fails" {spectrum::measure [quantised 4096 2047 $peak] 2045} "*largest bin is 2047*"
check::fails "bin outside the record fails" {spectrum::measure [quantised 4096 2047 $peak] 2048} "*outside*"
check::fails "record not a power of two fails" {spectrum::measure [quantised 4000 1999 $peak] 1999} "*power of two*"
check::fails "constant record fails" {spectrum::measure [lrepeat 64 512] 5} "*"
check::fails "non-number code fails" {spectrum::power [list 1 2 x 4]} "*not a code*"

# Code files
set path [file join $cases spectrum_good.txt]
check::near "reads a code file" [llength [spectrum::read_codes $path]] 8 0
check::fails "missing file fails" {spectrum::read_codes [file join $cases no_such_file.txt]} "*cannot read*"
check::fails "garbled file fails" {spectrum::read_codes [file join $cases spectrum_garbled.txt]} "*not a code*"
check::fails "empty file fails" {spectrum::read_codes [file join $cases wave_empty.txt]} "*no codes*"
