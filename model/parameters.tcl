# -----------------------------------------------------------------------------
# parameters.tcl : characterise one mode into a parameter file
# -----------------------------------------------------------------------------

source [file join [file dirname [info script]] characterise.tcl]

if {$argc != 8} {
    puts stderr "usage: tclsh model/parameters.tcl FOLDER HEADER NETLIST VDD VGND1 NARROW PERIOD OUTPUT"
    exit 2
}
lassign $argv folder header netlist vdd vgnd1 narrow period output

if {[catch {
    lassign [model::characterise $folder $header $netlist $vdd $vgnd1 $narrow $period] parameters figures
    model::write_parameters $output $parameters \
        "model parameters at [format %.4g [expr {$period * 1e9}]] ns, narrow = $narrow"
} message]} {
    puts stderr "parameters: $message"
    exit 1
}

dict for {name value} $figures {
    puts [format "%s = %.4f" $name $value]
}
