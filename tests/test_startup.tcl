# -----------------------------------------------------------------------------
# test_startup.tcl : start-up cycle count on synthetic stage outputs
# -----------------------------------------------------------------------------

source [file join [file dirname [info script]] .. measure startup.tcl]

# Synthetic run
# Every stage toggles between VDD/2 while amplifying and vgnd1 while
# resetting; each stage named in errors carries an error that halves every
# half period from its size at the start marker.
proc startup_run {errors {start 1.0e-6} {periods 14}} {
    set vdd 1.5
    set vgnd1 0.2
    set period 125e-9
    set step 1e-9
    foreach name {time clk start} { dict set table $name {} }
    for {set stage 1} {$stage <= 8} {incr stage} {
        dict set table o${stage}p {}
        dict set table o${stage}n {}
    }
    set rows [expr {int(($start + $periods * $period) / $step)}]
    for {set row 0} {$row <= $rows} {incr row} {
        set time [expr {$row * $step}]
        set inPeriod [expr {$row % 125}]
        set high [expr {$inPeriod < 62}]
        dict lappend table time $time
        dict lappend table clk [expr {$inPeriod < 62 ? $vdd : 0.0}]
        dict lappend table start [expr {$time >= $start ? $vdd : 0.0}]
        set halves [expr {max(0.0, ($time - $start) / ($period / 2.0))}]
        for {set stage 1} {$stage <= 8} {incr stage} {
            set odd [expr {$stage % 2}]
            set amplifying [expr {$high != $odd}]
            set level [expr {$amplifying ? $vdd / 2.0 : $vgnd1}]
            if {[dict exists $errors $stage]} {
                set level [expr {$level + [dict get $errors $stage] * pow(0.5, floor($halves))}]
            }
            dict lappend table o${stage}p [expr {$level + 0.05}]
            dict lappend table o${stage}n [expr {$level - 0.05}]
        }
    }
    return $table
}

# 0.7 V halving each half period is within 0.1 V after 3 halvings, at the
# fourth edge, 1.996 periods after the start; 5.6 V needs 6 halvings
check::near "slow odd stage settles in 2 cycles" [startup::cycles [startup_run {3 0.7}] 1.5 0.2 0.1] 2 0
check::near "slow even stage settles in 2 cycles" [startup::cycles [startup_run {6 0.7}] 1.5 0.2 0.1] 2 0
check::near "larger error takes longer" [startup::cycles [startup_run {6 5.6}] 1.5 0.2 0.1] 4 0
check::near "worst stage counts, early stage slower" [startup::cycles [startup_run {2 5.6 7 0.7}] 1.5 0.2 0.1] 4 0
check::near "worst stage counts, late stage slower" [startup::cycles [startup_run {2 0.7 7 5.6}] 1.5 0.2 0.1] 4 0
check::near "negative error counts too" [startup::cycles [startup_run {5 -5.6}] 1.5 0.2 0.1] 4 0
check::near "settled run reads one cycle" [startup::cycles [startup_run {}] 1.5 0.2 0.1] 1 0

# Wrong design level or tolerance scale must not pass
check::above "targets swapped never settle" [startup::cycles [startup_run {}] 1.5 1.05 0.1] 8
check::above "never settling reads past the run" [startup::cycles [startup_run {2 1e6} 1e-6 12] 1.5 0.2 0.1] 12

# Missing pieces
set table [startup_run {}]
check::fails "missing stage column fails" {startup::cycles [dict remove $table o5n] 1.5 0.2 0.1} "*no column 'o5n'*"
dict set table start [lrepeat [llength [dict get $table time]] 0.0]
check::fails "start marker never rising fails" {startup::cycles $table 1.5 0.2 0.1} "*never rises*"
