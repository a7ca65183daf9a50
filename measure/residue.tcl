# -----------------------------------------------------------------------------
# residue.tcl : stage-one residue error and its operating checks
# -----------------------------------------------------------------------------

source [file join [file dirname [info script]] wave.tcl]

namespace eval residue {}

proc residue::after {times begin} {
    set kept {}
    foreach time $times { if {$time > $begin} { lappend kept $time } }
    return $kept
}

proc residue::extreme {values kind} {
    set result [lindex $values 0]
    foreach value $values {
        if {($kind eq "max" && $value > $result) || ($kind eq "min" && $value < $result)} {
            set result $value
        }
    }
    return $result
}

# Columns: time s3 s5 s3next vinp vinn topp topn sump sumn o1p o1n cmc t1 t0.
# s3 is stage one's S3 gate, s5 its S5 gate, s3next stage two's S3 gate.
# Each conversion is classed by the input held on Cs, as a fraction of
# VDD/2: zero (below 5 %), three quarters (60 % to 82.5 %), nine tenths
# (82.5 % to 95 %) or full scale (above 95 %).  The first warmup
# conversions, and every edge before their end, are left out.
proc residue::measure {table vdd vgnd1 {warmup 2}} {
    set times [wave::column $table time]
    set half [expr {$vdd / 2.0}]
    set instants [wave::crossings $times [wave::column $table s3] $half fall]
    set ends [wave::crossings $times [wave::column $table s3next] $half fall]
    set starts [wave::crossings $times [wave::column $table s3next] $half rise]
    set resets [wave::crossings $times [wave::column $table s5] $half fall]
    if {[llength $instants] < 2 || [llength $ends] < 2} {
        error "residue: fewer than two conversions"
    }
    set period [expr {([lindex $instants end] - [lindex $instants 0]) / ([llength $instants] - 1)}]
    if {[llength $instants] <= $warmup + 2} {
        error "residue: fewer than two conversions after the warm-up"
    }
    set begin [lindex $instants $warmup]
    set instants [lrange $instants $warmup end]
    set ends [residue::after $ends $begin]
    set starts [residue::after $starts $begin]
    set resets [residue::after $resets $begin]

    # Input held on Cs as S3 opens
    set held [wave::held $table $instants]

    # Residue at the end of amplification, when stage two samples
    set conversions {}
    foreach instant $instants input $held {
        set end [lsearch -inline -real -bisect $ends [expr {$instant + $period}]]
        if {$end eq {} || $end <= $instant} continue
        lassign [wave::sample $times [wave::column $table o1p] [list $end]] outp
        lassign [wave::sample $times [wave::column $table o1n] [list $end]] outn
        lassign [wave::sample $times [wave::column $table t1] [list $end]] upper
        lassign [wave::sample $times [wave::column $table t0] [list $end]] lower
        set decision [expr {($upper > $half) + ($lower > $half) - 1}]
        set ideal [expr {-(2.0 * $input - $decision * $half)}]
        set ratio [expr {abs($input) / $half}]
        set class [expr {$ratio < 0.05 ? "zero" : ($ratio < 0.6 ? "other" : ($ratio < 0.825 ? "quarter"
            : ($ratio < 0.95 ? "ninety" : "full")))}]
        lappend conversions [dict create input $input error [expr {$outp - $outn - $ideal}] \
            class $class sign [expr {$input > 0 ? "plus" : "minus"}]]
    }

    # Offset from the zero-input conversions
    set offsets {}
    foreach conversion $conversions {
        if {[dict get $conversion class] eq "zero"} { lappend offsets [dict get $conversion error] }
    }
    if {[llength $offsets] == 0} {
        error "residue: no zero-input conversion"
    }
    set offset [expr {[tcl::mathop::+ {*}$offsets] / double([llength $offsets])}]

    # Errors at three quarters and at nine tenths of full scale
    set figures [dict create offset_mv [expr {1e3 * $offset}]]
    foreach {class level prefix label} {quarter 0.75 error three-quarter ninety 0.9 error_ninety nine-tenths} {
        set worst 0.0
        set peak 0.0
        foreach sign {plus minus} {
            set found 0
            foreach conversion $conversions {
                if {[dict get $conversion class] ne $class || [dict get $conversion sign] ne $sign} continue
                set found 1
                set error [expr {[dict get $conversion error] - $offset}]
                dict set figures ${prefix}_${sign}_mv [expr {1e3 * $error}]
                set worst [expr {max($worst, abs($error))}]
                set input [expr {abs([dict get $conversion input])}]
                if {abs($input / ($level * $half) - 1.0) > 0.01} {
                    error [format "residue: input %.4f V is not within 1 %% of %g full scale %.4f V" \
                        $input $level [expr {$level * $half}]]
                }
                set peak [expr {max($peak, $input)}]
            }
            if {!$found} {
                error "residue: no $sign $label conversion"
            }
        }
        dict set figures ${prefix}_mv [expr {1e3 * $worst}]
        if {$class eq "quarter"} {
            dict set figures peak_input_v $peak
        }
    }

    # Output CM at the end of reset and a quarter into amplification
    set modes {}
    foreach p [wave::sample $times [wave::column $table o1p] $resets] \
            n [wave::sample $times [wave::column $table o1n] $resets] {
        lappend modes [expr {abs(($p + $n) / 2.0 - $vgnd1)}]
    }
    dict set figures reset_cm_error_mv [expr {1e3 * [residue::extreme $modes max]}]
    set quarter {}
    foreach start $starts { lappend quarter [expr {$start + $period / 8.0}] }
    set modes {}
    set usable {}
    foreach point $quarter { if {$point <= [lindex $times end]} { lappend usable $point } }
    foreach p [wave::sample $times [wave::column $table o1p] $usable] \
            n [wave::sample $times [wave::column $table o1n] $usable] {
        lappend modes [expr {abs(($p + $n) / 2.0 - $half)}]
    }
    dict set figures amplify_cm_error_mv [expr {1e3 * [residue::extreme $modes max]}]

    # cmamp output distance from either rail
    set cmc [wave::column $table cmc]
    dict set figures cmc_rail_margin_v [expr {min([residue::extreme $cmc min], $vdd - [residue::extreme $cmc max])}]

    # Stage one's reset error when stage two stops amplifying
    set errors {}
    foreach p [wave::sample $times [wave::column $table o1p] $instants] \
            n [wave::sample $times [wave::column $table o1n] $instants] {
        lappend errors [expr {abs($p - $n)}]
    }
    dict set figures reset_error_mv [expr {1e3 * [residue::extreme $errors max]}]

    # Lowest summing-node voltage after the warm-up
    set first [lsearch -real -bisect $times $begin]
    set lowest {}
    foreach name {topp topn sump sumn} {
        lappend lowest [residue::extreme [lrange [wave::column $table $name] [expr {$first + 1}] end] min]
    }
    dict set figures lowest_sum_v [residue::extreme $lowest min]
    return $figures
}

# Delay from each rise of an advanced phase to the rise of its delayed phase,
# both through VDD/2, after begin.  The delayed phase must rise while the
# advanced one is still high; the largest delay is returned, in seconds.
proc residue::phase_delay {table vdd advanced delayed {begin 0.0}} {
    set times [wave::column $table time]
    set half [expr {$vdd / 2.0}]
    set early [residue::after [wave::crossings $times [wave::column $table $advanced] $half rise] $begin]
    set falls [wave::crossings $times [wave::column $table $advanced] $half fall]
    set late [wave::crossings $times [wave::column $table $delayed] $half rise]
    set worst {}
    foreach edge $early {
        set end [lindex [residue::after $falls $edge] 0]
        if {$end eq {}} break
        set rise [lindex [residue::after $late $edge] 0]
        if {$rise eq {} || $rise >= $end} {
            error [format "residue: phase %s does not rise while %s is high at %.4g s" $delayed $advanced $edge]
        }
        set delay [expr {$rise - $edge}]
        if {$worst eq {} || $delay > $worst} { set worst $delay }
    }
    if {$worst eq {}} {
        error "residue: no full high phase of $advanced after $begin s"
    }
    return $worst
}

# Time from stage one's comparator networks leaving reset (cmp_reset falling
# through VDD/2) to the driver starting to track (trk rising through VDD/2),
# for every trk rise after begin.  Each rise is paired with the nearest
# release, so a release after the rise reads negative.  The smallest margin
# is returned, in seconds.
proc residue::reset_margin {table vdd {begin 0.0}} {
    set times [wave::column $table time]
    set half [expr {$vdd / 2.0}]
    set rises [residue::after [wave::crossings $times [wave::column $table trk] $half rise] $begin]
    set releases [wave::crossings $times [wave::column $table cmp_reset] $half fall]
    if {[llength $rises] == 0} {
        error "residue: no rise of trk after $begin s"
    }
    set period [expr {[llength $rises] > 1
        ? ([lindex $rises end] - [lindex $rises 0]) / ([llength $rises] - 1) : [lindex $times end]}]
    set worst {}
    foreach rise $rises {
        set nearest {}
        foreach release $releases {
            if {$nearest eq {} || abs($rise - $release) < abs($rise - $nearest)} {
                set nearest $release
            }
        }
        if {$nearest eq {} || abs($rise - $nearest) > $period / 2.0} {
            error [format "residue: no release of cmp_reset near the trk rise at %.4g s" $rise]
        }
        set margin [expr {$rise - $nearest}]
        if {$worst eq {} || $margin < $worst} { set worst $margin }
    }
    return $worst
}
