# -----------------------------------------------------------------------------
# test_ratio.tcl : capacitor ratios from synthetic extracted netlists
# -----------------------------------------------------------------------------

source [file join [file dirname [info script]] .. measure ratio.tcl]

# Comparator networks of 2.4 um units (C1 x 8, C2, CM x 2), each node with
# its input and the net of its C2
set ::networks {hi_p vinp threshold hi_n vinn vss lo_p vinp vss lo_n vinn threshold}

# Flat netlist of one stage core's array and comparator networks
# units: Cs Cf C 3/4C per side; extra: more lines
proc array_netlist {{units {8 4 4 3}} {extra {}} {networks {}}} {
    if {$networks eq {}} { set networks $::networks }
    set lines [list "* synthetic extraction" ".subckt stage_core vinp vinn sum_p sum_n outp outn top_p top_n refc_p ref34_p refc_n ref34_n hi_p hi_n lo_p lo_n threshold vss"]
    set device 0
    foreach {node input c2} $networks {
        foreach count {8 1 2} net [list $input $c2 threshold] {
            for {set unit 0} {$unit < $count} {incr unit} {
                lappend lines "X$device $node $net sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4"
                incr device
            }
        }
    }
    foreach side {p n} input {vinp vinn} output {outn outp} {
        lassign $units sampling feedback whole part
        foreach count [list $sampling $feedback $whole $part] \
                nets [list "top_$side $input" "sum_$side $output" "xmdac_reftop_$side refc_$side" "xmdac_reftop_$side ref34_$side"] {
            for {set unit 0} {$unit < $count} {incr unit} {
                lappend lines "X$device $nets sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5"
                incr device
            }
        }
    }
    # dummies and wiring
    lappend lines "X$device vss vss sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5"
    lappend lines "C0 top_p vss 12.3f" "C1 xmdac_reftop_p refc_p 0.0f"
    foreach line $extra { lappend lines $line }
    lappend lines ".ends"
    set path [file join [file dirname [info script]] .. build tests ratio_[incr ::ratio_case].spice]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# Exact array
set figures [ratio::measure [array_netlist]]
check::near "Cs/Cf of an exact array" [dict get $figures cs_cf_p] 2.0 1e-9
check::near "packet of an exact array" [dict get $figures packet_n] 0.125 1e-9
check::below "exact array has no ratio error" [dict get $figures ratio_error_pct] 1e-9

# 0.2 fF more on 3/4 C of one side, and on C of the other
set figures [ratio::measure [array_netlist {8 4 4 3} {"C9 xmdac_reftop_p ref34_p 0.2f"}]]
set unit [expr {2.0e-15 * 8.475 * 8.475 + 2.0 * 0.19e-15 * 2.0 * 8.475}]
check::near "0.2 fF on 3/4 C reads 0.13 % of the packet" [dict get $figures ratio_error_pct] [expr {100.0 * 0.2e-15 / $unit}] 1e-6
check::below "0.2 fF on 3/4 C raises nothing" [dict get $figures packet_p] 0.125
set plus [ratio::measure [array_netlist {8 4 4 3} {"C9 refc_n xmdac_reftop_n 0.2f"}]]
check::above "coupling on C shows on its own side" [dict get $plus packet_n] 0.125
check::near  "coupling on C leaves the other side" [dict get $plus packet_p] 0.125 1e-9

# Wrong unit counts
check::above "a Cf unit short reads 100 % of Cs/Cf error" [dict get [ratio::measure [array_netlist {8 3 4 3}]] ratio_error_pct] 30
check::above "one Cs unit short reads the packet error" [dict get [ratio::measure [array_netlist {7 4 4 3}]] ratio_error_pct] 12

# Missing and garbled input
check::fails "missing netlist fails" {ratio::measure /nonexistent/stage_core.spice} "*"
check::fails "no reference plates fails" {ratio::measure [array_netlist {8 4 0 0}]} "*faces 0 plate nets*"
check::fails "garbled MIM size fails" {ratio::measure [array_netlist {8 4 4 3} {"X99 top_p vinp sky130_fd_pr__cap_mim_m3_1 w=eight l=8.5"}]} "*not a number*"

# Only the stage_core subcircuit counts
check::fails "a netlist without stage_core fails" {
    set path [array_netlist]
    set channel [open $path]
    set text [string map {".subckt stage_core" ".subckt other_core"} [read $channel]]
    close $channel
    set channel [open $path w]
    puts $channel $text
    close $channel
    ratio::measure $path
} "*0 subcircuits named stage_core*"
set path [array_netlist]
set channel [open $path a]
puts $channel ".subckt mdac vinp top_p\nXCSP0 top_p vinp sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5\n.ends"
close $channel
check::below "a leaf's own capacitors are not counted" [dict get [ratio::measure $path] ratio_error_pct] 1e-9

# Comparator networks
set small [expr {2.0e-15 * 2.375 * 2.375 + 2.0 * 0.19e-15 * 2.0 * 2.375}]
set figures [ratio::measure [array_netlist]]
check::near "balanced network reads 1/8" [dict get $figures network_hi_n] 0.125 1e-9
check::below "balanced networks have no error" [dict get $figures network_error_pct] 1e-9

# Wiring to the threshold line: 1 fF on hi_p against 2 fF on hi_n takes
# 1 fF off both hi networks' C2, and 7 fF from lo_n to vinn adds to its C1
set figures [ratio::measure [array_netlist {8 4 4 3} {"C20 hi_p threshold 1f" "C21 threshold hi_n 2f" "C22 lo_n vinn 7f"}]]
check::near "threshold coupling 2x on the partner reads on hi_p" [dict get $figures network_hi_p] [expr {($small - 1e-15) / (8.0 * $small)}] 1e-9
check::near "threshold coupling 2x on the partner reads on hi_n" [dict get $figures network_hi_n] [expr {($small - 1e-15) / (8.0 * $small)}] 1e-9
check::near "input coupling reads on lo_n alone" [dict get $figures network_lo_n] [expr {$small / (8.0 * $small + 7e-15)}] 1e-9
check::near "lo_p keeps 1/8" [dict get $figures network_lo_p] 0.125 1e-9
check::near "worst network error is hi's 1 fF of C2" [dict get $figures network_error_pct] [expr {100.0 * 1e-15 / $small}] 1e-6
check::below "networks leave the array ratios alone" [dict get $figures ratio_error_pct] 1e-9

# C2 on the wrong node of a comparator
set swapped {hi_p vinp vss hi_n vinn threshold lo_p vinp vss lo_n vinn threshold}
set figures [ratio::measure [array_netlist {8 4 4 3} {} $swapped]]
check::near "C2 on hi_n reads -1/8 on hi_p" [dict get $figures network_hi_p] -0.125 1e-9
check::near "C2 on hi_n reads 200 % error" [dict get $figures network_error_pct] 200.0 1e-6
set swapped {hi_p vinn threshold hi_n vinp vss lo_p vinp vss lo_n vinn threshold}
check::fails "inputs swapped between hi_p and hi_n fail" {ratio::measure [array_netlist {8 4 4 3} {} $swapped]} "*no C1 on hi_p*"

# Missing networks
check::fails "a missing lo_n fails" {ratio::measure [array_netlist {8 4 4 3} {} {hi_p vinp threshold hi_n vinn vss lo_p vinp vss}]} "*no threshold capacitance on lo_n*"
check::fails "a node without its input fails" {ratio::measure [array_netlist {8 4 4 3} {} {hi_p vinp threshold hi_n vss vss lo_p vinp vss lo_n vinn threshold}]} "*no C1 on hi_n*"
