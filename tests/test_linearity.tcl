# -----------------------------------------------------------------------------
# test_linearity.tcl : histogram DNL and INL of known transfers
# -----------------------------------------------------------------------------

source [file join [file dirname [info script]] .. measure linearity.tcl]

# A ramp of 64 conversions a code through a transfer whose code edges are
# given in LSB; the ends overdrive codes 0 and 15.
proc ramp {edges} {
    set codes {}
    for {set index 0} {$index < 16 * 64} {incr index} {
        set input [expr {($index + 0.5) / 64.0}]
        set code 0
        foreach edge $edges {
            if {$input >= $edge} { incr code }
        }
        lappend codes $code
    }
    return $codes
}

# Ideal edges at 1, 2, ... 15; then code 6 made 1.5 LSB wide at the cost of
# code 7: DNL +0.5 and -0.5, INL 0.25 at both, zero elsewhere
set ideal {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}
set result [linearity::histogram [ramp $ideal] 0 15]
check::near "ideal transfer DNL" [dict get $result dnl_max_lsb] 0.0 1e-12
check::near "ideal transfer INL" [dict get $result inl_max_lsb] 0.0 1e-12

set wide {1 2 3 4 5 6 7.5 8 9 10 11 12 13 14 15}
set result [linearity::histogram [ramp $wide] 0 15]
check::near "wide code DNL" [dict get $result dnl_max_lsb] 0.5 1e-9
check::near "wide code INL" [dict get $result inl_max_lsb] 0.25 1e-9
foreach row [dict get $result rows] {
    lassign $row code count dnl inl
    if {$code == 6} { check::near "code 6 is the wide one" $dnl 0.5 1e-9 }
    if {$code == 7} { check::near "code 7 is the narrow one" $dnl -0.5 1e-9 }
}

# A bow: edge k pushed up by 0.4 sin(pi k / 16) LSB.  Taken from the first
# inner edge, code 7's centre moves by 0.4 (sin(7 pi/16) + 1)/2 - 0.4
# sin(pi/16) = 0.318 LSB, within the ramp's 1/64 LSB steps.
set bowed {}
foreach edge $ideal { lappend bowed [expr {$edge + 0.4 * sin(acos(-1.0) * $edge / 16.0)}] }
set result [linearity::histogram [ramp $bowed] 0 15]
check::near "bowed transfer INL" [dict get $result inl_max_lsb] 0.318 0.02

# A missing code
set missing {1 2 3 4 5 6 7 7 9 10 11 12 13 14 15}
set result [linearity::histogram [ramp $missing] 0 15]
check::near "missing code DNL" [dict get $result dnl_max_lsb] 1.0 1e-9
check::near "missing code counted" [dict get $result missing] 1 0

# Broken records
check::fails "code outside the range fails" {linearity::histogram [concat [ramp $ideal] 16] 0 15} "*outside*"
check::fails "garbled code fails" {linearity::histogram [concat [ramp $ideal] 7x] 0 15} "*not a code*"
check::fails "ramp short of an end fails" {linearity::histogram [lrange [ramp $ideal] 0 end-64] 0 15} "*overdrive*"
check::fails "empty record fails" {linearity::histogram {} 0 15} "*overdrive*"
