# -----------------------------------------------------------------------------
# threshold_post.tcl : threshold errors from the threshold run
# -----------------------------------------------------------------------------

source [file join [file dirname [info script]] threshold.tcl]

set table [wave::read [file join $env(SIGNOFF_DIR) threshold.txt]]
dict for {name value} [threshold::measure $table $env(SIGNOFF_VDD)] {
    puts [format "%s = %.3f" $name $value]
}
