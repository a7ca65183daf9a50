# -----------------------------------------------------------------------------
# extract.tcl : flat capacitance extraction of the drawn stage core
# -----------------------------------------------------------------------------

# Reads stage_core.mag from STAGE_CORE_OUT and writes stage_core_flat.spice
# beside it.  Capacitance only, every coupling kept (cthresh 0).

set OUT [file normalize [expr {[info exists env(STAGE_CORE_OUT)] ? $env(STAGE_CORE_OUT) : "build/layout"}]]

crashbackups stop
drc off
path search "+$OUT"
if {[catch {load stage_core} problem] || [cellname list exists stage_core] eq 0} {
    puts "extract: stage_core.mag was not read from $OUT"
    quit -noprompt
}
select top cell
expand

# Magic writes the .ext files into the working folder
cd $OUT
extract do local
extract no resistance
extract do aliases
extract all

ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o stage_core_flat.spice
puts "extract: done"
quit -noprompt
