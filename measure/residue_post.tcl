# -----------------------------------------------------------------------------
# residue_post.tcl : residue figures from the residue run
# -----------------------------------------------------------------------------

source [file join [file dirname [info script]] residue.tcl]

set table [wave::read [file join $env(SIGNOFF_DIR) residue.txt]]
set vdd $env(SIGNOFF_VDD)

# The bench starts with three warm-up conversions at zero input.
dict for {name value} [residue::measure $table $vdd $env(SIGNOFF_VGND1) 3] {
    puts [format "%s = %.6g" $name $value]
}

# Delayed phases after their advanced phases, past the first clock cycle
set samples [wave::crossings [wave::column $table time] [wave::column $table s3] [expr {$vdd / 2.0}] fall]
set begin [lindex $samples 0]
puts [format "delay_a_ns = %.4g" [expr {1e9 * [residue::phase_delay $table $vdd aa a $begin]}]]
puts [format "delay_b_ns = %.4g" [expr {1e9 * [residue::phase_delay $table $vdd ba b $begin]}]]

# Comparator network release ahead of trk, past the warm-up
puts [format "reset_margin_ns = %.4g" [expr {1e9 * [residue::reset_margin $table $vdd [lindex $samples 3]]}]]
