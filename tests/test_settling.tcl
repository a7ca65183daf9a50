# -----------------------------------------------------------------------------
# test_settling.tcl : settling error from two residue post logs
# -----------------------------------------------------------------------------

source [file join [file dirname [info script]] .. measure settling.tcl]

set cases [file join [file dirname [info script]] cases]
set slow [file join $cases residue_settling_slow.log]

# Plus worse (0.9 - 0.3), then minus worse (-1.3 + 0.5)
check::near "plus change is the settling error" [settling::change [file join $cases residue_settling_fast_plus.log] $slow] 0.6 1e-9
check::near "minus change is the settling error" [settling::change [file join $cases residue_settling_fast_minus.log] $slow] 0.8 1e-9
check::near "runs swapped read the same size" [settling::change $slow [file join $cases residue_settling_fast_plus.log]] 0.6 1e-9
check::near "identical runs read zero" [settling::change $slow $slow] 0.0 1e-12

check::fails "missing log fails" {settling::change [file join $cases residue_settling_none.log] $slow} "*cannot read*"
check::fails "garbled figure fails" {settling::change [file join $cases residue_settling_garbled.log] $slow} "*non-number*"
check::fails "missing figure fails" {settling::change [file join $cases residue_settling_short.log] $slow} "*has no error_plus_mv*"
check::fails "run folder without a post log fails" {settling::log $cases} "*expected one post log*"
