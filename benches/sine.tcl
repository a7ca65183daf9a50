# -----------------------------------------------------------------------------
# sine.tcl : converter with adc_correct on a -1 dBFS sine
# -----------------------------------------------------------------------------

set root [pwd]
source [file join $root measure sine.tcl]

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
# SINE_CONVERSIONS shortens the run for a quick look; sign-off uses 128.
set conversions [expr {[info exists env(SINE_CONVERSIONS)] ? $env(SINE_CONVERSIONS) : 128}]
set period   125e-9
set skip     4
set latency  5
set hold     1e-9
set cycles   [expr {$conversions == 128 ? 61 : 7}]
set frequency [expr {double($cycles) / ($conversions * $period)}]
set amplitude [expr {pow(10.0, -1.0 / 20.0) * $vdd / 2.0}]
set phase    0.3
set stop     [expr {($skip + $conversions + $latency + 1) * $period}]

# ------------------------------------------------------------ correction ---

# adc_correct runs in Icarus next to the transistors.  ngspice lowercases
# the path in sim_args, so the image is named relative to the run folder.
if {[catch {exec iverilog -g2012 -o [file join $dir cosim_top.vvp] \
        [file join $root rtl adc_correct.sv] [file join $root tests rtl cosim_top.sv] 2>@1} message]} {
    puts stderr "sine: iverilog failed: $message"
    exit 1
}

# ------------------------------------------------------------------- deck ---

set template {* sine conversion run
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/stage.spice
.include @ROOT@/spice/backend.spice
.include @ROOT@/spice/adc.spice
.param narrow = 0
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

* adc_correct in Icarus: reset for two cycles, then codes on node code
vreset reset 0 pwl(0 0 {2 * period} 0 {2 * period + 1n} {vdd})
abridge [reset clk t9_2 t9_1 t9_0 t8_1 t8_0 t7_1 t7_0 t6_1 t6_0 t5_1 t5_0 t4_1 t4_0
+ t3_1 t3_0 t2_1 t2_0 t1_1 t1_0] [reset_d clk_d r18 r17 r16 r15 r14 r13 r12 r11 r10 r9
+ r8 r7 r6 r5 r4 r3 r2 r1 r0] to_digital
.model to_digital adc_bridge(in_low = {vdd / 2 - 1e-4} in_high = {vdd / 2 + 1e-4}
+ rise_delay = 1e-10 fall_delay = 1e-10)
acorrect [reset_d clk_d r18 r17 r16 r15 r14 r13 r12 r11 r10 r9 r8 r7 r6 r5 r4 r3 r2 r1 r0]
+ [d9 d8 d7 d6 d5 d4 d3 d2 d1 d0] correct
.model correct d_cosim simulation = "ivlng" sim_args = ["cosim_top.vvp"]
aout [d9 d8 d7 d6 d5 d4 d3 d2 d1 d0] [c9 c8 c7 c6 c5 c4 c3 c2 c1 c0] to_analog
.model to_analog dac_bridge(out_low = 0 out_high = 1 t_rise = 1e-10 t_fall = 1e-10)
bcode code 0 v = v(c0) + 2 * v(c1) + 4 * v(c2) + 8 * v(c3) + 16 * v(c4) + 32 * v(c5)
+ + 64 * v(c6) + 128 * v(c7) + 256 * v(c8) + 512 * v(c9)

* Device bypass skips re-evaluating a transistor whose terminals have not
* moved, which the 128-conversion run needs to fit its time.  The residue
* and CM figures come from benches that run without it.
.option klu bypass = 1
.control
set num_threads = 1
set wr_singlescale
set wr_vecnames
save v(clk) v(vinp) v(vinn) v(xadc.xs1.s3) v(xadc.xs1.xmdac.top_p) v(xadc.xs1.xmdac.top_n) v(xadc.o8p) v(xadc.o8n) v(code)
tran 1n @STOP@
wrdata sine.txt v(clk) v(xadc.xs1.s3) v(vinp) v(vinn) v(xadc.xs1.xmdac.top_p) v(xadc.xs1.xmdac.top_n) v(code) v(xadc.o8p) v(xadc.o8n)
.endc
.end
}
set deck [open [file join $dir sine.cir] w]
puts $deck [string map [list @HEADER@ $env(SIGNOFF_HEADER) @NETLIST@ $env(SIGNOFF_NETLIST) \
    @ROOT@ $root @PERIOD@ $period @HALF@ [expr {$amplitude / 2.0}] @FREQUENCY@ $frequency \
    @PHASE@ [expr {$phase * 180.0 / acos(-1.0)}] @STOP@ $stop] $template]
close $deck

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

set table [wave::read [file join $dir sine.txt]]
set renamed {}
foreach {from to} {time time v(clk) clk v(xadc.xs1.s3) s3 v(vinp) vinp v(vinn) vinn v(xadc.xs1.xmdac.top_p) topp
                   v(xadc.xs1.xmdac.top_n) topn v(code) code v(xadc.o8p) o8p v(xadc.o8n) o8n} {
    dict set renamed $to [wave::column $table $from]
}
set options [dict create vdd $vdd amplitude $amplitude frequency $frequency phase $phase \
    latency $latency hold $hold skip $skip count $conversions edge fall]
if {[catch {sine::measure $renamed $options} result]} {
    puts stderr $result
    exit 1
}

set codes [open [file join $dir codes.txt] w]
puts $codes [format "%-12s %10s %6s %8s" time_us input_mv code error]
foreach row [dict get $result rows] {
    lassign $row instant input code error
    puts $codes [format "%-12.5f %10.2f %6d %8.2f" [expr {$instant * 1e6}] [expr {$input * 1e3}] $code $error]
}
close $codes

puts [format "error_lsb = %.4f" [dict get $result error_lsb]]
puts [format "source_error_lsb = %.4f" [dict get $result source_error_lsb]]
puts [format "source_delay_ns = %.3f" [dict get $result source_delay_ns]]
puts [format "peak_input_v = %.5f" [dict get $result peak_input_v]]
puts [format "stage8_cm_error_mv = %.3f" [dict get $result stage8_cm_error_mv]]
