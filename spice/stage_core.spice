* -----------------------------------------------------------------------------
* stage_core.spice : drawn core of a pipeline stage
* -----------------------------------------------------------------------------

* The three loop breaks are port pairs that the level above joins: sum_p/n
* with amp_inp/n, cm_out with cm_in, and g1 with g1_shunt.  top_p/n, op_tail
* and cm_tail are ports only so that benches can probe them on the
* extracted cell.

.subckt stage_core vinp vinn sum_p sum_n amp_inp amp_inn outp outn
+ hi_p hi_n lo_p lo_n cm_out cm_in g1 g1_shunt top_p top_n op_tail cm_tail
+ s3 s4 s5 own opposite refc_p ref34_p refc_n ref34_n threshold cmp_reset
+ smp_del ib vgnd1 vdd vss

xmdac   vinp vinn sum_p sum_n outp outn hi_p hi_n lo_p lo_n g1
+       s3 s4 s5 own opposite refc_p ref34_p refc_n ref34_n threshold cmp_reset
+       vdd vss top_p top_n                                                      mdac
xopamp  amp_inp amp_inn outp outn cm_in ib vbp vdd vss op_tail                   opamp
xcmamp  outp outn cm_out smp_del vgnd1 vbp vdd vss cm_tail                       cmamp
xgnd1   vgnd1 g1 g1_shunt vbp vdd vss                                            gnd1_buffer

.ends stage_core
