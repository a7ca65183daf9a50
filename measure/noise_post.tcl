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
