* -----------------------------------------------------------------------------
* backend.spice : 2-bit flash back end
* -----------------------------------------------------------------------------
* The comparator nodes reset straight to vgnd1, so the back end has no bias.

.subckt backend vinp vinn t2 t1 t0 smp_adv smp_del amp_adv amp_del vgnd1 vdd vss

xflash  vinp vinn c2_p c2_n c1_p c1_n c0_p c0_n smp_adv amp_adv amp_del cmp_clk
+       q2_b q1_b q0_b t2 t1 t0 vgnd1 vdd vss                                    flash
xc2     c2_p c2_n cmp_clk q2 q2_b up2_b down2_b vdd vss                          comparator
xc1     c1_p c1_n cmp_clk q1 q1_b up1_b down1_b vdd vss                          comparator
xc0     c0_p c0_n cmp_clk q0 q0_b up0_b down0_b vdd vss                          comparator

.ends backend
