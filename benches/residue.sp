residue bench
* -----------------------------------------------------------------------------
* residue.sp : stage-one residue at three quarters of full scale
* -----------------------------------------------------------------------------
* Stage one, loaded by stage two, with the clock generator, bias and an
* opamp-reset driver.  One input level per conversion, in units of VDD/2:
* three warm-up zeros, then 0, +3/4, -3/4, 0, +0.9, -0.9, +0.99, -0.99, 0.
* A clock period above zero replaces the mode's own, for the settling runs
* at full bias.

.include spice/stage.spice

.param clock_period = 0
.param period = {clock_period > 0 ? clock_period : (narrow > 0.5 ? 500n : 125n)}
.param step   = {period + 20n}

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

* input level, changed while the driver holds vgnd1
vlevel level 0 pwl(0 0
+ {3 * period + 20n} 0    {3 * period + 21n} 0
+ {4 * period + 20n} 0    {4 * period + 21n} 0.75
+ {5 * period + 20n} 0.75 {5 * period + 21n} -0.75
+ {6 * period + 20n} -0.75 {6 * period + 21n} 0
+ {7 * period + 20n} 0     {7 * period + 21n} 0.9
+ {8 * period + 20n} 0.9   {8 * period + 21n} -0.9
+ {9 * period + 20n} -0.9  {9 * period + 21n} 0.99
+ {10 * period + 20n} 0.99 {10 * period + 21n} -0.99
+ {11 * period + 20n} -0.99 {11 * period + 21n} 0)

* opamp-reset driver
bdrvp drvp 0 v = {vgnd1} + ({vdd} / 2 + v(level) * {vdd} / 4 - {vgnd1}) * 0.5 * (1 + tanh(20 * (v(trk) - {vdd} / 2)))
bdrvn drvn 0 v = {vgnd1} + ({vdd} / 2 - v(level) * {vdd} / 4 - {vgnd1}) * 0.5 * (1 + tanh(20 * (v(trk) - {vdd} / 2)))
rdrvp drvp vinp 200
rdrvn drvn vinn 200

* clock generator, bias, stage one and stage two
xclock clk ph_aa ph_a ph_ba ph_b trk vdd vss clockgen
xbias ibias narrow ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 vdd vss bias
xs1 vinp vinn o1p o1n t1 t0 ph_aa ph_a ph_ba ph_b ib1 vgnd1 vdd vss stage
xs2 o1n o1p o2p o2n u1 u0 ph_ba ph_b ph_aa ph_a ib2 vgnd1 vdd vss stage

* stage three's input, estimated
cload3p o2p 0 1.4p
cload3n o2n 0 1.4p

* unused bias outputs into diodes like a stage's
xbias_sink3 ib3 vdd ib_sink
xbias_sink4 ib4 vdd ib_sink
xbias_sink5 ib5 vdd ib_sink
xbias_sink6 ib6 vdd ib_sink
xbias_sink7 ib7 vdd ib_sink
xbias_sink8 ib8 vdd ib_sink
.subckt ib_sink ib vdd
vsink vdd ib 0.8
.ends ib_sink

.option klu
.control
set wr_singlescale
set wr_vecnames
save v(xs1.s3) v(xs1.s5) v(xs2.s3) v(vinp) v(vinn) v(xs1.top_p) v(xs1.top_n)
+ v(xs1.inp) v(xs1.inn) v(o1p) v(o1n) v(xs1.cmc) v(t1) v(t0)
+ v(ph_aa) v(ph_a) v(ph_ba) v(ph_b) v(trk) v(xs1.cmp_reset)
run
let s3 = v(xs1.s3)
let s5 = v(xs1.s5)
let s3next = v(xs2.s3)
let topp = v(xs1.top_p)
let topn = v(xs1.top_n)
let sump = v(xs1.inp)
let sumn = v(xs1.inn)
let cmc = v(xs1.cmc)
let aa = v(ph_aa)
let a = v(ph_a)
let ba = v(ph_ba)
let b = v(ph_b)
let cmp_reset = v(xs1.cmp_reset)
wrdata residue.txt s3 s5 s3next vinp vinn topp topn sump sumn o1p o1n cmc t1 t0 aa a ba b trk cmp_reset
.endc
.tran 0.5n {13 * period}
.end
