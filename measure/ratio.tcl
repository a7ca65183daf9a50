# -----------------------------------------------------------------------------
# ratio.tcl : stage capacitor ratios from an extracted netlist
# -----------------------------------------------------------------------------

namespace eval ratio {
    # Typical cap_mim_m3_1 density (F/um2), fringe (F/um) and edge bias (um)
    variable area   2.00e-15
    variable fringe 0.19e-15
    variable bias   -0.025
}

proc ratio::number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {![regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?} $text -> value suffix]} {
        error "ratio: '$text' is not a number"
    }
    if {$suffix ne {}} { set value [expr {$value * [dict get $scales [string tolower $suffix]]}] }
    return [expr {double($value)}]
}

# Capacitors of one subcircuit as {net net farads}: MIM devices from their
# drawn size and plain capacitors from their value.
proc ratio::capacitors {path {cell stage_core}} {
    variable area
    variable fringe
    variable bias
    set channel [open $path]
    set text [read $channel]
    close $channel
    regsub -all {\n\+} $text { } text

    set found {}
    set inside 0
    set seen 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[lindex $words 0] eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq $cell}]
            if {$inside} { incr seen }
            continue
        }
        if {[lindex $words 0] eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside} { continue }
        if {[llength $words] < 4} { continue }
        set name [lindex $words 0]
        if {[string match x* $name] && [lsearch -glob $words *cap_mim_m3_1] == 3} {
            set size {}
            foreach word [lrange $words 4 end] {
                if {[regexp {^(w|l)=(.+)$} $word -> key value]} {
                    set value [ratio::number $value]
                    # metres from a netlist written without scale
                    if {$value < 1e-3} { set value [expr {$value * 1e6}] }
                    dict set size $key $value
                }
            }
            if {![dict exists $size w] || ![dict exists $size l]} {
                error "ratio: MIM device without w and l: $line"
            }
            set width [expr {[dict get $size w] + $bias}]
            set length [expr {[dict get $size l] + $bias}]
            lappend found [list [lindex $words 1] [lindex $words 2] \
                [expr {$area * $width * $length + 2.0 * $fringe * ($width + $length)}]]
        } elseif {[string match c* $name]} {
            lappend found [list [lindex $words 1] [lindex $words 2] [ratio::number [lindex $words 3]]]
        }
    }
    if {$seen != 1} {
        error "ratio: $path holds $seen subcircuits named $cell"
    }
    return $found
}

# Total capacitance between two nets
proc ratio::between {capacitors first second} {
    set total 0.0
    foreach capacitor $capacitors {
        lassign $capacitor one two value
        if {($one eq $first && $two eq $second) || ($one eq $second && $two eq $first)} {
            set total [expr {$total + $value}]
        }
    }
    return $total
}

# The one net that MIM plates on a net face, other than the net itself
proc ratio::facing {capacitors net} {
    set others {}
    foreach capacitor $capacitors {
        lassign $capacitor one two value
        if {$value < 50e-15} { continue }
        if {$one eq $net && $two ni $others} { lappend others $two }
        if {$two eq $net && $one ni $others} { lappend others $one }
    }
    if {[llength $others] != 1} {
        error "ratio: $net faces [llength $others] plate nets ($others)"
    }
    return [lindex $others 0]
}

# Cs, Cf, C and 3/4 C of one side (p or n)
proc ratio::side {capacitors side} {
    set input  [dict get {p vinp n vinn} $side]
    set output [dict get {p outn n outp} $side]
    set sampling [ratio::between $capacitors top_$side $input]
    set feedback [ratio::between $capacitors sum_$side $output]
    set plate [ratio::facing $capacitors refc_$side]
    set whole [ratio::between $capacitors refc_$side $plate]
    set part [ratio::between $capacitors ref34_$side $plate]
    foreach value [list $sampling $feedback $whole $part] label {Cs Cf C {3/4 C}} {
        if {$value <= 0.0} { error "ratio: no $label on side $side" }
    }
    return [list $sampling $feedback $whole $part]
}

# Comparator input networks: node, its input, its partner, and +1 where
# the node holds C2 on the threshold line or -1 where the partner does
proc ratio::networks {} {
    return {
        hi_p vinp hi_n  1
        hi_n vinn hi_p -1
        lo_p vinp lo_n -1
        lo_n vinn lo_p  1
    }
}

# Effective C2/C1 of one network.  Both nodes of a comparator carry the CM
# units and their share of wiring to the threshold line, so C2 is the
# node's threshold capacitance beyond its partner's.  C1 is everything from
# the node to its input, wiring included.
proc ratio::network {capacitors node input partner sign} {
    set first [ratio::between $capacitors $node $input]
    set own [ratio::between $capacitors $node threshold]
    set other [ratio::between $capacitors $partner threshold]
    if {$first <= 0.0} { error "ratio: no C1 on $node" }
    if {$own <= 0.0} { error "ratio: no threshold capacitance on $node" }
    if {$other <= 0.0} { error "ratio: no threshold capacitance on $partner" }
    return [expr {$sign * ($own - $other) / $first}]
}

# Cs/Cf and (C - 3/4 C)/Cs per side with the worst error in percent against
# 2 and 1/8, and each comparator network's C2/C1 with the worst error in
# percent against 1/8
proc ratio::measure {path} {
    set capacitors [ratio::capacitors $path]
    set figures {}
    set worst 0.0
    foreach side {p n} {
        lassign [ratio::side $capacitors $side] sampling feedback whole part
        set gain [expr {$sampling / $feedback}]
        set packet [expr {($whole - $part) / $sampling}]
        dict set figures cs_cf_$side $gain
        dict set figures packet_$side $packet
        foreach error [list [expr {100.0 * abs($gain / 2.0 - 1.0)}] [expr {100.0 * abs($packet * 8.0 - 1.0)}]] {
            if {$error > $worst} { set worst $error }
        }
    }
    dict set figures ratio_error_pct $worst

    set worst 0.0
    foreach {node input partner sign} [ratio::networks] {
        set value [ratio::network $capacitors $node $input $partner $sign]
        dict set figures network_$node $value
        set error [expr {100.0 * abs($value * 8.0 - 1.0)}]
        if {$error > $worst} { set worst $error }
    }
    dict set figures network_error_pct $worst
    return $figures
}
