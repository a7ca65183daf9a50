# -----------------------------------------------------------------------------
# residue_post.tcl : residue figures from the residue run
# -----------------------------------------------------------------------------

source [file join [file dirname [info script]] residue.tcl]

set table [wave::read [file join $env(SIGNOFF_DIR) residue.txt]]
# The bench starts with three warm-up conversions at zero input.
dict for {name value} [residue::measure $table $env(SIGNOFF_VDD) $env(SIGNOFF_VGND1) 3] {
    puts [format "%s = %.6g" $name $value]
}
