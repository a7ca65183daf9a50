# -----------------------------------------------------------------------------
# ratio_post.tcl : stage capacitor ratios of the extracted core
# -----------------------------------------------------------------------------

source [file join [file dirname [info script]] ratio.tcl]

set path [expr {$argc > 0 ? [lindex $argv 0] : $env(SIGNOFF_NETLIST)}]
dict for {name value} [ratio::measure $path] {
    puts [format "%s = %.6f" $name $value]
}
