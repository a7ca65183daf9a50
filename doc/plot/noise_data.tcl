# -----------------------------------------------------------------------------
# noise_data.tcl : noise ranking labelled with each device's geometry
# -----------------------------------------------------------------------------
# tclsh noise_data.tcl RANKING NETLIST COUNT > data

lassign $argv ranking netlist count
if {$count eq ""} {
    puts stderr "usage: noise_data.tcl RANKING NETLIST COUNT"
    exit 2
}

# extracted devices by name
set channel [open $netlist]
set devices {}
while {[gets $channel line] >= 0} {
    if {[regexp {^X(\d+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+sky130_fd_pr__(\w+)_01v8\s.*\mw=(\S+)\s+l=(\S+)\s+mult=(\d+)} \
            $line -> number drain gate source kind width length fingers]} {
        set where [expr {[string match a_* $gate] ? ([string match a_* $drain] ? "" : ", drain $drain") : ", gate $gate"}]
        dict set devices x$number [format "%s %s/%s x%s%s" $kind $width $length $fingers $where]
    } elseif {[regexp {^X(\d+)\s.*sky130_fd_pr__res_high_po} $line -> number]} {
        dict set devices x$number "res_high_po"
    }
}
close $channel

# ranking rows: "noise contributor N  path  value uV ..."
set channel [open $ranking]
set rows 0
while {[gets $channel line] >= 0 && $rows < $count} {
    if {![regexp {^noise contributor\s+\d+\s+(\S+)\s+([0-9.]+) uV} $line -> path value]} {
        puts stderr "noise_data: cannot read '$line'"
        exit 1
    }
    set leaf [lindex [split $path .] 2]
    set what [expr {[dict exists $devices $leaf] ? [dict get $devices $leaf] : "subcircuit"}]
    puts [format "\"%s (%s)\" %s" $path $what $value]
    incr rows
}
close $channel
if {$rows == 0} {
    puts stderr "noise_data: no contributor in $ranking"
    exit 1
}
