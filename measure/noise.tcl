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

# Integrated output noise by device, from ngspice's 'print all' of the noise2
# plot.  Returns {device rms ...} with the largest first and checks that the
# devices add up, in squares, to onoise_total.
proc noise::contributors {path} {
    if {![file readable $path]} {
        error "noise: cannot read $path"
    }
    set channel [open $path r]
    set generators {}
    while {[gets $channel line] >= 0} {
        if {![regexp {^\s*onoise_total(\S*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            continue
        }
        if {![string is double -strict $value] || [string match -nocase *nan* $value] || $value < 0} {
            close $channel
            error "noise: onoise_total$name has a non-number '$value'"
        }
        dict set generators $name $value
    }
    close $channel
    if {![dict exists $generators ""]} {
        error "noise: $path has no onoise_total"
    }
    set total [dict get $generators ""]
    dict unset generators ""

    # A device's own line is the shortest name.  Its noise sources carry a
    # '.id', '.1overf' or '_thermal' suffix and are skipped.
    set names [lsort [dict keys $generators]]
    set devices {}
    foreach name $names {
        set parent $name
        set own 1
        while {[regexp {^(.*)[._][^._]*$} $parent -> parent]} {
            if {[dict exists $generators $parent]} {
                set own 0
                break
            }
        }
        if {!$own} {
            continue
        }

        # m.xs1.xcore.xopamp.xm7.msky130_fd_pr__nfet_01v8 and the rbody and
        # rhead of r.xs1.xcore.xopamp.xr2 belong to the kit cell instance, the
        # last component that starts with x.
        set path [split [regsub {^[._]?[a-z]\.} $name ""] .]
        set last [lsearch -all -regexp $path {^x}]
        if {[llength $last]} {
            set path [lrange $path 0 [lindex $last end]]
        }
        set device [join $path .]
        set square [expr {pow([dict get $generators $name], 2)}]
        if {[dict exists $devices $device]} {
            set square [expr {$square + [dict get $devices $device]}]
        }
        dict set devices $device $square
    }
    if {![dict size $devices]} {
        error "noise: $path has no device contributions"
    }

    set sum 0.0
    set ranking {}
    dict for {device square} $devices {
        set sum [expr {$sum + $square}]
        lappend ranking [list $device [expr {sqrt($square)}]]
    }
    if {abs(sqrt($sum) - $total) > 0.02 * $total} {
        error [format "noise: devices add up to %.4g V, onoise_total is %.4g V" [expr {sqrt($sum)}] $total]
    }
    return [concat {*}[lsort -real -decreasing -index 1 $ranking]]
}
