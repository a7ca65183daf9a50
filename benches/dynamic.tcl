# -----------------------------------------------------------------------------
# dynamic.tcl : stage-one and stage-two residue fits at one clock
# -----------------------------------------------------------------------------

set root [pwd]
source [file join $root model characterise.tcl]

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_VGND1} {
    if {![info exists env($name)] || $env($name) eq ""} {
        puts stderr "dynamic: $name is not set"
        exit 2
    }
}
set dir $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
set vgnd1 $env(SIGNOFF_VGND1)

# Mode and clock: fast mode at its own clock unless the run sets them
proc parameter {name default} {
    global env
    set key SIGNOFF_[string toupper $name]
    if {![info exists env($key)] || $env($key) eq ""} {
        return $default
    }
    return [ratio::number $env($key)]
}
set narrow [expr {[parameter narrow 0] > 0.5 ? 1 : 0}]
set period [parameter clock_period 0]
if {$period <= 0.0} {
    set period [expr {$narrow ? 500e-9 : 125e-9}]
}

# ------------------------------------------------------------------- run ---

if {[catch {
    lassign [model::stage_residues [file join $dir transient] $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) \
        $vdd $vgnd1 $narrow $period] first second
    set path [dynamic::save [file join $dir conversions.txt] $vdd $period [dict create 1 $first 2 $second]]
    set figures [dynamic::stage_figures [dynamic::load $path]]
} message]} {
    puts stderr "dynamic: $message"
    exit 1
}

puts [format "period_ns = %.3f" [expr {1e9 * $period}]]
puts "narrow = $narrow"
dict for {stage values} $figures {
    dict for {name value} $values {
        puts [format "stage%d_%s = %.4f" $stage $name $value]
    }
}
