# -----------------------------------------------------------------------------
# sine.tcl : converter with adc_correct on a -1 dBFS sine
# -----------------------------------------------------------------------------

set root [pwd]
source [file join $root measure sine.tcl]
source [file join $root model characterise.tcl]

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_VGND1} {
    if {![info exists env($name)] || $env($name) eq ""} {
        puts stderr "sine: $name is not set"
        exit 2
    }
}
set dir $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
set vgnd1 $env(SIGNOFF_VGND1)

# Run length
# The narrow run is short because a narrow clock cycle costs about three
# fast ones.  SINE_CONVERSIONS shortens the fast run for a quick look.
set narrow [expr {[lindex $argv 0] eq "narrow"}]
if {$narrow} {
    set conversions 8
    set period   500e-9
    set cycles   3
    set phase    1.0
} else {
    set conversions [expr {[info exists env(SINE_CONVERSIONS)] ? $env(SINE_CONVERSIONS) : 128}]
    set period   125e-9
    set cycles   [expr {$conversions == 128 ? 61 : 7}]
    set phase    0.3
}
set skip     4
set latency  5
set frequency [expr {double($cycles) / ($conversions * $period)}]
set amplitude [expr {pow(10.0, -1.0 / 20.0) * $vdd / 2.0}]
set stop     [expr {($skip + $conversions + $latency + 1) * $period}]

# ------------------------------------------------------------------- deck ---

set template {* sine conversion run
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/stage.spice
.include @ROOT@/spice/backend.spice
.include @ROOT@/spice/adc.spice
.param narrow = @NARROW@
.param period = @PERIOD@

* supply, reference and bias
vdd vdd 0 {vdd}
vss vss 0 0
vref vgnd1_source 0 {vgnd1}
rref vgnd1_source vgnd1 100
iref vdd ibias 10u
vnarrow narrow_source 0 {narrow * vdd}
rnarrow narrow_source narrow 1k

* clock through 50 ohm with 0.5 ns edges
vclk clk_source 0 pulse(0 {vdd} {period / 2} 0.5n 0.5n {period / 2 - 0.5n} {period})
rclk clk_source clk 50

* opamp-reset driver: tracks the sine while trk is high, holds vgnd1 otherwise
vsigp sigp 0 sin({vdd / 2} @HALF@ @FREQUENCY@ 0 0 @PHASE@)
vsign sign 0 sin({vdd / 2} -@HALF@ @FREQUENCY@ 0 0 @PHASE@)
bdrvp drvp 0 v = {vgnd1} + (v(sigp) - {vgnd1}) * 0.5 * (1 + tanh(20 * (v(trk) - {vdd} / 2)))
bdrvn drvn 0 v = {vgnd1} + (v(sign) - {vgnd1}) * 0.5 * (1 + tanh(20 * (v(trk) - {vdd} / 2)))
rdrvp drvp vinp 200
rdrvn drvn vinn 200

xadc vinp vinn clk narrow ibias vgnd1 trk
+ t1_1 t1_0 t2_1 t2_0 t3_1 t3_0 t4_1 t4_0 t5_1 t5_0 t6_1 t6_0 t7_1 t7_0 t8_1 t8_0
+ t9_2 t9_1 t9_0 vdd vss adc

* The default sparse solver is kept: KLU needed twice its Newton
* iterations on this circuit and ran slower.
.control
set num_threads = 1
set wr_singlescale
set wr_vecnames
save @PROBES@
tran 1n @STOP@
wrdata sine.txt @PROBES@
.endc
.end
}

# Probes: column name, then vector
set probes {clk v(clk) s3 v(xadc.xs1.s3) vinp v(vinp) vinn v(vinn)
            topp v(xadc.xs1.top_p) topn v(xadc.xs1.top_n) o8p v(xadc.o8p) o8n v(xadc.o8n)}
foreach name [sine::bit_names] { lappend probes $name v($name) }

set deck [open [file join $dir sine.cir] w]
puts $deck [string map [list @HEADER@ $env(SIGNOFF_HEADER) @NETLIST@ $env(SIGNOFF_NETLIST) \
    @ROOT@ $root @NARROW@ $narrow @PERIOD@ $period @HALF@ [expr {$amplitude / 2.0}] @FREQUENCY@ $frequency \
    @PHASE@ [expr {$phase * 180.0 / acos(-1.0)}] @STOP@ $stop \
    @PROBES@ [join [dict values $probes]]] $template]
close $deck

# ------------------------------------------------------- characterisation ---

# The model's blocks are characterised at this corner while the converter
# runs, on a core of their own, so the run takes no longer.  The narrow run
# is too short to compare.
if {!$narrow} {
    set parameters [file join $dir model.params]
    set characterisation [open "|tclsh [list [file join $root model parameters.tcl]] \
        [list [file join $dir model]] [list $env(SIGNOFF_HEADER)] [list $env(SIGNOFF_NETLIST)] \
        $vdd $vgnd1 0 $period [list $parameters] 2>@1" r]
}

# -------------------------------------------------------------------- run ---

if {[catch {exec sh -c "cd '$dir' && exec ngspice -b sine.cir" > [file join $dir sine.log] 2>@1} message]} {
    puts stderr "sine: ngspice failed: $message"
    exit 1
}
set log [read [set channel [open [file join $dir sine.log]]]][close $channel]
if {[regexp -line {^.*(Error|error:|singular|Timestep too small).*$} $log line]} {
    puts stderr "sine: ngspice reported: $line"
    exit 1
}

# ---------------------------------------------------------------- measure ---

# adc_correct runs in Icarus after the transient on the decision bits
# sampled at each clk edge.  It never acts on the analog circuit, and
# co-simulating it cost 2.5 times the transient time.
if {[catch {
    set written [wave::read [file join $dir sine.txt]]
    set table {}
    dict for {name vector} $probes {
        dict set table $name [wave::column $written $vector]
    }
    dict set table time [wave::column $written time]
    set vectors [sine::vectors $table $vdd]
    set codes [sine::replay $root $dir $vectors]
    set options [dict create vdd $vdd amplitude $amplitude frequency $frequency phase $phase \
        latency $latency skip $skip count $conversions edge fall]
    set result [sine::measure $table $codes $options]
} message]} {
    puts stderr $message
    exit 1
}

set channel [open [file join $dir codes.txt] w]
puts $channel [format "%-12s %10s %6s %8s" time_us input_mv code error]
foreach row [dict get $result rows] {
    lassign $row instant input code error
    puts $channel [format "%-12.5f %10.2f %6d %8.2f" [expr {$instant * 1e6}] [expr {$input * 1e3}] $code $error]
}
close $channel

# ------------------------------------------------------- model comparison ---

# The model with its noise off on the inputs held on Cs, against the codes
if {!$narrow} {
    set characterised [read $characterisation]
    if {[catch {close $characterisation} message]} {
        puts stderr "sine: model characterisation failed: $characterised $message"
        exit 1
    }
    set channel [open [file join $dir model_figures.txt] w]
    puts -nonewline $channel $characterised
    close $channel
    set inputs {}
    set codes {}
    foreach row [dict get $result rows] {
        lappend inputs [lindex $row 1]
        lappend codes [lindex $row 2]
    }
    if {[catch {model::run [file join $dir model run] $parameters $inputs $period 0} modelled]} {
        puts stderr "sine: $modelled"
        exit 1
    }
    set differences {}
    foreach code $codes modelCode $modelled {
        lappend differences [expr {$modelCode - $code}]
    }
    dict set result model_error_lsb [sine::rms $differences]
    set channel [open [file join $dir model_codes.txt] w]
    puts $channel [format "%10s %6s %6s" input_mv code model]
    foreach input $inputs code $codes modelCode $modelled {
        puts $channel [format "%10.2f %6d %6d" [expr {$input * 1e3}] $code $modelCode]
    }
    close $channel
}

# ----------------------------------------------------------------- report ---

puts [format "error_lsb = %.4f" [dict get $result error_lsb]]
puts [format "source_error_lsb = %.4f" [dict get $result source_error_lsb]]
puts [format "source_delay_ns = %.3f" [dict get $result source_delay_ns]]
puts [format "peak_input_v = %.5f" [dict get $result peak_input_v]]
puts [format "stage8_cm_error_mv = %.3f" [dict get $result stage8_cm_error_mv]]

# Eight narrow conversions are too few for a spectral figure.
if {!$narrow} {
    puts [format "sndr_db = %.3f" [dict get $result sndr_db]]
    puts [format "model_error_lsb = %.4f" [dict get $result model_error_lsb]]
}
