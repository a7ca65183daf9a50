v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
cmamp.sch : output common-mode sense and error amplifier
------------------------------------------------------------} -400 -640 0 0 0.4 0.4 {}
C {ipin.sym} -360 -480 0 0 {name=p1 lab=outp}
C {ipin.sym} -360 -440 0 0 {name=p2 lab=outn}
C {opin.sym} -360 -400 0 0 {name=p3 lab=cmc}
C {ipin.sym} -360 -360 0 0 {name=p4 lab=rst}
C {ipin.sym} -360 -320 0 0 {name=p5 lab=vgnd1}
C {ipin.sym} -360 -280 0 0 {name=p6 lab=vbp}
C {iopin.sym} -360 -240 0 0 {name=p7 lab=vdd}
C {iopin.sym} -360 -200 0 0 {name=p8 lab=vss}
C {opin.sym} -360 -160 0 0 {name=p9 lab=tail}
T {Output sense divider, k = 1/4} -400 -110 0 0 0.4 0.4 {}
L 4 -400 -88 2000 -88 {}
C {sky130_fd_pr/res_high_po.sym} -400 0 0 0 {name=R1 W=0.35 L=52.86 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -400 -30 0 0 {name=l1 lab=outp}
C {lab_pin.sym} -400 30 0 0 {name=l2 lab=outp_sense_1}
C {lab_pin.sym} -420 0 0 0 {name=l3 lab=vss}
T {identical 50k units set every ratio} -320 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 20 0 0 0 {name=R2 W=0.35 L=52.86 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 20 -30 0 0 {name=l4 lab=outp_sense_1}
C {lab_pin.sym} 20 30 0 0 {name=l5 lab=outp_sense_2}
C {lab_pin.sym} 0 0 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 440 0 0 0 {name=R3 W=0.35 L=52.86 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 440 -30 0 0 {name=l7 lab=outp_sense_2}
C {lab_pin.sym} 440 30 0 0 {name=l8 lab=outp_sense_3}
C {lab_pin.sym} 420 0 0 0 {name=l9 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 860 0 0 0 {name=R4 W=0.35 L=52.86 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 860 -30 0 0 {name=l10 lab=outp_sense_3}
C {lab_pin.sym} 860 30 0 0 {name=l11 lab=outp_sense_4}
C {lab_pin.sym} 840 0 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1280 0 0 0 {name=R5 W=0.35 L=52.86 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1280 -30 0 0 {name=l13 lab=outp_sense_4}
C {lab_pin.sym} 1280 30 0 0 {name=l14 lab=outp_sense_5}
C {lab_pin.sym} 1260 0 0 0 {name=l15 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1700 0 0 0 {name=R6 W=0.35 L=52.86 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1700 -30 0 0 {name=l16 lab=outp_sense_5}
C {lab_pin.sym} 1700 30 0 0 {name=l17 lab=sense}
C {lab_pin.sym} 1680 0 0 0 {name=l18 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -400 300 0 0 {name=R7 W=0.35 L=52.86 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -400 270 0 0 {name=l19 lab=outn}
C {lab_pin.sym} -400 330 0 0 {name=l20 lab=outn_sense_1}
C {lab_pin.sym} -420 300 0 0 {name=l21 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 20 300 0 0 {name=R8 W=0.35 L=52.86 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 20 270 0 0 {name=l22 lab=outn_sense_1}
C {lab_pin.sym} 20 330 0 0 {name=l23 lab=outn_sense_2}
C {lab_pin.sym} 0 300 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 440 300 0 0 {name=R9 W=0.35 L=52.86 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 440 270 0 0 {name=l25 lab=outn_sense_2}
C {lab_pin.sym} 440 330 0 0 {name=l26 lab=outn_sense_3}
C {lab_pin.sym} 420 300 0 0 {name=l27 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 860 300 0 0 {name=R10 W=0.35 L=52.86 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 860 270 0 0 {name=l28 lab=outn_sense_3}
C {lab_pin.sym} 860 330 0 0 {name=l29 lab=outn_sense_4}
C {lab_pin.sym} 840 300 0 0 {name=l30 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1280 300 0 0 {name=R11 W=0.35 L=52.86 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1280 270 0 0 {name=l31 lab=outn_sense_4}
C {lab_pin.sym} 1280 330 0 0 {name=l32 lab=outn_sense_5}
C {lab_pin.sym} 1260 300 0 0 {name=l33 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1700 300 0 0 {name=R12 W=0.35 L=52.86 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1700 270 0 0 {name=l34 lab=outn_sense_5}
C {lab_pin.sym} 1700 330 0 0 {name=l35 lab=sense}
C {lab_pin.sym} 1680 300 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -400 600 0 0 {name=R13 W=0.35 L=52.86 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -400 570 0 0 {name=l37 lab=sense}
C {lab_pin.sym} -400 630 0 0 {name=l38 lab=vss}
C {lab_pin.sym} -420 600 0 0 {name=l39 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 20 600 0 0 {name=C1 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l40 lab=outp}
C {lab_pin.sym} 20 630 0 0 {name=l41 lab=sense}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 600 0 0 {name=C2 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 440 570 0 0 {name=l42 lab=outn}
C {lab_pin.sym} 440 630 0 0 {name=l43 lab=sense}
C {sky130_fd_pr/cap_mim_m3_1.sym} 860 600 0 0 {name=C3 model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
C {lab_pin.sym} 860 570 0 0 {name=l44 lab=sense}
C {lab_pin.sym} 860 630 0 0 {name=l45 lab=vss}
T {with the gate, balances the upper caps} 940 670 0 0 0.2 0.2 {}
T {References} -400 790 0 0 0.4 0.4 {}
L 4 -400 812 2000 812 {}
T {rst high selects vgnd1/4 for reset, rst low selects VDD/8.} 300 792 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} -400 900 0 0 {name=R14 W=0.35 L=52.86 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -400 870 0 0 {name=l46 lab=vdd}
C {lab_pin.sym} -400 930 0 0 {name=l47 lab=vdd_refa_1}
C {lab_pin.sym} -420 900 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 20 900 0 0 {name=R15 W=0.35 L=52.86 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 20 870 0 0 {name=l49 lab=vdd_refa_1}
C {lab_pin.sym} 20 930 0 0 {name=l50 lab=vdd_refa_2}
C {lab_pin.sym} 0 900 0 0 {name=l51 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 440 900 0 0 {name=R16 W=0.35 L=52.86 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 440 870 0 0 {name=l52 lab=vdd_refa_2}
C {lab_pin.sym} 440 930 0 0 {name=l53 lab=vdd_refa_3}
C {lab_pin.sym} 420 900 0 0 {name=l54 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 860 900 0 0 {name=R17 W=0.35 L=52.86 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 860 870 0 0 {name=l55 lab=vdd_refa_3}
C {lab_pin.sym} 860 930 0 0 {name=l56 lab=vdd_refa_4}
C {lab_pin.sym} 840 900 0 0 {name=l57 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1280 900 0 0 {name=R18 W=0.35 L=52.86 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1280 870 0 0 {name=l58 lab=vdd_refa_4}
C {lab_pin.sym} 1280 930 0 0 {name=l59 lab=vdd_refa_5}
C {lab_pin.sym} 1260 900 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1700 900 0 0 {name=R19 W=0.35 L=52.86 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1700 870 0 0 {name=l61 lab=vdd_refa_5}
C {lab_pin.sym} 1700 930 0 0 {name=l62 lab=vdd_refa_6}
C {lab_pin.sym} 1680 900 0 0 {name=l63 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -400 1200 0 0 {name=R20 W=0.35 L=52.86 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -400 1170 0 0 {name=l64 lab=vdd_refa_6}
C {lab_pin.sym} -400 1230 0 0 {name=l65 lab=refa}
C {lab_pin.sym} -420 1200 0 0 {name=l66 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 20 1200 0 0 {name=R21 W=0.35 L=52.86 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 20 1170 0 0 {name=l67 lab=refa}
C {lab_pin.sym} 20 1230 0 0 {name=l68 lab=vss}
C {lab_pin.sym} 0 1200 0 0 {name=l69 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 440 1200 0 0 {name=R22 W=0.35 L=52.86 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 440 1170 0 0 {name=l70 lab=vgnd1}
C {lab_pin.sym} 440 1230 0 0 {name=l71 lab=vgnd1_refr_1}
C {lab_pin.sym} 420 1200 0 0 {name=l72 lab=vss}
T {two units per leg keeps vgnd1 load below 1 uA} 520 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 860 1200 0 0 {name=R23 W=0.35 L=52.86 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 860 1170 0 0 {name=l73 lab=vgnd1_refr_1}
C {lab_pin.sym} 860 1230 0 0 {name=l74 lab=vgnd1_refr_2}
C {lab_pin.sym} 840 1200 0 0 {name=l75 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1280 1200 0 0 {name=R24 W=0.35 L=52.86 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1280 1170 0 0 {name=l76 lab=vgnd1_refr_2}
C {lab_pin.sym} 1280 1230 0 0 {name=l77 lab=vgnd1_refr_3}
C {lab_pin.sym} 1260 1200 0 0 {name=l78 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1700 1200 0 0 {name=R25 W=0.35 L=52.86 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1700 1170 0 0 {name=l79 lab=vgnd1_refr_3}
C {lab_pin.sym} 1700 1230 0 0 {name=l80 lab=vgnd1_refr_4}
C {lab_pin.sym} 1680 1200 0 0 {name=l81 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -400 1500 0 0 {name=R26 W=0.35 L=52.86 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -400 1470 0 0 {name=l82 lab=vgnd1_refr_4}
C {lab_pin.sym} -400 1530 0 0 {name=l83 lab=vgnd1_refr_5}
C {lab_pin.sym} -420 1500 0 0 {name=l84 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 20 1500 0 0 {name=R27 W=0.35 L=52.86 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 20 1470 0 0 {name=l85 lab=vgnd1_refr_5}
C {lab_pin.sym} 20 1530 0 0 {name=l86 lab=refr}
C {lab_pin.sym} 0 1500 0 0 {name=l87 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 440 1500 0 0 {name=R28 W=0.35 L=52.86 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 440 1470 0 0 {name=l88 lab=refr}
C {lab_pin.sym} 440 1530 0 0 {name=l89 lab=refr_vss_1}
C {lab_pin.sym} 420 1500 0 0 {name=l90 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 860 1500 0 0 {name=R29 W=0.35 L=52.86 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 860 1470 0 0 {name=l91 lab=refr_vss_1}
C {lab_pin.sym} 860 1530 0 0 {name=l92 lab=vss}
C {lab_pin.sym} 840 1500 0 0 {name=l93 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 1500 0 0 {name=C4 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 1280 1470 0 0 {name=l94 lab=refa}
C {lab_pin.sym} 1280 1530 0 0 {name=l95 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 1500 0 0 {name=C5 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 1700 1470 0 0 {name=l96 lab=refr}
C {lab_pin.sym} 1700 1530 0 0 {name=l97 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -400 1800 0 0 {name=M1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -380 1770 0 1 {name=l98 lab=ref}
C {lab_pin.sym} -380 1830 0 1 {name=l99 lab=refr}
C {lab_pin.sym} -420 1800 0 0 {name=l100 lab=rst}
C {lab_pin.sym} -380 1800 0 1 {name=l101 lab=vss}
T {passes the low references} -320 1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 20 1800 0 0 {name=M2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 40 1770 0 1 {name=l102 lab=ref}
C {lab_pin.sym} 40 1830 0 1 {name=l103 lab=refa}
C {lab_pin.sym} 0 1800 0 0 {name=l104 lab=rstb}
C {lab_pin.sym} 40 1800 0 1 {name=l105 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 440 1800 0 0 {name=M3 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 460 1770 0 1 {name=l106 lab=vdd}
C {lab_pin.sym} 460 1830 0 1 {name=l107 lab=rstb}
C {lab_pin.sym} 420 1800 0 0 {name=l108 lab=rst}
C {lab_pin.sym} 460 1800 0 1 {name=l109 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 860 1800 0 0 {name=M4 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 880 1770 0 1 {name=l110 lab=rstb}
C {lab_pin.sym} 880 1830 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 840 1800 0 0 {name=l112 lab=rst}
C {lab_pin.sym} 880 1800 0 1 {name=l113 lab=vss}
T {Error amplifier} -400 1990 0 0 0.4 0.4 {}
L 4 -400 2012 2000 2012 {}
T {M14 to M16 remove the reference-side current and return its nominal value. This doubles the gain and cancels tail drift.} 300 1992 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 2100 0 0 {name=M12 W=4 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -380 2070 0 1 {name=l114 lab=vdd}
C {lab_pin.sym} -380 2130 0 1 {name=l115 lab=vcn}
C {lab_pin.sym} -420 2100 0 0 {name=l116 lab=vbp}
C {lab_pin.sym} -380 2100 0 1 {name=l117 lab=vdd}
T {copy of the opamp cascode bias} -320 2170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 20 2100 0 0 {name=M13 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 40 2070 0 1 {name=l118 lab=vcn}
C {lab_pin.sym} 40 2130 0 1 {name=l119 lab=vs}
C {lab_pin.sym} 0 2100 0 0 {name=l120 lab=vcn}
C {lab_pin.sym} 40 2100 0 1 {name=l121 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 440 2100 0 0 {name=R30 W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 440 2070 0 0 {name=l122 lab=vs}
C {lab_pin.sym} 440 2130 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 420 2100 0 0 {name=l124 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 860 2100 0 0 {name=M5 W=8 L=0.5 nf=1 mult=5 model=pfet_01v8 spiceprefix=X
ad=1.392 pd=9.948
as=1.392 ps=9.948
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 880 2070 0 1 {name=l125 lab=vdd}
C {lab_pin.sym} 880 2130 0 1 {name=l126 lab=tail}
C {lab_pin.sym} 840 2100 0 0 {name=l127 lab=vbp}
C {lab_pin.sym} 880 2100 0 1 {name=l128 lab=vdd}
T {5 units, 100 uA fast} 940 2170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 2100 0 0 {name=M6 W=10 L=0.15 nf=1 mult=2 model=pfet_01v8 spiceprefix=X
ad=1.45 pd=10.29
as=2.9 ps=20.58
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1300 2070 0 1 {name=l129 lab=tail}
C {lab_pin.sym} 1300 2130 0 1 {name=l130 lab=cmc}
C {lab_pin.sym} 1260 2100 0 0 {name=l131 lab=sense}
C {lab_pin.sym} 1300 2100 0 1 {name=l132 lab=vdd}
T {L 0.15 keeps the tail out of triode} 1360 2170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 2100 0 0 {name=M7 W=10 L=0.15 nf=1 mult=2 model=pfet_01v8 spiceprefix=X
ad=1.45 pd=10.29
as=2.9 ps=20.58
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1720 2070 0 1 {name=l133 lab=tail}
C {lab_pin.sym} 1720 2130 0 1 {name=l134 lab=dref}
C {lab_pin.sym} 1680 2100 0 0 {name=l135 lab=ref}
C {lab_pin.sym} 1720 2100 0 1 {name=l136 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -400 2400 0 0 {name=M8 W=6 L=0.5 nf=1 mult=4 model=nfet_01v8 spiceprefix=X
ad=0.87 pd=6.29
as=1.305 ps=9.435
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -380 2370 0 1 {name=l137 lab=cmc}
C {lab_pin.sym} -380 2430 0 1 {name=l138 lab=ya}
C {lab_pin.sym} -420 2400 0 0 {name=l139 lab=vcn}
C {lab_pin.sym} -380 2400 0 1 {name=l140 lab=vss}
T {opamp cascode finger density} -320 2470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 20 2400 0 0 {name=M9 W=3.62 L=0.35 nf=1 mult=4 model=nfet_01v8 spiceprefix=X
ad=0.5249 pd=3.91
as=0.7873 ps=5.865
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 40 2370 0 1 {name=l141 lab=ya}
C {lab_pin.sym} 40 2430 0 1 {name=l142 lab=vss}
C {lab_pin.sym} 0 2400 0 0 {name=l143 lab=cmc}
C {lab_pin.sym} 40 2400 0 1 {name=l144 lab=vss}
T {four sink fingers, 2 % wide to center the CM over corners. The fourth lifts the cmc pole for the narrow-mode CM loop.} 100 2470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 2400 0 0 {name=M10 W=6 L=0.5 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad=0.87 pd=6.29
as=1.74 ps=12.58
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 460 2370 0 1 {name=l145 lab=dref}
C {lab_pin.sym} 460 2430 0 1 {name=l146 lab=yb}
C {lab_pin.sym} 420 2400 0 0 {name=l147 lab=vcn}
C {lab_pin.sym} 460 2400 0 1 {name=l148 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 860 2400 0 0 {name=M11 W=3.55 L=0.35 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad=0.5147 pd=3.84
as=1.029 ps=7.68
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 880 2370 0 1 {name=l149 lab=yb}
C {lab_pin.sym} 880 2430 0 1 {name=l150 lab=vss}
C {lab_pin.sym} 840 2400 0 0 {name=l151 lab=dref}
C {lab_pin.sym} 880 2400 0 1 {name=l152 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1280 2400 0 0 {name=M14 W=6 L=0.5 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad=0.87 pd=6.29
as=1.74 ps=12.58
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1300 2370 0 1 {name=l153 lab=cmc}
C {lab_pin.sym} 1300 2430 0 1 {name=l154 lab=yc}
C {lab_pin.sym} 1260 2400 0 0 {name=l155 lab=vcn}
C {lab_pin.sym} 1300 2400 0 1 {name=l156 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1700 2400 0 0 {name=M15 W=3.55 L=0.35 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad=0.5147 pd=3.84
as=1.029 ps=7.68
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1720 2370 0 1 {name=l157 lab=yc}
C {lab_pin.sym} 1720 2430 0 1 {name=l158 lab=vss}
C {lab_pin.sym} 1680 2400 0 0 {name=l159 lab=dref}
C {lab_pin.sym} 1720 2400 0 1 {name=l160 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -400 2700 0 0 {name=M16 W=10 L=0.5 nf=1 mult=4 model=pfet_01v8 spiceprefix=X
ad=1.45 pd=10.29
as=2.175 ps=15.43
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -380 2670 0 1 {name=l161 lab=vdd}
C {lab_pin.sym} -380 2730 0 1 {name=l162 lab=cmc}
C {lab_pin.sym} -420 2700 0 0 {name=l163 lab=vbp}
C {lab_pin.sym} -380 2700 0 1 {name=l164 lab=vdd}
T {returns 100 uA fast, the diode current} -320 2770 0 0 0.2 0.2 {}
