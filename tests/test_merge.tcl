# -----------------------------------------------------------------------------
# test_merge.tcl : parallel finger merge on a small extraction
# -----------------------------------------------------------------------------

source [file join [file dirname [info script]] .. layout merge.tcl]

set cases [file join [file dirname [info script]] cases]
set channel [open [file join $cases merge_fingers.spice]]
set text [read $channel]
close $channel

proc merged_line {text name} {
    foreach line [split $text \n] {
        if {[lindex $line 0] eq $name} { return $line }
    }
    return {}
}

proc param {line key} {
    foreach word $line {
        if {[regexp "^${key}=(.*)\$" $word -> value]} { return $value }
    }
    return {}
}

lassign [merge::text $text] result fingers devices
check::near "eight fingers read" $fingers 8 0
check::near "four fingers of one pair become one device" $devices 5 0

# X0 to X3: two of them turned round, one written over two lines
set pair [merged_line $result X0]
check::near "pair multiplied by four" [param $pair m] 4 0
check::near "pair mismatch multiplier four" [param $pair mult] 4 0
check::near "drain area is the mean on outp" [param $pair ad] [expr {(0.6 + 0.6 + 0.6 + 0.6) / 4}] 1e-9
check::near "source area is the mean on tail" [param $pair as] [expr {(1.2 + 0.6 + 0.6 + 1.2) / 4}] 1e-9
check::near "source perimeter is the mean on tail" [param $pair ps] [expr {(8.4 + 4.2 + 4.2 + 8.4) / 4}] 1e-9
check::record "turned fingers are gone" [expr {[merged_line $result X1] eq {} && [merged_line $result X3] eq {}}] $result
check::record "merged device keeps its terminals in order" [string match "X0 outp inp tail vdd *" $pair] $pair

# what must stay apart
check::record "another width stays apart" [expr {[merged_line $result X5] ne {} && [param [merged_line $result X4] m] eq {}}] $result
check::record "another gate stays apart" [expr {[merged_line $result X6] ne {} && [merged_line $result X7] ne {}}] $result
check::record "capacitors pass unchanged" [expr {[string first "C1 outn inp 0.2f" $result] >= 0 && [string first "X8 outp inp tail sky130_fd_pr__cap_mim_m3_1" $result] >= 0}] $result

# garbled and missing input
check::fails "garbled parameter fails" {merge::text [string map {"w=2 " "w2 "} $text]} "*is no parameter*"
check::fails "missing width fails" {merge::text [string map {" w=1 l=0.5" " l=0.5"} $text]} "*no w in*"
check::fails "a device already multiplied fails" {merge::text [string map {"w=2 l=0.15" "w=2 l=0.15 m=2"} $text]} "*already multiplied*"
check::fails "a netlist without MOS fails" {merge::text "* empty\n.subckt pair a b\nC0 a b 1f\n.ends\n"} "*no MOS device*"
check::fails "missing file fails" {merge::rewrite /nonexistent/stage_core_flat.spice /tmp/never.spice} "*"
