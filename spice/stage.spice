* -----------------------------------------------------------------------------
* stage.spice : 1.5-bit opamp-reset pipeline stage
* -----------------------------------------------------------------------------

.subckt stage vinp vinn outp outn t_hi t_lo smp_adv smp_del amp_adv amp_del ib vgnd1 vdd vss

* residue path, loop breaks joined
xcore   vinp vinn inp inn inp inn outp outn hi_p hi_n lo_p lo_n cmc cmc g1 g1
+       top_p top_n op_tail cm_tail
+       s3 s4 s5 own opposite refc_p ref34_p refc_n ref34_n threshold cmp_reset
+       smp_del ib vgnd1 vdd vss                                                 stage_core

* decision
xhi     hi_p hi_n cmp_clk hi_q hi_qb hi_up_b hi_down_b vdd vss                   comparator
xlo     lo_p lo_n cmp_clk lo_q lo_qb lo_up_b lo_down_b vdd vss                   comparator
xlogic  smp_adv smp_del amp_adv amp_del hi_qb hi_up_b lo_qb lo_up_b lo_down_b
+       s3 s4 s5 own opposite refc_p ref34_p refc_n ref34_n threshold cmp_reset cmp_clk
+       t_hi t_lo vdd vss lo_q                                                   stage_logic

.ends stage
