* -----------------------------------------------------------------------------
* adc.spice : potlowrail converter, eight stages and back end
* -----------------------------------------------------------------------------
* Each stage inverts its residue, so its outputs cross into the next stage.
* Odd stages and the back end sample in A and amplify in B, even stages the
* reverse.

.subckt adc vinp vinn clk narrow ibias vgnd1 trk
+ t1_1 t1_0 t2_1 t2_0 t3_1 t3_0 t4_1 t4_0 t5_1 t5_0 t6_1 t6_0 t7_1 t7_0 t8_1 t8_0
+ t9_2 t9_1 t9_0 vdd vss

* clocks and bias
xclock clk ph_aa ph_a ph_ba ph_b trk vdd vss clockgen
xbias ibias narrow ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 vdd vss bias

* stages    in          out       decisions   sample       amplify
xs1 vinp vinn o1p o1n t1_1 t1_0 ph_aa ph_a ph_ba ph_b ib1 vgnd1 vdd vss stage
xs2 o1n  o1p  o2p o2n t2_1 t2_0 ph_ba ph_b ph_aa ph_a ib2 vgnd1 vdd vss stage
xs3 o2n  o2p  o3p o3n t3_1 t3_0 ph_aa ph_a ph_ba ph_b ib3 vgnd1 vdd vss stage
xs4 o3n  o3p  o4p o4n t4_1 t4_0 ph_ba ph_b ph_aa ph_a ib4 vgnd1 vdd vss stage
xs5 o4n  o4p  o5p o5n t5_1 t5_0 ph_aa ph_a ph_ba ph_b ib5 vgnd1 vdd vss stage
xs6 o5n  o5p  o6p o6n t6_1 t6_0 ph_ba ph_b ph_aa ph_a ib6 vgnd1 vdd vss stage
xs7 o6n  o6p  o7p o7n t7_1 t7_0 ph_aa ph_a ph_ba ph_b ib7 vgnd1 vdd vss stage
xs8 o7n  o7p  o8p o8n t8_1 t8_0 ph_ba ph_b ph_aa ph_a ib8 vgnd1 vdd vss stage

* back end
xbe o8n o8p t9_2 t9_1 t9_0 ph_aa ph_a ph_ba ph_b vgnd1 vdd vss backend

.ends adc
