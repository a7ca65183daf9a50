# -----------------------------------------------------------------------------
# adc_correct.tcl : adc_correct through the OpenROAD flow
# -----------------------------------------------------------------------------

set root [pwd]

foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists env($name)] || $env($name) eq ""} {
        puts stderr "flow: $name is not set"
        exit 2
    }
}
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work [file join $env(SIGNOFF_DIR) flow]
} else {
    set work [file join $root build flow]
}
file delete -force $work
file mkdir $work

# Settings
# The comparators decide within about 8 ns of their edge, so 20 ns of input
# delay leaves margin.
set period     125.0
set derate     5.0
set io_delay   20.0

# The slow corner is the lowest supply at the hot end and the fast corner
# the highest at the cold end, bracketing 1.4 to 1.6 V and 0 to 85 C.
set lib_dir    [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]
set slow_lib   [file join $lib_dir sky130_fd_sc_hd__ss_100C_1v40.lib]
set fast_lib   [file join $lib_dir sky130_fd_sc_hd__ff_n40C_1v65.lib]

foreach lib [list $slow_lib $fast_lib] {
    if {![file readable $lib]} {
        puts stderr "flow: cannot read $lib"
        exit 2
    }
}

# -------------------------------------------------------------------- SDC ---

# Odd stages and the back end decide after the falling edge, even stages
# after the rising edge, so each group takes its input delay from its own
# edge and reaches its capture register half a period later.
set odd_bits  {1 0 5 4 9 8 13 12 16 17 18}
set even_bits {3 2 7 6 11 10 15 14}
set late      [expr {1.0 + $derate / 100.0}]
set early     [expr {1.0 - $derate / 100.0}]

set sdc [open [file join $work constraint.sdc] w]
puts $sdc "current_design adc_correct"
puts $sdc "create_clock -name clk -period $period \[get_ports clk\]"
puts $sdc "set_clock_uncertainty 0.25 \[get_clocks clk\]"
puts $sdc "set_timing_derate -late $late"
puts $sdc "set_timing_derate -early $early"
foreach bit $odd_bits {
    puts $sdc "set_input_delay $io_delay -clock clk -clock_fall \[get_ports {raw\[$bit\]}\]"
}
foreach bit $even_bits {
    puts $sdc "set_input_delay $io_delay -clock clk \[get_ports {raw\[$bit\]}\]"
}
puts $sdc "set_input_delay $io_delay -clock clk \[get_ports rst_n\]"
puts $sdc "set_output_delay $io_delay -clock clk \[get_ports {data\[*\]}\]"
puts $sdc "set_load 0.02 \[all_outputs\]"
close $sdc

# ----------------------------------------------------------------- config ---

set config [open [file join $work config.mk] w]
puts $config "export DESIGN_NAME           = adc_correct
export DESIGN_NICKNAME       = adc_correct
export PLATFORM              = sky130hd
export VERILOG_FILES         = [file join $root rtl adc_correct.sv]
export SDC_FILE              = [file join $work constraint.sdc]
export SYNTH_HDL_FRONTEND    = slang
export CORNERS               = slow fast
export SLOW_LIB_FILES        = $slow_lib
export FAST_LIB_FILES        = $fast_lib
export CORE_UTILIZATION      = 30
export PLACE_DENSITY         = 0.6
export HOLD_SLACK_MARGIN     = 0.1
export EQUIVALENCE_CHECK     = 0
export NUM_CORES             = 2
export POST_FINAL_REPORT_TCL = [file join $work corner_slack.tcl]"
close $config

# The stock report gives the worst slack over both corners, so a final
# hook writes each corner's setup and hold slack on its own.
set hook [open [file join $work corner_slack.tcl] w]
puts $hook {set path [file join $::env(REPORTS_DIR) 6_corner_slack.rpt]
close [open $path w]
foreach corner {slow fast} {
    foreach {check delay} {setup max hold min} {
        set file [open $path a]
        puts $file "corner $corner $check"
        close $file
        report_checks -path_delay $delay -corner $corner -format slack_only -digits 3 >> $path
    }
}}
close $hook

# ------------------------------------------------------------------- flow ---

set start [clock seconds]
set log [file join $work flow.log]
set status [catch {
    exec make -C $work -f [file join $env(FLOW_HOME) Makefile] \
        DESIGN_CONFIG=[file join $work config.mk] WORK_HOME=$work \
        FLOW_HOME=$env(FLOW_HOME) finish >$log 2>@1
} message]
puts "flow: make took [expr {[clock seconds] - $start}] s"
if {$status} {
    puts stderr "flow: make failed, see $log"
    exit 1
}

# ---------------------------------------------------------------- reports ---

set reports [file join $work reports sky130hd adc_correct base]
set logs    [file join $work logs sky130hd adc_correct base]
set results [file join $work results sky130hd adc_correct base]

proc slurp {path} {
    if {![file readable $path]} {
        puts stderr "flow: no report $path"
        exit 1
    }
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

proc missing {what path} {
    puts stderr "flow: no $what in $path"
    exit 1
}

# Routing
set path [file join $logs 5_2_route.json]
if {![regexp {"detailedroute__route__drc_errors"\s*:\s*([0-9]+)} [slurp $path] -> violations]} {
    missing "detailed route violation count" $path
}
set path [file join $reports 5_route_drc.rpt]
set markers [regexp -all -line {^\s*violation type:} [slurp $path]]
set violations [expr {max($violations, $markers)}]

# Slack at each corner
set path [file join $reports 6_corner_slack.rpt]
set worst ""
set heading ""
foreach line [split [slurp $path] "\n"] {
    if {[regexp {^corner (\S+) (\S+)$} $line -> corner check]} {
        set heading "$corner,$check"
    } elseif {$heading ne "" && [regexp {^clk\s+(-?[0-9.]+)\s*$} $line -> slack]} {
        set slacks($heading) $slack
        set heading ""
    }
}
foreach corner {slow fast} {
    foreach check {setup hold} {
        if {![info exists slacks($corner,$check)]} {
            missing "$corner $check slack" $path
        }
        puts "${corner}_${check}_slack_ns = $slacks($corner,$check)"
        if {$worst eq "" || $slacks($corner,$check) < $worst} {
            set worst $slacks($corner,$check)
        }
    }
}

# Derate and period that the final timing ran with
set path [file join $results 6_final.sdc]
set text [slurp $path]
if {![regexp -line {^create_clock -name clk -period ([0-9.]+) } $text -> final_period]} {
    missing "clk period" $path
}
if {![regexp -line {^set_timing_derate -late ([0-9.]+)$} $text -> final_late]
    || ![regexp -line {^set_timing_derate -early ([0-9.]+)$} $text -> final_early]} {
    missing "cell and net derate" $path
}
set derate_pct [expr {min(($final_late - 1.0) * 100.0, (1.0 - $final_early) * 100.0)}]

puts "route_violations = $violations"
puts "worst_slack_ns = $worst"
puts [format "derate_pct = %.3g" $derate_pct]
puts [format "period_ns = %g" $final_period]
