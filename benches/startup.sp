startup bench
* -----------------------------------------------------------------------------
* startup.sp : converter start-up from a supply ramp and from held outputs
* -----------------------------------------------------------------------------
* The first run ramps the supply over 1 us from zero.  The second starts on a
* settled supply with every stage output and opamp input held at vdd by bench
* switches, released at 300 ns.  The start marker rises at the ramp's end or
* at the release.

.include spice/stage.spice
.include spice/backend.spice
.include spice/adc.spice

.param period  = {narrow > 0.5 ? 500n : 125n}
.param held    = 0
.param ramp    = 1u
.param release = 300n
.param start   = {held > 0.5 ? release : ramp}
.param stop    = {start + 10 * period}

* supply, reference and bias
vdd vdd 0 pwl(0 {held * vdd} {ramp} {vdd})
vss vss 0 0
vref vgnd1_source 0 {vgnd1}
rref vgnd1_source vgnd1 100
iref vdd ibias 10u
vnarrow narrow_source 0 {narrow * vdd}
rnarrow narrow_source narrow 1k
vstart start 0 pwl(0 0 {start} 0 {start + 1n} {vdd})

* clock through 50 ohm with 0.5 ns edges
vclk clk_source 0 pulse(0 {vdd} {period / 2} 0.5n 0.5n {period / 2 - 0.5n} {period})
rclk clk_source clk 50

* driver at mid-scale
bdrvp drvp 0 v = {vgnd1} + (v(vdd) / 2 - {vgnd1}) * 0.5 * (1 + tanh(20 * (v(trk) - v(vdd) / 2)))
rdrvp drvp vinp 200
rdrvn drvp vinn 200

xadc vinp vinn clk narrow ibias vgnd1 trk
+ t1_1 t1_0 t2_1 t2_0 t3_1 t3_0 t4_1 t4_0 t5_1 t5_0 t6_1 t6_0 t7_1 t7_0 t8_1 t8_0
+ t9_2 t9_1 t9_0 vdd vss adc

* hold switches, closed only in the second run
.model hold_switch sw vt = {vdd / 2} vh = 0.1 ron = 10 roff = 1e12
vhold hold 0 pwl(0 {held * vdd} {release} {held * vdd} {release + 1n} 0)
shold_o1p xadc.o1p vdd hold 0 hold_switch
shold_i1p xadc.xs1.inp vdd hold 0 hold_switch
shold_o1n xadc.o1n vdd hold 0 hold_switch
shold_i1n xadc.xs1.inn vdd hold 0 hold_switch
shold_o2p xadc.o2p vdd hold 0 hold_switch
shold_i2p xadc.xs2.inp vdd hold 0 hold_switch
shold_o2n xadc.o2n vdd hold 0 hold_switch
shold_i2n xadc.xs2.inn vdd hold 0 hold_switch
shold_o3p xadc.o3p vdd hold 0 hold_switch
shold_i3p xadc.xs3.inp vdd hold 0 hold_switch
shold_o3n xadc.o3n vdd hold 0 hold_switch
shold_i3n xadc.xs3.inn vdd hold 0 hold_switch
shold_o4p xadc.o4p vdd hold 0 hold_switch
shold_i4p xadc.xs4.inp vdd hold 0 hold_switch
shold_o4n xadc.o4n vdd hold 0 hold_switch
shold_i4n xadc.xs4.inn vdd hold 0 hold_switch
shold_o5p xadc.o5p vdd hold 0 hold_switch
shold_i5p xadc.xs5.inp vdd hold 0 hold_switch
shold_o5n xadc.o5n vdd hold 0 hold_switch
shold_i5n xadc.xs5.inn vdd hold 0 hold_switch
shold_o6p xadc.o6p vdd hold 0 hold_switch
shold_i6p xadc.xs6.inp vdd hold 0 hold_switch
shold_o6n xadc.o6n vdd hold 0 hold_switch
shold_i6n xadc.xs6.inn vdd hold 0 hold_switch
shold_o7p xadc.o7p vdd hold 0 hold_switch
shold_i7p xadc.xs7.inp vdd hold 0 hold_switch
shold_o7n xadc.o7n vdd hold 0 hold_switch
shold_i7n xadc.xs7.inn vdd hold 0 hold_switch
shold_o8p xadc.o8p vdd hold 0 hold_switch
shold_i8p xadc.xs8.inp vdd hold 0 hold_switch
shold_o8n xadc.o8n vdd hold 0 hold_switch
shold_i8n xadc.xs8.inn vdd hold 0 hold_switch

.option klu
.control
set wr_singlescale
set wr_vecnames
save v(clk) v(start) v(xadc.o1p) v(xadc.o1n) v(xadc.o2p) v(xadc.o2n) v(xadc.o3p) v(xadc.o3n) v(xadc.o4p) v(xadc.o4n) v(xadc.o5p) v(xadc.o5n) v(xadc.o6p) v(xadc.o6n) v(xadc.o7p) v(xadc.o7n) v(xadc.o8p) v(xadc.o8n)
run
wrdata startup_ramp.txt v(clk) v(start) v(xadc.o1p) v(xadc.o1n) v(xadc.o2p) v(xadc.o2n) v(xadc.o3p) v(xadc.o3n) v(xadc.o4p) v(xadc.o4n) v(xadc.o5p) v(xadc.o5n) v(xadc.o6p) v(xadc.o6n) v(xadc.o7p) v(xadc.o7n) v(xadc.o8p) v(xadc.o8n)
alterparam held = 1
reset
run
wrdata startup_held.txt v(clk) v(start) v(xadc.o1p) v(xadc.o1n) v(xadc.o2p) v(xadc.o2n) v(xadc.o3p) v(xadc.o3n) v(xadc.o4p) v(xadc.o4n) v(xadc.o5p) v(xadc.o5n) v(xadc.o6p) v(xadc.o6n) v(xadc.o7p) v(xadc.o7n) v(xadc.o8p) v(xadc.o8n)
.endc
.tran {period / 125} {stop}
.end
