# -----------------------------------------------------------------------------
# test_merge.tcl : parallel finger merge on a small extraction
# -----------------------------------------------------------------------------

source [file join [file dirname [info script]] .. layout merge.tcl]

set cases [file join [file dirname [info script]] cases]
set channel [open [file join $cases merge_fingers.spice]]
set text [read $channel]
close $channel

# Lines of a netlist that match a glob pattern
proc matching {text pattern} {
    set found {}
    foreach line [split $text \n] {
        if {[string match $pattern $line]} { lappend found $line }
    }
    return $found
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
set pairs [matching $result "X* outp inp tail vdd sky130_fd_pr__pfet_01v8 *"]
check::near "four fingers leave one line" [llength $pairs] 1 0
set pair [lindex $pairs 0]
check::near "pair multiplied by four" [param $pair m] 4 0
check::near "pair mismatch multiplier four" [param $pair mult] 4 0
check::near "drain area is the mean on outp" [param $pair ad] [expr {(0.6 + 0.6 + 0.6 + 0.6) / 4}] 1e-9
check::near "source area is the mean on tail" [param $pair as] [expr {(1.2 + 0.6 + 0.6 + 1.2) / 4}] 1e-9
check::near "source perimeter is the mean on tail" [param $pair ps] [expr {(8.4 + 4.2 + 4.2 + 8.4) / 4}] 1e-9
check::record "turned fingers are gone" [expr {[llength [matching $result "X* tail inp outp *"]] == 0}] $result

# what must stay apart
set widths [matching $result "X* outn inn tail vdd *"]
check::record "another width stays apart" [expr {[llength $widths] == 2 && [param [lindex $widths 0] m] eq {} && [param [lindex $widths 1] m] eq {}}] $result
check::record "another gate stays apart" [expr {[llength [matching $result "X* outn outn vss vss *"]] == 1 && [llength [matching $result "X* outp inp vss vss *"]] == 1}] $result
check::record "capacitors pass unchanged" [expr {[llength [matching $result "C* outp vss 1.5f"]] == 1 && [llength [matching $result "C* inp outn 0.2f"]] == 1 && [llength [matching $result "X* outp inp tail sky130_fd_pr__cap_mim_m3_1 l=2.4 w=2.4"]] == 1}] $result

# one layout, one netlist: Magic's order and names do not reach the result
regsub -all {\n\+} $text { } joined
set heads {}
set elements {}
foreach line [split $joined \n] {
    if {[regexp {^[XC]} $line]} { lappend elements $line } else { lappend heads $line }
}
set shuffled [join [concat [lrange $heads 0 1] [lreverse $elements] [lrange $heads 2 end]] \n]
set shuffled [string map {"C1 outn inp 0.2f" "C7 inp outn 0.2f" "X7 outp" "X17 outp"} $shuffled]
check::record "reordered and renamed input gives the same netlist" [expr {[lindex [merge::text $shuffled] 0] eq $result}] [lindex [merge::text $shuffled] 0]
check::record "elements renamed in order" [expr {[llength [matching $result "X0 *"]] == 1 && [llength [matching $result "X5 *"]] == 1 && [llength [matching $result "X6 *"]] == 0 && [llength [matching $result "C1 *"]] == 1}] $result

# garbled and missing input
check::fails "garbled parameter fails" {merge::text [string map {"w=2 " "w2 "} $text]} "*is no parameter*"
check::fails "missing width fails" {merge::text [string map {" w=1 l=0.5" " l=0.5"} $text]} "*no w in*"
check::fails "a device already multiplied fails" {merge::text [string map {"w=2 l=0.15" "w=2 l=0.15 m=2"} $text]} "*already multiplied*"
check::fails "a netlist without MOS fails" {merge::text "* empty\n.subckt pair a b\nC0 a b 1f\n.ends\n"} "*no MOS device*"
check::fails "missing file fails" {merge::rewrite /nonexistent/stage_core_flat.spice /tmp/never.spice} "*"
