# -----------------------------------------------------------------------------
# merge.tcl : parallel MOS fingers of an extraction as one device
# -----------------------------------------------------------------------------

# Fingers that share every terminal (drain and source either way round),
# model, w, l and every other size become one instance with mult = m = N.
# mult keeps the kit's mismatch sigma at that of the whole array and m
# multiplies the currents.  Drain and source areas and perimeters are the
# fingers' sums over N, taken per end net, with the drain on the first end
# net in sort order, so the junctions total exactly what was drawn.
# Capacitors, resistors and comments pass through unchanged in value.
#
# Magic writes the same elements in a different order on every run, and the
# order reaches the last digits of a converter transient.  The element lines
# are therefore put in the order of their text after the name (a
# capacitor's two nets sorted) and renamed in that order (X0, X1, ... and
# C0, C1, ...), so that one layout always gives one netlist.

namespace eval merge {
    variable sizes {ad as pd ps}
}

proc merge::words {line} {
    return [regexp -all -inline {\S+} $line]
}

# Device line as a dict, or {} when it is no MOS instance
proc merge::device {line} {
    set words [words $line]
    if {[llength $words] < 6 || ![string match -nocase x* [lindex $words 0]]} { return {} }
    set model [lindex $words 5]
    if {![regexp -nocase {^sky130_fd_pr__[np]fet_} $model]} { return {} }

    set params {}
    foreach word [lrange $words 6 end] {
        if {![regexp {^([A-Za-z_]+)=(\S+)$} $word -> key value]} {
            error "merge: '$word' is no parameter in: $line"
        }
        set key [string tolower $key]
        if {$key in {m mult}} { error "merge: already multiplied: $line" }
        dict set params $key $value
    }
    foreach key {w l} {
        if {![dict exists $params $key]} { error "merge: no $key in: $line" }
    }
    lassign [lrange $words 0 4] name drain gate source body
    return [dict create name $name drain $drain gate $gate source $source body $body \
        model $model params $params]
}

# Key of a device: what must agree for two fingers to be one device
proc merge::key {device} {
    variable sizes
    set params [dict get $device params]
    foreach size $sizes { dict unset params $size }
    set ends [lsort [list [dict get $device drain] [dict get $device source]]]
    return [list [dict get $device model] [dict get $device gate] [dict get $device body] \
        $ends [lsort -stride 2 $params]]
}

proc merge::size {device name} {
    set params [dict get $device params]
    if {![dict exists $params $name]} { return 0.0 }
    set value [dict get $params $name]
    if {![string is double -strict $value]} { error "merge: $name=$value is no number" }
    return [expr {double($value)}]
}

# Fingers in a fixed order, whatever order Magic wrote them in
proc merge::finger_order {a b} {
    set texts {}
    foreach finger [list $a $b] {
        dict unset finger name
        lappend texts $finger
    }
    return [string compare {*}$texts]
}

# One line for fingers that share a key, its drain on the first of the two
# end nets in sort order
proc merge::line {fingers} {
    variable sizes
    set fingers [lsort -command merge::finger_order $fingers]
    set first [lindex $fingers 0]
    set count [llength $fingers]
    lassign [lsort [list [dict get $first drain] [dict get $first source]]] drain source

    # drain-side and source-side totals, each finger turned to the first one
    foreach name $sizes { set total($name) 0.0 }
    foreach finger $fingers {
        set turned [expr {[dict get $finger drain] ne $drain}]
        foreach {near far} {ad as pd ps} {
            set here [expr {$turned ? $far : $near}]
            set there [expr {$turned ? $near : $far}]
            set total($near) [expr {$total($near) + [size $finger $here]}]
            set total($far) [expr {$total($far) + [size $finger $there]}]
        }
    }

    set params [dict get $first params]
    foreach name $sizes {
        if {[dict exists $params $name]} {
            dict set params $name [format %.6g [expr {$total($name) / $count}]]
        }
    }
    set words [list [dict get $first name] $drain [dict get $first gate] \
        $source [dict get $first body] [dict get $first model]]
    dict for {key value} $params { lappend words "$key=$value" }
    if {$count > 1} { lappend words "mult=$count" "m=$count" }
    return [join $words]
}

# Netlist text in, netlist text out; the merged device takes the place of
# its first finger before the elements are put in order
proc merge::text {text} {
    regsub -all {\n\+} $text { } text
    set lines [split $text \n]
    set kept {}
    foreach line $lines {
        set device [device $line]
        if {$device eq {}} {
            lappend kept [list line $line]
            continue
        }
        set key [key $device]
        if {![info exists fingers($key)]} {
            lappend kept [list device $key]
        }
        lappend fingers($key) $device
    }

    set out {}
    set devices 0
    set merged 0
    foreach item $kept {
        lassign $item kind value
        if {$kind eq "line"} {
            lappend out $value
        } else {
            lappend out [line $fingers($value)]
            incr devices
            incr merged [llength $fingers($value)]
        }
    }
    if {$devices == 0} { error "merge: no MOS device found" }
    return [list [join [canonical $out] \n] $merged $devices]
}

# Element lines sorted by their leading letter, then by their text after
# the name, and renamed in that order with one count per letter; every
# other line keeps its place, and the elements fill the element places
proc merge::canonical {lines} {
    set elements {}
    set places {}
    foreach line $lines {
        set element [regexp {^([XxCcRr])\S*\s+(.*)$} $line -> letter rest]
        lappend places $element
        if {$element} {
            set letter [string toupper $letter]
            set words [words $rest]
            if {$letter eq "C" && [llength $words] == 3} {
                # a capacitor is the same either way round
                set rest [join [concat [lsort [lrange $words 0 1]] [lindex $words 2]]]
            }
            lappend elements [list $letter $rest]
        }
    }
    set renamed {}
    foreach element [lsort -index 0 [lsort -index 1 $elements]] {
        lassign $element letter rest
        if {![info exists count($letter)]} { set count($letter) 0 }
        lappend renamed "$letter$count($letter) $rest"
        incr count($letter)
    }
    set out {}
    set next 0
    foreach line $lines element $places {
        if {$element} {
            lappend out [lindex $renamed $next]
            incr next
        } else {
            lappend out $line
        }
    }
    return $out
}

proc merge::rewrite {source target} {
    set channel [open $source]
    set text [read $channel]
    close $channel
    lassign [text $text] result fingers devices
    set channel [open $target w]
    puts -nonewline $channel $result
    close $channel
    return [list $fingers $devices]
}

if {[info exists argv0] && [file tail $argv0] eq "merge.tcl"} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh merge.tcl EXTRACTED.spice MERGED.spice"
        exit 2
    }
    if {[catch {merge::rewrite {*}$argv} counts]} {
        puts stderr $counts
        exit 1
    }
    puts "merge: [lindex $counts 0] fingers into [lindex $counts 1] devices"
}
