threshold bench
* -----------------------------------------------------------------------------
* threshold.sp : decision thresholds of stage one and the back end
* -----------------------------------------------------------------------------
* Stage one and the back end share one opamp-reset driver.  After three
* warm-up conversions the input steps through five windows of 32 levels,
* 0.008 VDD/2 apart and +-0.124 VDD/2 wide, centred on the five ideal
* thresholds -VDD/4, -VDD/8, 0, +VDD/8 and +VDD/4 (differential), in fast
* mode.

.include spice/stage.spice
.include spice/backend.spice

.param period = 125n

* supply, reference and bias
vdd vdd 0 {vdd}
vss vss 0 0
vref vgnd1_source 0 {vgnd1}
rref vgnd1_source vgnd1 100
iref vdd ibias 10u
vnarrow narrow_source 0 0
rnarrow narrow_source narrow 1k

* clock through 50 ohm with 0.5 ns edges
vclk clk_source 0 pulse(0 {vdd} {period / 2} 0.5n 0.5n {period / 2 - 0.5n} {period})
rclk clk_source clk 50

* input level in units of VDD/2, changed while the driver holds vgnd1
bindex index 0 v = floor((time - 20n) / {period}) - 3
blevel level 0 v = v(index) < 0 ? 0 :
+ -0.5 + 0.25 * floor(v(index) / 32) - 0.124 + 0.008 * (v(index) - 32 * floor(v(index) / 32))

* opamp-reset driver
bdrvp drvp 0 v = {vgnd1} + ({vdd} / 2 + v(level) * {vdd} / 4 - {vgnd1}) * 0.5 * (1 + tanh(20 * (v(trk) - {vdd} / 2)))
bdrvn drvn 0 v = {vgnd1} + ({vdd} / 2 - v(level) * {vdd} / 4 - {vgnd1}) * 0.5 * (1 + tanh(20 * (v(trk) - {vdd} / 2)))
rdrvp drvp vinp 200
rdrvn drvn vinn 200

* clock generator, bias, stage one and back end
xclock clk ph_aa ph_a ph_ba ph_b trk vdd vss clockgen
xbias ibias narrow ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 vdd vss bias
xs1 vinp vinn o1p o1n t1 t0 ph_aa ph_a ph_ba ph_b ib1 vgnd1 vdd vss stage
xbe vinp vinn t9_2 t9_1 t9_0 ph_aa ph_a ph_ba ph_b vgnd1 vdd vss backend

* stage two's input, estimated
cload2p o1p 0 1.4p
cload2n o1n 0 1.4p

* unused bias outputs into diodes like a stage's
xbias_sink2 ib2 vdd ib_sink
xbias_sink3 ib3 vdd ib_sink
xbias_sink4 ib4 vdd ib_sink
xbias_sink5 ib5 vdd ib_sink
xbias_sink6 ib6 vdd ib_sink
xbias_sink7 ib7 vdd ib_sink
xbias_sink8 ib8 vdd ib_sink
.subckt ib_sink ib vdd
vsink vdd ib 0.8
.ends ib_sink

* Gear integration: with the default trapezoidal rule, the latch outputs
* rang and every decision of one conversion flipped at once as trk fell,
* on seven of eight mismatch seeds.
.option method = gear

.control
set wr_singlescale
set wr_vecnames
save v(clk) v(level) v(t1) v(t0) v(t9_2) v(t9_1) v(t9_0)
run
let clk = v(clk)
let level = v(level)
let t1 = v(t1)
let t0 = v(t0)
let t9_2 = v(t9_2)
let t9_1 = v(t9_1)
let t9_0 = v(t9_0)
wrdata threshold.txt clk level t1 t0 t9_2 t9_1 t9_0
.endc
.tran 0.5n {166 * period}
.end
