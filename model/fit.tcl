# -----------------------------------------------------------------------------
# fit.tcl : least-squares fits of stage residues and threshold networks
# -----------------------------------------------------------------------------

namespace eval fit {}

# Least squares by the normal equations, Gaussian elimination with partial
# pivoting.  rows is a list of regressor lists, targets one value per row.
proc fit::solve {rows targets} {
    set count [llength [lindex $rows 0]]
    if {[llength $rows] != [llength $targets]} {
        error "fit: [llength $rows] rows for [llength $targets] targets"
    }
    if {[llength $rows] < $count} {
        error "fit: [llength $rows] rows cannot fix $count unknowns"
    }
    set matrix {}
    for {set i 0} {$i < $count} {incr i} {
        set line {}
        for {set j 0} {$j <= $count} {incr j} { lappend line 0.0 }
        lappend matrix $line
    }
    foreach row $rows target $targets {
        if {[llength $row] != $count} {
            error "fit: a row holds [llength $row] regressors, expected $count"
        }
        for {set i 0} {$i < $count} {incr i} {
            set left [lindex $row $i]
            for {set j 0} {$j < $count} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] + $left * [lindex $row $j]}]
            }
            lset matrix $i $count [expr {[lindex $matrix $i $count] + $left * $target}]
        }
    }

    # Elimination
    set scale 0.0
    for {set i 0} {$i < $count} {incr i} {
        set scale [expr {max($scale, abs([lindex $matrix $i $i]))}]
    }
    for {set column 0} {$column < $count} {incr column} {
        set pivot $column
        for {set i [expr {$column + 1}]} {$i < $count} {incr i} {
            if {abs([lindex $matrix $i $column]) > abs([lindex $matrix $pivot $column])} { set pivot $i }
        }
        if {abs([lindex $matrix $pivot $column]) <= 1e-13 * $scale} {
            error "fit: the regressors are degenerate at unknown $column"
        }
        if {$pivot != $column} {
            set swap [lindex $matrix $column]
            lset matrix $column [lindex $matrix $pivot]
            lset matrix $pivot $swap
        }
        for {set i [expr {$column + 1}]} {$i < $count} {incr i} {
            set factor [expr {[lindex $matrix $i $column] / [lindex $matrix $column $column]}]
            for {set j $column} {$j <= $count} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] - $factor * [lindex $matrix $column $j]}]
            }
        }
    }
    set result [lrepeat $count 0.0]
    for {set i [expr {$count - 1}]} {$i >= 0} {incr i -1} {
        set sum [lindex $matrix $i $count]
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            set sum [expr {$sum - [lindex $matrix $i $j] * [lindex $result $j]}]
        }
        lset result $i [expr {$sum / [lindex $matrix $i $i]}]
    }
    return $result
}

# Straight line through points: {slope intercept}
proc fit::line {xs ys} {
    set rows {}
    foreach x $xs { lappend rows [list $x 1.0] }
    return [fit::solve $rows $ys]
}

# Stage residue y against its input x, decision d and previous input p:
#   linear = gain x - dac_pos [d = 1] + dac_neg [d = -1]
#   y      = linear + compression linear^3 + memory p + offset
# The cube takes the nominal residue first and the fitted linear part on the
# second pass.  rows are dicts with input, previous, residue and decision.
proc fit::residue {rows vdd} {
    foreach row $rows {
        foreach key {input previous residue decision} {
            if {![dict exists $row $key]} { error "fit: a residue row has no $key" }
        }
    }
    set regions {}
    foreach row $rows { dict incr regions [dict get $row decision] }
    foreach decision {-1 0 1} {
        if {![dict exists $regions $decision]} {
            error "fit: no residue with decision $decision"
        }
    }
    set gain 2.0
    set dac_pos [expr {$vdd / 2.0}]
    set dac_neg [expr {$vdd / 2.0}]
    for {set pass 0} {$pass < 2} {incr pass} {
        set regressors {}
        set targets {}
        foreach row $rows {
            dict with row {}
            set linear [expr {$gain * $input - ($decision > 0 ? $dac_pos : 0.0) + ($decision < 0 ? $dac_neg : 0.0)}]
            lappend regressors [list $input [expr {$decision > 0 ? -1.0 : 0.0}] [expr {$decision < 0 ? 1.0 : 0.0}] \
                [expr {$linear * $linear * $linear}] $previous 1.0]
            lappend targets $residue
        }
        lassign [fit::solve $regressors $targets] gain dac_pos dac_neg compression memory offset
    }
    set sum 0.0
    foreach row $regressors target $targets {
        set model 0.0
        foreach value $row coefficient [list $gain $dac_pos $dac_neg $compression $memory $offset] {
            set model [expr {$model + $value * $coefficient}]
        }
        set sum [expr {$sum + pow($target - $model, 2)}]
    }
    return [dict create gain $gain dac_pos $dac_pos dac_neg $dac_neg compression $compression \
        memory $memory offset $offset residual [expr {sqrt($sum / [llength $targets])}]]
}
