# -----------------------------------------------------------------------------
# dynamic.tcl : memory and compression of stages one and two by clock
# -----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] .. model fit.tcl]

namespace eval dynamic {
    variable stages  {1 2}
    variable names   {memory_lsb compression_lsb fit_residual_lsb gain_error_pct}
}

# ---------------------------------------------------------------- figures ---

# Residue fit in LSB at the stage's own input: memory per full scale of the
# previous input, compression at full scale, rms left by the fit, and the
# gain error against 2
proc dynamic::figures {fit vdd} {
    set lsb  [expr {$vdd / 1024.0}]
    set full [expr {$vdd / 2.0}]
    set gain [dict get $fit gain]
    return [dict create \
        memory_lsb       [expr {[dict get $fit memory] * $full / $gain / $lsb}] \
        compression_lsb  [expr {[dict get $fit compression] * pow($full, 3) / $gain / $lsb}] \
        fit_residual_lsb [expr {[dict get $fit residual] / $gain / $lsb}] \
        gain_error_pct   [expr {100.0 * ($gain / 2.0 - 1.0)}]]
}

# Figures of every stage of a read conversion file, as stage -> figures
proc dynamic::stage_figures {conversions} {
    variable stages
    set vdd [dict get $conversions vdd]
    set result {}
    foreach stage $stages {
        dict set result $stage [dynamic::figures [fit::residue [dict get $conversions rows $stage] $vdd] $vdd]
    }
    return $result
}

# ------------------------------------------------------------ conversions ---

# One line per conversion and stage: input, previous input and residue in
# volts, differential, and the stage's decision
proc dynamic::save {path vdd period rows} {
    set channel [open $path w]
    puts $channel [format "vdd    = %.6g" $vdd]
    puts $channel [format "period = %.6g" $period]
    puts $channel [format "%-5s %14s %14s %14s %8s" stage input previous residue decision]
    dict for {stage list} $rows {
        foreach row $list {
            dict with row {}
            puts $channel [format "%-5d %14.9g %14.9g %14.9g %8d" $stage $input $previous $residue $decision]
        }
    }
    close $channel
    return $path
}

proc dynamic::load {path} {
    variable stages
    if {![file readable $path]} {
        error "dynamic: cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    set result {}
    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0 || [lindex $words 0] eq "stage"} continue
        if {[llength $words] == 3 && [lindex $words 1] eq "="} {
            lassign $words name - value
            if {$name ni {vdd period} || ![string is double -strict $value] || $value <= 0.0} {
                error "dynamic: $path line $number is garbled: $line"
            }
            dict set result $name $value
            continue
        }
        if {[llength $words] != 5} {
            error "dynamic: $path line $number is garbled: $line"
        }
        lassign $words stage input previous residue decision
        foreach value [list $input $previous $residue] {
            if {![string is double -strict $value]} {
                error "dynamic: $path line $number holds a non-number '$value'"
            }
        }
        if {$stage ni $stages || $decision ni {-1 0 1}} {
            error "dynamic: $path line $number has stage '$stage' and decision '$decision'"
        }
        dict lappend rows $stage [dict create input $input previous $previous residue $residue decision $decision]
    }
    foreach name {vdd period} {
        if {![dict exists $result $name]} {
            error "dynamic: $path has no $name"
        }
    }
    foreach stage $stages {
        if {![dict exists $rows $stage]} {
            error "dynamic: $path has no conversion of stage $stage"
        }
    }
    dict set result rows $rows
    return $result
}

# ------------------------------------------------------------------ table ---

# Figures at the mode's clock and with the slow clock, and their change,
# which is the dynamic part of each figure.  The slow-clock figure is the
# static part.
proc dynamic::table {fast slow} {
    variable stages
    variable names
    set fast_read [dynamic::load $fast]
    set slow_read [dynamic::load $slow]
    if {[dict get $fast_read vdd] != [dict get $slow_read vdd]} {
        error "dynamic: $fast and $slow ran at different supplies"
    }
    set fast_figures [dynamic::stage_figures $fast_read]
    set slow_figures [dynamic::stage_figures $slow_read]
    set fast_label [format "%.0f_ns" [expr {1e9 * [dict get $fast_read period]}]]
    set slow_label [format "%.0f_ns" [expr {1e9 * [dict get $slow_read period]}]]

    set rows {}
    foreach stage $stages {
        foreach name $names {
            set at_fast [dict get $fast_figures $stage $name]
            set at_slow [dict get $slow_figures $stage $name]
            lappend rows [list $stage $name $at_fast $at_slow [expr {$at_fast - $at_slow}]]
        }
    }
    return [list $fast_label $slow_label $rows]
}

proc dynamic::print {fast slow} {
    lassign [dynamic::table $fast $slow] fast_label slow_label rows
    puts [format "%-5s %-18s %10s %10s %10s" stage figure $fast_label $slow_label dynamic]
    foreach row $rows {
        set stage [lindex $row 0]
        set name [lindex $row 1]

        # Zero below the last printed digit, to avoid a printed -0.000
        set values [lmap value [lrange $row 2 end] {expr {abs($value) < 5e-4 ? 0.0 : $value}}]
        puts [format "%-5d %-18s %10.3f %10.3f %10.3f" $stage $name {*}$values]
    }
}

# The one conversion file below a run folder
proc dynamic::conversion_file {folder} {
    set files [glob -nocomplain -directory $folder -- spec/dynamic/*/conversions.txt]
    if {[llength $files] != 1} {
        error "dynamic: expected one conversion file under $folder, found [llength $files]"
    }
    return [lindex $files 0]
}

# Table from FOLDER/fast and FOLDER/slow
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh dynamic.tcl FOLDER"
        exit 2
    }
    set folder [lindex $argv 0]
    if {[catch {
        dynamic::print [dynamic::conversion_file [file join $folder fast]] \
            [dynamic::conversion_file [file join $folder slow]]
    } message]} {
        puts stderr $message
        exit 1
    }
}
