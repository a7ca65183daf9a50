# -----------------------------------------------------------------------------
# test_wave.tcl : table reading, edges and sampling
# -----------------------------------------------------------------------------

source [file join [file dirname [info script]] .. measure wave.tcl]

set cases [file join [file dirname [info script]] cases]

# Reading
set table [wave::read [file join $cases wave_good.txt]]
check::record "reads three columns" [expr {[dict keys $table] eq {time v(a) v(b)}}] [dict keys $table]
check::near "reads the last time" [lindex [dict get $table time] end] 3e-9 1e-15
check::fails "missing file fails" {wave::read [file join $cases no_such_file.txt]} "*cannot read*"
check::fails "garbled value fails" {wave::read [file join $cases wave_garbled.txt]} "*non-number*"
check::fails "short row fails" {wave::read [file join $cases wave_short_row.txt]} "*fields*"
check::fails "missing header fails" {wave::read [file join $cases wave_no_header.txt]} "*no time header*"
check::fails "empty file fails" {wave::read [file join $cases wave_empty.txt]} "*no time header*"

# Edges: a rises at 0.5 ns and 2.5 ns, falls at 1.5 ns
set times [dict get $table time]
set rises [wave::crossings $times [dict get $table v(a)] 0.5 rise]
set falls [wave::crossings $times [dict get $table v(a)] 0.5 fall]
check::record "two rising edges" [expr {[llength $rises] == 2}] $rises
check::near "first rising edge" [lindex $rises 0] 0.5e-9 1e-15
check::near "falling edge" [lindex $falls 0] 1.5e-9 1e-15
check::near "rising edge at another level" [lindex [wave::crossings $times [dict get $table v(a)] 0.8 rise] 0] 0.8e-9 1e-15
check::fails "unknown edge fails" {wave::crossings $times [dict get $table v(a)] 0.5 both} "*rise or fall*"

# Sampling
lassign [wave::sample $times [dict get $table v(b)] {0.25e-9 2.75e-9}] early late
check::near "samples interpolate on a fall" $early 0.75 1e-12
check::near "samples interpolate on a rise" $late 0.25 1e-12
check::fails "sample past the end fails" {wave::sample $times [dict get $table v(b)] {4e-9}} "*outside*"

# Voltage across Cs at the instants themselves
set plates [dict create time {0 1e-9 2e-9} vinp {0.9 1.0 1.1} vinn {0.6 0.5 0.4} topp {0.2 0.2 0.3} topn {0.2 0.2 0.1}]
lassign [wave::held $plates {0.5e-9 2e-9}] early late
check::near "held voltage interpolates between rows" $early 0.4 1e-12
check::near "held voltage takes both plates" $late 0.5 1e-12
check::fails "held voltage without a top plate fails" {wave::held [dict remove $plates topn] {1e-9}} "*no column 'topn'*"
