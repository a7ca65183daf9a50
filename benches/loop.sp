loop bench
* -----------------------------------------------------------------------------
* loop.sp : opamp, common-mode and gnd1 loop gains of stages one and eight
* -----------------------------------------------------------------------------
* Four networks: stage one amplifying into stage two (n1), stage one
* resetting while stage two amplifies (n2), and stage eight in the same two
* states against the back end (n3, n4).  Each stage under test is wired as in
* stage.spice with three loops opened for injection: at the opamp inputs
* (differential), at the opamp's CM control input and at the gnd1 buffer's
* shunt drain, each read by voltage and current injection combined.  The DC
* point of a floating summing node comes from a 1 GH bench inductor to the
* level that it holds in the transient, vgnd1 - (VDD/2 - vgnd1) (Cs - Cf) /
* (Cs + Cf + C + 3/4 C + Cp), with Cs - Cf = 0.6 pF of 3.1 pF.  Junction
* leakage moved the node by 60 mV through 1 Tohm at tt and by 0.9 V through
* 1 Gohm at ss_hot; the inductor holds the level and is 6 Tohm at 1 kHz.

.include spice/stage.spice
.include spice/backend.spice

.param sum_level = {vgnd1 - (vdd / 2 - vgnd1) * 0.6 / 3.1}

* stage with its loops opened
.subckt opened vinp vinn outp outn fp fn rp rn cmc_op cmc_amp g1 shunt
+ smp_adv smp_del amp_adv amp_del ib vgnd1 vdd vss
xcore   vinp vinn rp rn fp fn outp outn hi_p hi_n lo_p lo_n cmc_amp cmc_op g1 shunt
+       top_p top_n op_tail cm_tail
+       s3 s4 s5 own opposite refc_p ref34_p refc_n ref34_n threshold cmp_reset
+       smp_del ib vgnd1 vdd vss stage_core
xhi     hi_p hi_n cmp_clk hi_q hi_qb hi_up_b hi_down_b vdd vss comparator
xlo     lo_p lo_n cmp_clk lo_q lo_qb lo_up_b lo_down_b vdd vss comparator
xlogic  smp_adv smp_del amp_adv amp_del hi_qb hi_up_b lo_qb lo_up_b lo_down_b
+       s3 s4 s5 own opposite refc_p ref34_p refc_n ref34_n threshold cmp_reset cmp_clk
+       t_hi t_lo vdd vss lo_q stage_logic
* In an amplify phase the decode reads the set-reset latches behind the
* comparators.  An operating point leaves a bare latch at its metastable
* point, 0.73 V on both outputs, with both steering switches on, and
* 100 Mohm pulls did not move it.  These bench-only 1 kohm pulls set each
* latch to the middle decision (high comparator down, low comparator up),
* which a zero input gives.  The latch outputs drive logic gates only.
rlean_hq  hi_q  vss 1k
rlean_hqb hi_qb vdd 1k
rlean_lq  lo_q  vdd 1k
rlean_lqb lo_qb vss 1k
.ends opened

* supply, reference, bias and static phases
vdd vdd 0 {vdd}
vss vss 0 0
vref vgnd1_source 0 {vgnd1}
rref vgnd1_source vgnd1 100
iref vdd ibias 10u
vnarrow narrow 0 {narrow * vdd}
vlevel level 0 {sum_level}
vmid mid_source 0 {vdd / 2}
xbias ibias narrow ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 vdd vss bias
vsink7 vdd ib7 0.8
vsink8 vdd ib8 0.8

* driver levels through 200 ohm: vgnd1 for a stage amplifying, VDD/2 for one resetting
rin1p vgnd1 in1p 200
rin1n vgnd1 in1n 200
rin2p mid_source in2p 200
rin2n mid_source in2n 200
rin3p vgnd1 in3p 200
rin3n vgnd1 in3n 200
rin4p mid_source in4p 200
rin4n mid_source in4n 200

* n1: stage one amplifying, stage two sampling
xd1 in1p in1n o1p o1n f1p f1n r1p r1n co1 ca1 g1_1 sh1 0 0 vdd vdd ib1 vgnd1 vdd vss opened
xl1 o1n o1p l1p l1n u1 u0 vdd vdd 0 0 ib5 vgnd1 vdd vss stage
lh1p f1p level 1e9
lh1n f1n level 1e9

* n2: stage one resetting, stage two amplifying
xd2 in2p in2n o2p o2n f2p f2n r2p r2n co2 ca2 g1_2 sh2 vdd vdd 0 0 ib2 vgnd1 vdd vss opened
xl2 o2n o2p l2p l2n m2p m2n m2p m2n lc2 lc2 lg2 lg2 0 0 vdd vdd ib6 vgnd1 vdd vss opened
lh2p m2p level 1e9
lh2n m2n level 1e9

* n3: stage eight amplifying, back end sampling
xd3 in3p in3n o3p o3n f3p f3n r3p r3n co3 ca3 g1_3 sh3 0 0 vdd vdd ib3 vgnd1 vdd vss opened
xl3 o3n o3p b32 b31 b30 vdd vdd 0 0 vgnd1 vdd vss backend
lh3p f3p level 1e9
lh3n f3n level 1e9

* n4: stage eight resetting, back end in its amplify phase
xd4 in4p in4n o4p o4n f4p f4n r4p r4n co4 ca4 g1_4 sh4 vdd vdd 0 0 ib4 vgnd1 vdd vss opened
xl4 o4n o4p b42 b41 b40 0 0 vdd vdd vgnd1 vdd vss backend

* The operating point can settle in a second state with every output near
* 0.46 V and S5 open (ss_hot).  ngspice tries dynamic gmin stepping first
* and source stepping after it, which powers the circuit up as a ramp
* would, and these starting values lead both to the working state.  Either
* one alone failed at some corner on the extracted core, and ngspice then
* fell back to a transient operating point 175 to 380 mV away.
.option itl1 = 1000 srcsteps = 100
.nodeset v(o1p) = {vdd / 2} v(o1n) = {vdd / 2} v(o3p) = {vdd / 2} v(o3n) = {vdd / 2}
.nodeset v(o2p) = {vgnd1} v(o2n) = {vgnd1} v(o4p) = {vgnd1} v(o4n) = {vgnd1}
.nodeset v(f1p) = {sum_level} v(f1n) = {sum_level} v(f3p) = {sum_level} v(f3n) = {sum_level}
.nodeset v(f2p) = {vgnd1} v(f2n) = {vgnd1} v(f4p) = {vgnd1} v(f4n) = {vgnd1}

* injection: differential at the opamp inputs, CM at cmc, gnd1 at the shunt
vdp1 r1p f1p dc 0 ac 0.5
vdn1 r1n f1n dc 0 ac -0.5
vdp2 r2p f2p dc 0 ac 0.5
vdn2 r2n f2n dc 0 ac -0.5
vdp3 r3p f3p dc 0 ac 0.5
vdn3 r3n f3n dc 0 ac -0.5
vdp4 r4p f4p dc 0 ac 0.5
vdn4 r4n f4n dc 0 ac -0.5
iip1 0 f1p dc 0 ac 0
iin1 0 f1n dc 0 ac 0
iip2 0 f2p dc 0 ac 0
iin2 0 f2n dc 0 ac 0
iip3 0 f3p dc 0 ac 0
iin3 0 f3n dc 0 ac 0
iip4 0 f4p dc 0 ac 0
iin4 0 f4n dc 0 ac 0
vc1 co1 ca1 dc 0 ac 0
vc2 co2 ca2 dc 0 ac 0
vc3 co3 ca3 dc 0 ac 0
vc4 co4 ca4 dc 0 ac 0
ic1 0 co1 dc 0 ac 0
ic2 0 co2 dc 0 ac 0
ic3 0 co3 dc 0 ac 0
ic4 0 co4 dc 0 ac 0
vg1 g1_1 sh1 dc 0 ac 0
vg2 g1_2 sh2 dc 0 ac 0
vg3 g1_3 sh3 dc 0 ac 0
vg4 g1_4 sh4 dc 0 ac 0
ig1 0 g1_1 dc 0 ac 0
ig2 0 g1_2 dc 0 ac 0
ig3 0 g1_3 dc 0 ac 0
ig4 0 g1_4 dc 0 ac 0

.control
op
let out_cm_amplify = (v(o1p) + v(o1n)) / 2
let out_cm_reset = (v(o2p) + v(o2n)) / 2
let sum_amplify = (v(f1p) + v(f1n)) / 2
let sum_reset = (v(f2p) + v(f2n)) / 2
let cmc_amplify = v(co1)
let cmc_reset = v(co2)
let opamp_tail_amplify = v(vdd) - v(xd1.op_tail)
let opamp_tail_reset = v(vdd) - v(xd2.op_tail)
let cmamp_tail_amplify = v(vdd) - v(xd1.cm_tail)
let cmamp_tail_reset = v(vdd) - v(xd2.cm_tail)
echo "dc_out_cm_amplify_v = $&out_cm_amplify"
echo "dc_out_cm_reset_v = $&out_cm_reset"
echo "dc_sum_amplify_v = $&sum_amplify"
echo "dc_sum_reset_v = $&sum_reset"
echo "dc_cmc_amplify_v = $&cmc_amplify"
echo "dc_cmc_reset_v = $&cmc_reset"
echo "opamp_tail_vds_amplify_v = $&opamp_tail_amplify"
echo "opamp_tail_vds_reset_v = $&opamp_tail_reset"
echo "cmamp_tail_vds_amplify_v = $&cmamp_tail_amplify"
echo "cmamp_tail_vds_reset_v = $&cmamp_tail_reset"

* The margins hold only at the transient's own levels.  A failed operating
* point falls back to a transient one that can sit elsewhere, so the largest
* distance from those levels is a figure of its own.
let dc_distance = vector(6)
let dc_distance[0] = abs((v(f1p) + v(f1n)) / 2 - v(level))
let dc_distance[1] = abs((v(f3p) + v(f3n)) / 2 - v(level))
let dc_distance[2] = abs((v(o1p) + v(o1n)) / 2 - v(mid_source))
let dc_distance[3] = abs((v(o3p) + v(o3n)) / 2 - v(mid_source))
let dc_distance[4] = abs((v(o2p) + v(o2n)) / 2 - v(vgnd1_source))
let dc_distance[5] = abs((v(o4p) + v(o4n)) / 2 - v(vgnd1_source))
let dc_point_error = 1e3 * vecmax(dc_distance)
echo "dc_point_error_mv = $&dc_point_error"

* differential loops, voltage then current injection
* In a reset network S5 drives the summing node back from the opamp's own
* output, so the return side is not a high impedance and a voltage reading
* alone overstates the margin (by 14 deg in stage eight's reset network).
* The DC loop gain stays the voltage reading at 1 kHz, which is the lower
* of the two by about 2 dB in the amplify networks.
ac dec 20 1e3 3e9
let dv1 = -(v(r1p) - v(r1n)) / (v(f1p) - v(f1n))
let dv2 = -(v(r2p) - v(r2n)) / (v(f2p) - v(f2n))
let dv3 = -(v(r3p) - v(r3n)) / (v(f3p) - v(f3n))
let dv4 = -(v(r4p) - v(r4n)) / (v(f4p) - v(f4n))
alter vdp1 acmag = 0
alter vdn1 acmag = 0
alter iip1 acmag = 0.5
alter iin1 acmag = -0.5
alter vdp2 acmag = 0
alter vdn2 acmag = 0
alter iip2 acmag = 0.5
alter iin2 acmag = -0.5
alter vdp3 acmag = 0
alter vdn3 acmag = 0
alter iip3 acmag = 0.5
alter iin3 acmag = -0.5
alter vdp4 acmag = 0
alter vdn4 acmag = 0
alter iip4 acmag = 0.5
alter iin4 acmag = -0.5
ac dec 20 1e3 3e9
let di1 = -(i(vdp1) - i(vdn1)) / (1 + i(vdp1) - i(vdn1))
let t1 = (ac1.dv1 * di1 - 1) / (ac1.dv1 + di1 + 2)
let m1 = db(t1)
let gv1 = db(ac1.dv1)
let p1 = 180 / pi * cph(t1)
meas ac opamp_gain_n1 find gv1 at = 1e3
meas ac opamp_cross_n1 when m1 = 0
meas ac opamp_lag_n1 find p1 at = opamp_cross_n1
let opamp_pm_n1 = 180 + opamp_lag_n1 - 360 * floor((opamp_lag_n1 + 360) / 360)
echo "opamp_pm_n1 = $&opamp_pm_n1"
echo "opamp_gain_n1 = $&opamp_gain_n1"
echo "opamp_cross_n1 = $&opamp_cross_n1"
let di2 = -(i(vdp2) - i(vdn2)) / (1 + i(vdp2) - i(vdn2))
let t2 = (ac1.dv2 * di2 - 1) / (ac1.dv2 + di2 + 2)
let m2 = db(t2)
let gv2 = db(ac1.dv2)
let p2 = 180 / pi * cph(t2)
meas ac opamp_gain_n2 find gv2 at = 1e3
meas ac opamp_cross_n2 when m2 = 0
meas ac opamp_lag_n2 find p2 at = opamp_cross_n2
let opamp_pm_n2 = 180 + opamp_lag_n2 - 360 * floor((opamp_lag_n2 + 360) / 360)
echo "opamp_pm_n2 = $&opamp_pm_n2"
echo "opamp_gain_n2 = $&opamp_gain_n2"
echo "opamp_cross_n2 = $&opamp_cross_n2"
let di3 = -(i(vdp3) - i(vdn3)) / (1 + i(vdp3) - i(vdn3))
let t3 = (ac1.dv3 * di3 - 1) / (ac1.dv3 + di3 + 2)
let m3 = db(t3)
let gv3 = db(ac1.dv3)
let p3 = 180 / pi * cph(t3)
meas ac opamp_gain_n3 find gv3 at = 1e3
meas ac opamp_cross_n3 when m3 = 0
meas ac opamp_lag_n3 find p3 at = opamp_cross_n3
let opamp_pm_n3 = 180 + opamp_lag_n3 - 360 * floor((opamp_lag_n3 + 360) / 360)
echo "opamp_pm_n3 = $&opamp_pm_n3"
echo "opamp_gain_n3 = $&opamp_gain_n3"
echo "opamp_cross_n3 = $&opamp_cross_n3"
let di4 = -(i(vdp4) - i(vdn4)) / (1 + i(vdp4) - i(vdn4))
let t4 = (ac1.dv4 * di4 - 1) / (ac1.dv4 + di4 + 2)
let m4 = db(t4)
let gv4 = db(ac1.dv4)
let p4 = 180 / pi * cph(t4)
meas ac opamp_gain_n4 find gv4 at = 1e3
meas ac opamp_cross_n4 when m4 = 0
meas ac opamp_lag_n4 find p4 at = opamp_cross_n4
let opamp_pm_n4 = 180 + opamp_lag_n4 - 360 * floor((opamp_lag_n4 + 360) / 360)
echo "opamp_pm_n4 = $&opamp_pm_n4"
echo "opamp_gain_n4 = $&opamp_gain_n4"
echo "opamp_cross_n4 = $&opamp_cross_n4"

* common-mode loops, voltage then current injection
alter iip1 acmag = 0
alter iin1 acmag = 0
alter vc1 acmag = 1
alter iip2 acmag = 0
alter iin2 acmag = 0
alter vc2 acmag = 1
alter iip3 acmag = 0
alter iin3 acmag = 0
alter vc3 acmag = 1
alter iip4 acmag = 0
alter iin4 acmag = 0
alter vc4 acmag = 1
ac dec 20 1e3 3e9
let cv1 = -v(ca1) / v(co1)
let cv2 = -v(ca2) / v(co2)
let cv3 = -v(ca3) / v(co3)
let cv4 = -v(ca4) / v(co4)
alter vc1 acmag = 0
alter ic1 acmag = 1
alter vc2 acmag = 0
alter ic2 acmag = 1
alter vc3 acmag = 0
alter ic3 acmag = 1
alter vc4 acmag = 0
alter ic4 acmag = 1
ac dec 20 1e3 3e9
let ci1 = i(vc1) / (1 - i(vc1))
let c1 = (ac3.cv1 * ci1 - 1) / (ac3.cv1 + ci1 + 2)
let cm1 = db(c1)
let cp1 = 180 / pi * cph(c1)
meas ac cm_cross_n1 when cm1 = 0
meas ac cm_lag_n1 find cp1 at = cm_cross_n1
let cm_pm_n1 = 180 + cm_lag_n1 - 360 * floor((cm_lag_n1 + 360) / 360)
echo "cm_pm_n1 = $&cm_pm_n1"
let ci2 = i(vc2) / (1 - i(vc2))
let c2 = (ac3.cv2 * ci2 - 1) / (ac3.cv2 + ci2 + 2)
let cm2 = db(c2)
let cp2 = 180 / pi * cph(c2)
meas ac cm_cross_n2 when cm2 = 0
meas ac cm_lag_n2 find cp2 at = cm_cross_n2
let cm_pm_n2 = 180 + cm_lag_n2 - 360 * floor((cm_lag_n2 + 360) / 360)
echo "cm_pm_n2 = $&cm_pm_n2"
let ci3 = i(vc3) / (1 - i(vc3))
let c3 = (ac3.cv3 * ci3 - 1) / (ac3.cv3 + ci3 + 2)
let cm3 = db(c3)
let cp3 = 180 / pi * cph(c3)
meas ac cm_cross_n3 when cm3 = 0
meas ac cm_lag_n3 find cp3 at = cm_cross_n3
let cm_pm_n3 = 180 + cm_lag_n3 - 360 * floor((cm_lag_n3 + 360) / 360)
echo "cm_pm_n3 = $&cm_pm_n3"
let ci4 = i(vc4) / (1 - i(vc4))
let c4 = (ac3.cv4 * ci4 - 1) / (ac3.cv4 + ci4 + 2)
let cm4 = db(c4)
let cp4 = 180 / pi * cph(c4)
meas ac cm_cross_n4 when cm4 = 0
meas ac cm_lag_n4 find cp4 at = cm_cross_n4
let cm_pm_n4 = 180 + cm_lag_n4 - 360 * floor((cm_lag_n4 + 360) / 360)
echo "cm_pm_n4 = $&cm_pm_n4"

* gnd1 loops, voltage then current injection
alter ic1 acmag = 0
alter vg1 acmag = 1
alter ic2 acmag = 0
alter vg2 acmag = 1
alter ic3 acmag = 0
alter vg3 acmag = 1
alter ic4 acmag = 0
alter vg4 acmag = 1
ac dec 20 1e3 3e9
let gv1 = -v(sh1) / v(g1_1)
let gv2 = -v(sh2) / v(g1_2)
let gv3 = -v(sh3) / v(g1_3)
let gv4 = -v(sh4) / v(g1_4)
alter vg1 acmag = 0
alter ig1 acmag = 1
alter vg2 acmag = 0
alter ig2 acmag = 1
alter vg3 acmag = 0
alter ig3 acmag = 1
alter vg4 acmag = 0
alter ig4 acmag = 1
ac dec 20 1e3 3e9
let gi1 = i(vg1) / (1 - i(vg1))
let g1 = (ac5.gv1 * gi1 - 1) / (ac5.gv1 + gi1 + 2)
let gm1 = db(g1)
let gp1 = 180 / pi * cph(g1)
meas ac gnd1_cross_n1 when gm1 = 0
meas ac gnd1_lag_n1 find gp1 at = gnd1_cross_n1
let gnd1_pm_n1 = 180 + gnd1_lag_n1 - 360 * floor((gnd1_lag_n1 + 360) / 360)
echo "gnd1_pm_n1 = $&gnd1_pm_n1"
let gi2 = i(vg2) / (1 - i(vg2))
let g2 = (ac5.gv2 * gi2 - 1) / (ac5.gv2 + gi2 + 2)
let gm2 = db(g2)
let gp2 = 180 / pi * cph(g2)
meas ac gnd1_cross_n2 when gm2 = 0
meas ac gnd1_lag_n2 find gp2 at = gnd1_cross_n2
let gnd1_pm_n2 = 180 + gnd1_lag_n2 - 360 * floor((gnd1_lag_n2 + 360) / 360)
echo "gnd1_pm_n2 = $&gnd1_pm_n2"
let gi3 = i(vg3) / (1 - i(vg3))
let g3 = (ac5.gv3 * gi3 - 1) / (ac5.gv3 + gi3 + 2)
let gm3 = db(g3)
let gp3 = 180 / pi * cph(g3)
meas ac gnd1_cross_n3 when gm3 = 0
meas ac gnd1_lag_n3 find gp3 at = gnd1_cross_n3
let gnd1_pm_n3 = 180 + gnd1_lag_n3 - 360 * floor((gnd1_lag_n3 + 360) / 360)
echo "gnd1_pm_n3 = $&gnd1_pm_n3"
let gi4 = i(vg4) / (1 - i(vg4))
let g4 = (ac5.gv4 * gi4 - 1) / (ac5.gv4 + gi4 + 2)
let gm4 = db(g4)
let gp4 = 180 / pi * cph(g4)
meas ac gnd1_cross_n4 when gm4 = 0
meas ac gnd1_lag_n4 find gp4 at = gnd1_cross_n4
let gnd1_pm_n4 = 180 + gnd1_lag_n4 - 360 * floor((gnd1_lag_n4 + 360) / 360)
echo "gnd1_pm_n4 = $&gnd1_pm_n4"

* worst of the networks; loop gain from the amplify networks n1 and n3.
* Each margin is 180 degrees plus the phase at crossover, the phase taken
* within one turn of zero, since cph can start a turn away.
let margins = vector(4)
let margins[0] = ac2.opamp_pm_n1
let margins[1] = ac2.opamp_pm_n2
let margins[2] = ac2.opamp_pm_n3
let margins[3] = ac2.opamp_pm_n4
let opamp_pm_deg = vecmin(margins)
let margins[0] = ac4.cm_pm_n1
let margins[1] = ac4.cm_pm_n2
let margins[2] = ac4.cm_pm_n3
let margins[3] = ac4.cm_pm_n4
let cm_pm_deg = vecmin(margins)
let margins[0] = ac6.gnd1_pm_n1
let margins[1] = ac6.gnd1_pm_n2
let margins[2] = ac6.gnd1_pm_n3
let margins[3] = ac6.gnd1_pm_n4
let gnd1_pm_deg = vecmin(margins)
let gains = vector(2)
let gains[0] = ac2.opamp_gain_n1
let gains[1] = ac2.opamp_gain_n3
let opamp_loop_gain_db = vecmin(gains)
echo "opamp_pm_deg = $&opamp_pm_deg"
echo "cm_pm_deg = $&cm_pm_deg"
echo "gnd1_pm_deg = $&gnd1_pm_deg"
echo "opamp_loop_gain_db = $&opamp_loop_gain_db"
.endc
.end
