cmsweep bench
* -----------------------------------------------------------------------------
* cmsweep.sp : common-mode loop sign over the whole output range
* -----------------------------------------------------------------------------
* The opamp outputs are forced together from 0 to VDD.  In the amplify wiring
* the inputs sit at the summing-node level and rst is low; in the reset
* wiring each output is tied to its own input and rst is high.  The current
* that the opamp drives back into the forcing source must cross zero exactly
* once, pulling the outputs towards VDD/2 or vgnd1 from both ends.

.param sum_level = {vgnd1 - (vdd / 2 - vgnd1) * 0.6 / 3.1}

vdd vdd 0 {vdd}
vref vgnd1 0 {vgnd1}
vhigh high 0 {vdd}
vlevel level 0 {sum_level}
vforce forced 0 0
iba iba 0 20u
ibr ibr 0 20u

* amplify wiring
xamp level level oa ob ca iba vbpa vdd 0 tail_amp opamp
xcma oa ob ca 0 vgnd1 vbpa vdd 0 tail_cma cmamp
vfa oa forced 0
vfb ob forced 0

* reset wiring
xrst orb ora ora orb cr ibr vbpr vdd 0 tail_rst opamp
xcmr ora orb cr high vgnd1 vbpr vdd 0 tail_cmr cmamp
vra ora forced 0
vrb orb forced 0

.dc vforce 0 {vdd} 0.005
.control
run
let restore_amplify = 1e3 * (i(vfa) + i(vfb))
let restore_reset = 1e3 * (i(vra) + i(vrb))
let count = length(restore_amplify)
let early = restore_amplify[0, count - 2]
let late = restore_amplify[1, count - 1]
let flips = mean((early * late) lt 0) * (count - 1)
echo "cm_crossings_amplify = $&flips"
let early = restore_reset[0, count - 2]
let late = restore_reset[1, count - 1]
let flips = mean((early * late) lt 0) * (count - 1)
echo "cm_crossings_reset = $&flips"
meas dc cm_level_amplify_v when restore_amplify = 0 cross = 1
meas dc cm_level_reset_v when restore_reset = 0 cross = 1
let low = restore_amplify[0]
echo "restore_amplify_low_ma = $&low"
let low = restore_reset[0]
echo "restore_reset_low_ma = $&low"
let high = restore_amplify[count - 1]
echo "restore_amplify_high_ma = $&high"
let high = restore_reset[count - 1]
echo "restore_reset_high_ma = $&high"
let tail_amplify = v(vdd) - v(tail_cma)
let tail_reset = v(vdd) - v(tail_cmr)
let least = vecmin(tail_amplify)
echo "cmamp_tail_vds_min_amplify_v = $&least"
let least = vecmin(tail_reset)
echo "cmamp_tail_vds_min_reset_v = $&least"
.endc
.end
