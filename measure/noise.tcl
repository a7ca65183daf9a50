# -----------------------------------------------------------------------------
# noise.tcl : stage-one input-referred noise from .noise and kT/C
# -----------------------------------------------------------------------------

namespace eval noise {
    variable boltzmann 1.380649e-23
}

# Differential S3 sampling noise, V^2: 2 kT (Cs + C + 3/4 C + Cp) / Cs^2
proc noise::sampling {kelvin cs c cq cp} {
    variable boltzmann
    return [expr {2.0 * $boltzmann * $kelvin * ($cs + $c + $cq + $cp) / ($cs * $cs)}]
}

# Differential S5 reset of Cf, referred to the input, V^2: 2 kT Cf / Cs^2
proc noise::reset {kelvin cs cf} {
    variable boltzmann
    return [expr {2.0 * $boltzmann * $kelvin * $cf / ($cs * $cs)}]
}

# Read 'name value' lines into a dict; every name in needed must be there.
proc noise::values {path needed} {
    if {![file readable $path]} {
        error "noise: cannot read $path"
    }
    set channel [open $path r]
    set values {}
    while {[gets $channel line] >= 0} {
        if {[regexp {^\s*(\w+)\s+(\S+)\s*$} $line -> name value]} {
            if {![string is double -strict $value] || [string match -nocase *nan* $value]} {
                close $channel
                error "noise: $name has a non-number '$value'"
            }
            dict set values $name $value
        }
    }
    close $channel
    foreach name $needed {
        if {![dict exists $values $name]} {
            error "noise: $path has no $name"
        }
    }
    return $values
}

# Figures in uV rms.  output_rms is the integrated differential output noise
# of the amplify network and gain its closed-loop gain Cs/Cf.
proc noise::figures {kelvin output_rms gain cs cf c cq cp} {
    set opamp [expr {pow($output_rms / $gain, 2)}]
    set sampling [noise::sampling $kelvin $cs $c $cq $cp]
    set reset [noise::reset $kelvin $cs $cf]
    return [dict create \
        opamp_noise_uv [expr {1e6 * sqrt($opamp)}] \
        sampling_noise_uv [expr {1e6 * sqrt($sampling)}] \
        reset_noise_uv [expr {1e6 * sqrt($reset)}] \
        input_noise_uv [expr {1e6 * sqrt($opamp + $sampling + $reset)}]]
}
