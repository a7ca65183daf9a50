power bench
* -----------------------------------------------------------------------------
* power.sp : supply power of the converter over 8 conversions
* -----------------------------------------------------------------------------

.include spice/stage.spice
.include spice/backend.spice
.include spice/adc.spice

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

xadc vinp vinn clk narrow ibias vgnd1 trk
+ t1_1 t1_0 t2_1 t2_0 t3_1 t3_0 t4_1 t4_0 t5_1 t5_0 t6_1 t6_0 t7_1 t7_0 t8_1 t8_0
+ t9_2 t9_1 t9_0 vdd vss adc

* supply current over 8 conversions after 4 cycles of settling
.meas tran supply_a avg i(vdd) from={4 * period} to={12 * period}
.meas tran power_mw param = '-supply_a * vdd * 1e3'

* Default sparse solver: KLU took 3.6 times as long on the narrow run.
.save i(vdd)
.tran {period / 125} {12 * period}
.end
