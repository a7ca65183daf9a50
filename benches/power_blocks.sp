power by block bench
* -----------------------------------------------------------------------------
* power_blocks.sp : supply power of each converter block
* -----------------------------------------------------------------------------
* The converter of spice/adc.spice written out at the bench level, so that
* each block draws from its own supply branch.  The figures add up to the
* power bench's power_mw, less the 10 uA reference, which stays on vdd.

.include spice/stage.spice
.include spice/backend.spice

.param period = {narrow > 0.5 ? 500n : 125n}
.param amplitude = {0.891 * vdd / 2}
.param frequency = {3 / (8 * period)}

* supply, reference and bias
vdd vdd 0 {vdd}
vss vss 0 0
vref vgnd1_source 0 {vgnd1}
rref vgnd1_source vgnd1 100
iref vdd ibias 10u
vnarrow narrow_source 0 {narrow * vdd}
rnarrow narrow_source narrow 1k

* one supply branch per block
vclock_supply vdd vdd_clock 0
vbias_supply  vdd vdd_bias  0
vs1_supply    vdd vdd_s1    0
vs2_supply    vdd vdd_s2    0
vs3_supply    vdd vdd_s3    0
vs4_supply    vdd vdd_s4    0
vs5_supply    vdd vdd_s5    0
vs6_supply    vdd vdd_s6    0
vs7_supply    vdd vdd_s7    0
vs8_supply    vdd vdd_s8    0
vbe_supply    vdd vdd_be    0

* clock through 50 ohm with 0.5 ns edges
vclk clk_source 0 pulse(0 {vdd} {period / 2} 0.5n 0.5n {period / 2 - 0.5n} {period})
rclk clk_source clk 50

* opamp-reset driver
vsigp sigp 0 sin({vdd / 2} {amplitude / 2} {frequency})
vsign sign 0 sin({vdd / 2} {-amplitude / 2} {frequency})
bdrvp drvp 0 v = {vgnd1} + (v(sigp) - {vgnd1}) * 0.5 * (1 + tanh(20 * (v(trk) - {vdd} / 2)))
bdrvn drvn 0 v = {vgnd1} + (v(sign) - {vgnd1}) * 0.5 * (1 + tanh(20 * (v(trk) - {vdd} / 2)))
rdrvp drvp vinp 200
rdrvn drvn vinn 200

* converter, as in spice/adc.spice
xclock clk ph_aa ph_a ph_ba ph_b trk vdd_clock vss clockgen
xbias ibias narrow ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 vdd_bias vss bias
xs1 vinp vinn o1p o1n t1_1 t1_0 ph_aa ph_a ph_ba ph_b ib1 vgnd1 vdd_s1 vss stage
xs2 o1n  o1p  o2p o2n t2_1 t2_0 ph_ba ph_b ph_aa ph_a ib2 vgnd1 vdd_s2 vss stage
xs3 o2n  o2p  o3p o3n t3_1 t3_0 ph_aa ph_a ph_ba ph_b ib3 vgnd1 vdd_s3 vss stage
xs4 o3n  o3p  o4p o4n t4_1 t4_0 ph_ba ph_b ph_aa ph_a ib4 vgnd1 vdd_s4 vss stage
xs5 o4n  o4p  o5p o5n t5_1 t5_0 ph_aa ph_a ph_ba ph_b ib5 vgnd1 vdd_s5 vss stage
xs6 o5n  o5p  o6p o6n t6_1 t6_0 ph_ba ph_b ph_aa ph_a ib6 vgnd1 vdd_s6 vss stage
xs7 o6n  o6p  o7p o7n t7_1 t7_0 ph_aa ph_a ph_ba ph_b ib7 vgnd1 vdd_s7 vss stage
xs8 o7n  o7p  o8p o8n t8_1 t8_0 ph_ba ph_b ph_aa ph_a ib8 vgnd1 vdd_s8 vss stage
xbe o8n o8p t9_2 t9_1 t9_0 ph_aa ph_a ph_ba ph_b vgnd1 vdd_be vss backend

* block power over 8 conversions after 4 cycles of settling
.meas tran clock_a   avg i(vclock_supply) from={4 * period} to={12 * period}
.meas tran bias_a    avg i(vbias_supply)  from={4 * period} to={12 * period}
.meas tran stage1_a  avg i(vs1_supply)    from={4 * period} to={12 * period}
.meas tran stage2_a  avg i(vs2_supply)    from={4 * period} to={12 * period}
.meas tran stage3_a  avg i(vs3_supply)    from={4 * period} to={12 * period}
.meas tran stage4_a  avg i(vs4_supply)    from={4 * period} to={12 * period}
.meas tran stage5_a  avg i(vs5_supply)    from={4 * period} to={12 * period}
.meas tran stage6_a  avg i(vs6_supply)    from={4 * period} to={12 * period}
.meas tran stage7_a  avg i(vs7_supply)    from={4 * period} to={12 * period}
.meas tran stage8_a  avg i(vs8_supply)    from={4 * period} to={12 * period}
.meas tran backend_a avg i(vbe_supply)    from={4 * period} to={12 * period}
.meas tran supply_a  avg i(vdd)           from={4 * period} to={12 * period}
.meas tran clockgen_mw param = 'clock_a * vdd * 1e3'
.meas tran bias_mw     param = 'bias_a * vdd * 1e3'
.meas tran stage1_mw   param = 'stage1_a * vdd * 1e3'
.meas tran stage2_mw   param = 'stage2_a * vdd * 1e3'
.meas tran stage3_mw   param = 'stage3_a * vdd * 1e3'
.meas tran stage4_mw   param = 'stage4_a * vdd * 1e3'
.meas tran stage5_mw   param = 'stage5_a * vdd * 1e3'
.meas tran stage6_mw   param = 'stage6_a * vdd * 1e3'
.meas tran stage7_mw   param = 'stage7_a * vdd * 1e3'
.meas tran stage8_mw   param = 'stage8_a * vdd * 1e3'
.meas tran backend_mw  param = 'backend_a * vdd * 1e3'
.meas tran power_mw    param = '-supply_a * vdd * 1e3'

.save i(vdd) i(vclock_supply) i(vbias_supply) i(vs1_supply) i(vs2_supply) i(vs3_supply)
+ i(vs4_supply) i(vs5_supply) i(vs6_supply) i(vs7_supply) i(vs8_supply) i(vbe_supply)
.tran {period / 125} {12 * period}
.end
