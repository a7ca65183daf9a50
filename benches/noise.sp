noise bench
* -----------------------------------------------------------------------------
* noise.sp : stage-one opamp noise in amplification and the unit capacitance
* -----------------------------------------------------------------------------
* Stage one sits in its amplify state on static phases, its input held at
* vgnd1 as the previous stage holds it, loaded by stage two in its sample
* state.  ngspice's devices are silent in a transient, so the opamp term is
* the differential output noise of .noise integrated from 1 kHz to 10 GHz,
* an estimate of what the amplify phase samples.  The kT/C terms of S3 and S5
* are added by measure/noise_post.tcl from the unit capacitance read here at
* the corner.  Bench resistors are noiseless, and the floating summing nodes
* take their DC level through 1 GH bench inductors.  The summary point of
* .noise makes ngspice keep each device's integrated noise.

.include spice/stage.spice

.param sum_level = {vgnd1 - (vdd / 2 - vgnd1) * 0.6 / 3.1}

* supply, reference, bias and static phases
vdd vdd 0 {vdd}
vss vss 0 0
vref vgnd1_source 0 {vgnd1}
rref vgnd1_source vgnd1 100 noisy=0
iref vdd ibias 10u
vnarrow narrow 0 {narrow * vdd}
vlevel level 0 {sum_level}
xbias ibias narrow ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 vdd vss bias
vsink3 vdd ib3 0.8
vsink4 vdd ib4 0.8
vsink5 vdd ib5 0.8
vsink6 vdd ib6 0.8
vsink7 vdd ib7 0.8
vsink8 vdd ib8 0.8

* previous stage in reset, holding vgnd1
vin drive vgnd1 dc 0 ac 1
rinp drive inp 200 noisy=0
rinn vgnd1 inn 200 noisy=0

xs1 inp inn o1p o1n t1 t0 0 0 vdd vdd ib1 vgnd1 vdd vss stage
xs2 o1n o1p o2p o2n u1 u0 vdd vdd 0 0 ib2 vgnd1 vdd vss stage
lhp xs1.inp level 1e9
lhn xs1.inn level 1e9

* In amplification the decode reads the set-reset latches behind stage
* one's comparators, and an operating point leaves a bare latch at its
* metastable point with both steering switches on.  Bench-only noiseless
* 1 kohm pulls set each latch to the middle decision (high comparator down,
* low comparator up), which a zero input gives.
rlean_hq  xs1.hi_q  vss 1k noisy=0
rlean_hqb xs1.hi_qb vdd 1k noisy=0
rlean_lq  xs1.lo_q  vdd 1k noisy=0
rlean_lqb xs1.lo_qb vss 1k noisy=0

* one capacitor unit, read at 1 MHz
vunit unit 0 dc 0 ac 1
xunit unit 0 sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
bkelvin kelvin 0 v = temper + 273.15

.control
op
let kelvin = v(kelvin)
echo "kelvin $&kelvin" > noise_values.txt
ac lin 1 1e6 1e6
let unit_cap = mag(i(vunit)) / (2 * pi * 1e6)
echo "unit_cap $&unit_cap" >> noise_values.txt
noise v(o1p, o1n) vin dec 20 1e3 1e10 1
setplot noise2
let output_rms = onoise_total
echo "output_rms $&output_rms" >> noise_values.txt
* integrated output noise of every device, ranked by noise_post.tcl
print all > noise_devices.txt
.endc
.end
