# -----------------------------------------------------------------------------
# startup.tcl : clock cycles until every stage common mode settles
# -----------------------------------------------------------------------------

source [file join [file dirname [info script]] wave.tcl]

namespace eval startup {}

# At every clk edge after the start marker rises, each stage whose amplify
# phase ends must hold its output CM within tolerance of VDD/2 and each stage
# whose reset ends must hold it within tolerance of vgnd1.  Odd stages
# amplify while clk is low.  Returns whole clock periods from the start to
# the first edge after which every check passes; a run that never settles
# returns one more than the periods simulated, a lower bound.
proc startup::cycles {table vdd vgnd1 tolerance {stages 8} {before 1e-9}} {
    set times [wave::column $table time]
    set start [lindex [wave::crossings $times [wave::column $table start] [expr {$vdd / 2.0}] rise] 0]
    if {$start eq {}} {
        error "startup: the start marker never rises"
    }
    set clk [wave::column $table clk]
    set rises [wave::crossings $times $clk [expr {$vdd / 2.0}] rise]
    set falls [wave::crossings $times $clk [expr {$vdd / 2.0}] fall]
    if {[llength $rises] < 3} {
        error "startup: fewer than three clk edges"
    }
    set period [expr {([lindex $rises end] - [lindex $rises 0]) / ([llength $rises] - 1)}]

    set edges {}
    foreach time $rises { if {$time - $before > $start} { lappend edges [list $time rise] } }
    foreach time $falls { if {$time - $before > $start} { lappend edges [list $time fall] } }
    set edges [lsort -real -index 0 $edges]
    if {[llength $edges] < 2} {
        error "startup: no clk edge after the start"
    }

    set at {}
    foreach edge $edges { lappend at [expr {[lindex $edge 0] - $before}] }
    for {set stage 1} {$stage <= $stages} {incr stage} {
        set plus [wave::sample $times [wave::column $table o${stage}p] $at]
        set minus [wave::sample $times [wave::column $table o${stage}n] $at]
        set modes($stage) {}
        foreach p $plus m $minus { lappend modes($stage) [expr {($p + $m) / 2.0}] }
    }

    # Last edge that fails
    set lastBad -1
    for {set index 0} {$index < [llength $edges]} {incr index} {
        set kind [lindex $edges $index 1]
        for {set stage 1} {$stage <= $stages} {incr stage} {
            set odd [expr {$stage % 2}]
            set amplifying [expr {($kind eq "rise") == $odd}]
            set target [expr {$amplifying ? $vdd / 2.0 : $vgnd1}]
            if {abs([lindex $modes($stage) $index] - $target) > $tolerance} {
                set lastBad $index
            }
        }
    }
    set simulated [expr {int(ceil(([lindex $edges end 0] - $start) / $period))}]
    if {$lastBad == [llength $edges] - 1} {
        return [expr {$simulated + 1}]
    }
    set settled [lindex $edges [expr {$lastBad + 1}] 0]
    return [expr {int(ceil(($settled - $start) / $period - 1e-6))}]
}
