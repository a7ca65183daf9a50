# -----------------------------------------------------------------------------
# startup_post.tcl : start-up figures from the two start-up runs
# -----------------------------------------------------------------------------

source [file join [file dirname [info script]] startup.tcl]

set dir $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
set vgnd1 $env(SIGNOFF_VGND1)

proc renamed {path} {
    set table [wave::read $path]
    set result [dict create time [dict get $table time]]
    dict for {name values} $table {
        if {[regexp {^v\((?:xadc\.)?([^)]+)\)$} $name -> short]} {
            dict set result $short $values
        }
    }
    return $result
}

set worst 0
foreach run {ramp held} {
    set cycles [startup::cycles [renamed [file join $dir startup_$run.txt]] $vdd $vgnd1 0.1]
    puts "cycles_$run = $cycles"
    set worst [expr {max($worst, $cycles)}]
}
puts "cycles = $worst"
