# -----------------------------------------------------------------------------
# noise_post.tcl : stage-one input-referred noise from the noise run
# -----------------------------------------------------------------------------

source [file join [file dirname [info script]] noise.tcl]

# Capacitor units of stage one: Cs 8, Cf 4, C 4, 3/4 C 3.  The 0.25 pF of
# top-plate and opamp-input parasitics is an estimate, scaled with the unit.
set values [noise::values [file join $env(SIGNOFF_DIR) noise_values.txt] {kelvin unit_cap output_rms}]
dict with values {}
set scale [expr {$unit_cap / 0.151e-12}]
set figures [noise::figures $kelvin $output_rms [expr {8.0 / 4.0}] \
    [expr {8 * $unit_cap}] [expr {4 * $unit_cap}] [expr {4 * $unit_cap}] [expr {3 * $unit_cap}] \
    [expr {0.25e-12 * $scale}]]
puts [format "unit_cap_ff = %.3f" [expr {$unit_cap * 1e15}]]
dict for {name value} $figures {
    puts [format "%s = %.3f" $name $value]
}

# Largest contributors, referred to the input like the opamp term, as plain
# lines; the full ranking goes to noise_ranking.txt
set ranking [noise::contributors [file join $env(SIGNOFF_DIR) noise_devices.txt]]
set channel [open [file join $env(SIGNOFF_DIR) noise_ranking.txt] w]
set rank 0
foreach {device rms} $ranking {
    incr rank
    set line [format "noise contributor %2d  %-28s %7.2f uV at the input, %5.1f %% of the opamp term" \
        $rank $device [expr {1e6 * $rms / 2.0}] [expr {100.0 * pow($rms / $output_rms, 2)}]]
    puts $channel $line
    if {$rank <= 8} {
        puts $line
    }
}
close $channel
