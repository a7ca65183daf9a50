# -----------------------------------------------------------------------------
# test_replay.tcl : decision vectors and adc_correct replay in Icarus
# -----------------------------------------------------------------------------

source [file join [file dirname [info script]] .. measure sine.tcl]

set root [file normalize [file join [file dirname [info script]] ..]]
set scratch [file join $root build tests replay]
file mkdir $scratch

# Synthetic pipeline
# clk rises first at half a period, so edge e falls for odd e.  Conversion m
# is sampled at edge 2m+1, and stage k (9 is the back end) decides at edge
# 2m+k, its bits changing delay seconds later.  Returns the table, the S3
# instants and the expected code of each conversion.
proc pipeline {args} {
    set options [dict merge {vdd 1.5 period 125e-9 conversions 20 delay 2e-9 step 0.5e-9 seed 7} $args]
    dict with options {}
    expr {srand($seed)}
    set half [expr {$period / 2.0}]

    # Stage counts and codes
    set counts {}
    set expected {}
    for {set m 0} {$m < $conversions} {incr m} {
        set row {}
        set code 0
        for {set k 1} {$k <= 8} {incr k} {
            set count [expr {int(rand() * 3)}]
            lappend row $count
            incr code [expr {$count << (9 - $k)}]
        }
        set count [expr {int(rand() * 4)}]
        lappend row $count
        incr code $count
        lappend counts $row
        lappend expected [expr {min($code, 1023)}]
    }

    # Waveforms
    set edges [expr {2 * $conversions + 12}]
    set rows [expr {int(round(($edges + 1) * $half / $step))}]
    foreach name [concat time clk [sine::bit_names]] { dict set table $name {} }
    for {set row 0} {$row < $rows} {incr row} {
        set time [expr {$row * $step}]
        dict lappend table time $time
        set edge [expr {int(floor(($time - $half) / $half))}]
        dict lappend table clk [expr {$edge >= 0 && $edge % 2 == 0 ? $vdd : 0.0}]
        foreach name [sine::bit_names] {
            regexp {t(\d)_(\d)} $name -> stage bit
            # Latest decision of this stage that has settled
            set latest [expr {int(floor(($time - $half - $delay) / $half))}]
            if {($latest - $stage) % 2 != 0} { incr latest -1 }
            set m [expr {($latest - $stage) / 2}]
            set value 0.0
            if {$latest >= $stage && $m < $conversions} {
                set count [lindex $counts $m [expr {$stage - 1}]]
                if {$count > $bit} { set value $vdd }
            }
            dict lappend table $name $value
        }
    }

    set instants {}
    for {set m 0} {$m < $conversions} {incr m} {
        lappend instants [expr {(2 * $m + 2) * $half + 1e-9}]
    }
    return [list $table $instants $expected]
}

# Codes of conversions 1 on; conversion 0 is lost in the reset
proc replayed {table instants latency {reset 2}} {
    set codes [sine::replay $::root $::scratch [sine::vectors $table 1.5 $reset]]
    return [lrange [sine::codes $table 1.5 $codes $instants $latency] 1 end]
}

lassign [pipeline] table instants expected
set got [replayed $table $instants 5]
check::record "replayed codes are the stage sums" [expr {$got eq [lrange $expected 1 end]}] \
    "got $got, expected [lrange $expected 1 end]"

set got [replayed $table $instants 4]
check::record "one rising edge short reads other codes" [expr {$got ne [lrange $expected 1 end]}] $got

# Inverted clk moves every capture to the opposite edge.  Each stage is then
# read one half period later than before, all alike, so the alignment and
# the codes do not change; a capture half a period late for some bits only
# is the case below.  The first inverted edge falls, which the replay
# refuses from a low clk, so that vector is dropped.
set inverted {}
foreach value [dict get $table clk] { lappend inverted [expr {1.5 - $value}] }
set swapped [dict replace $table clk $inverted]
set vectors [sine::vectors $swapped 1.5]
check::record "inverted clk starts on a falling edge" [string match "0 *" [lindex $vectors 0]] [lindex $vectors 0]
check::fails "inverted clk from its first edge is refused" {sine::replay $root $scratch $vectors} "*repeats clk level 0*"
set codes [sine::replay $root $scratch [lrange $vectors 1 end]]
set got [lrange [sine::codes $swapped 1.5 $codes $instants 5] 1 end]
check::record "inverted clk delays every stage alike" [expr {$got eq [lrange $expected 1 end]}] $got

# Bits that change 70 ns after their edge are captured a cycle late
lassign [pipeline delay 70e-9] table instants expected
set got [replayed $table $instants 5]
check::record "late decisions give other codes" [expr {$got ne [lrange $expected 1 end]}] $got

# Failures
lassign [pipeline conversions 8] table instants expected
check::fails "no reset leaves unknown codes" {replayed $table $instants 5 0} "*adc_correct gave 'x'*"
check::fails "missing decision bit fails" {sine::vectors [dict remove $table t4_0] 1.5} "*no column 't4_0'*"
set column [dict get $table t3_1]
set middle [expr {[llength $column] / 2}]
set column [lreplace $column $middle-200 $middle+200 {*}[lrepeat 401 0.75]]
check::fails "mid-rail bit at an edge fails" {sine::vectors [dict replace $table t3_1 $column] 1.5} "*t3_1 is 0.750 V*"
check::fails "garbled vector fails" {sine::replay $root $scratch {"1 0 0101"}} "*is not 'clk rst_n raw'*"
check::fails "repeated clk level fails" {sine::replay $root $scratch {"1 0 0000000000000000000" "1 1 0000000000000000000"}} "*repeats clk level*"
