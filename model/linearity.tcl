# -----------------------------------------------------------------------------
# linearity.tcl : histogram DNL and INL of the model at typical
# -----------------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root model characterise.tcl]
source [file join $root measure linearity.tcl]

if {$argc != 1} {
    puts stderr "usage: tclsh model/linearity.tcl FOLDER (a model bench run at tt by signoff sim)"
    exit 2
}
set folder [file normalize [lindex $argv 0]]
set parameters [file join $folder spec model tt model_fast.params]
if {![file readable $parameters]} {
    puts stderr "linearity: no fast-mode parameters at $parameters"
    exit 1
}

# A ramp 2 % beyond both ends of full scale, 65536 conversions at 8 MS/s
# with the model's noise on
set count 65536
set channel [open $parameters]
regexp -line {^vdd\s*=\s*(\S+)} [read $channel] -> vdd
close $channel
set span [expr {1.02 * $vdd}]
set inputs {}
for {set index 0} {$index < $count} {incr index} {
    lappend inputs [expr {-$span / 2.0 + $span * ($index + 0.5) / $count}]
}

if {[catch {
    set codes [model::run [file join $folder linearity] $parameters $inputs 125e-9 1 1]
    set result [linearity::histogram $codes 0 1023]
} message]} {
    puts stderr "linearity: $message"
    exit 1
}

set table [file join $folder linearity.txt]
set channel [open $table w]
puts $channel [format "%-6s %6s %9s %9s" code count dnl_lsb inl_lsb]
foreach row [dict get $result rows] {
    lassign $row code hits dnl inl
    puts $channel [format "%-6d %6d %9.4f %9.4f" $code $hits $dnl $inl]
}
close $channel

puts [format "conversions = %d" $count]
puts [format "dnl_max_lsb = %.4f" [dict get $result dnl_max_lsb]]
puts [format "inl_max_lsb = %.4f" [dict get $result inl_max_lsb]]
puts [format "missing_codes = %d" [dict get $result missing]]
puts "table: $table"
