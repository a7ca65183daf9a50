v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------
flash.sch    Back-end comparator networks and phase drivers
--------------------------------------------------------} -400 -700 0 0 0.4 0.4 {}
C {ipin.sym} -400 -640 0 0 {name=p1 lab=vinp}
C {ipin.sym} -240 -640 0 0 {name=p2 lab=vinn}
C {opin.sym} -80 -640 0 0 {name=p3 lab=c2_p}
C {opin.sym} 80 -640 0 0 {name=p4 lab=c2_n}
C {opin.sym} 240 -640 0 0 {name=p5 lab=c1_p}
C {opin.sym} 400 -640 0 0 {name=p6 lab=c1_n}
C {opin.sym} 560 -640 0 0 {name=p7 lab=c0_p}
C {opin.sym} 720 -640 0 0 {name=p8 lab=c0_n}
C {ipin.sym} -400 -600 0 0 {name=p9 lab=smp_adv}
C {ipin.sym} -240 -600 0 0 {name=p10 lab=amp_adv}
C {ipin.sym} -80 -600 0 0 {name=p11 lab=amp_del}
C {opin.sym} 80 -600 0 0 {name=p12 lab=cmp_clk}
C {ipin.sym} 240 -600 0 0 {name=p13 lab=q2_b}
C {ipin.sym} 400 -600 0 0 {name=p14 lab=q1_b}
C {ipin.sym} 560 -600 0 0 {name=p15 lab=q0_b}
C {opin.sym} 720 -600 0 0 {name=p16 lab=t2}
C {opin.sym} -400 -560 0 0 {name=p17 lab=t1}
C {opin.sym} -240 -560 0 0 {name=p18 lab=t0}
C {iopin.sym} -80 -560 0 0 {name=p19 lab=vgnd1}
C {iopin.sym} 80 -560 0 0 {name=p20 lab=vdd}
C {iopin.sym} 240 -560 0 0 {name=p21 lab=vss}
T {---- Input load ----} -420 -340 0 0 0.3 0.3 {}
T {About 0.59 pF a side, which stage eight's reset loop needs
for 55 deg at ss_cold fast. 0.76 pF costs narrow mode.} -420 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -340 -190 0 0 {name=CLOADP model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
C {lab_pin.sym} -340 -220 0 0 {name=l901 lab=vinp}
C {lab_pin.sym} -340 -160 0 0 {name=l902 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -340 -70 0 0 {name=CLOADN model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
C {lab_pin.sym} -340 -100 0 0 {name=l903 lab=vinn}
C {lab_pin.sym} -340 -40 0 0 {name=l904 lab=vss}
T {---- Threshold +VDD/4 ----} -60 -340 0 0 0.3 0.3 {}
T {The CM caps pull both nodes down as the input CM rises, so the PMOS inputs sit near gnd1.} 60 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -250 0 0 {name=C1C2P0 model=cap_mim_m3_1 W=2.4 L=2.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -280 0 0 {name=l1 lab=c2_p}
C {lab_pin.sym} 0 -220 0 0 {name=l2 lab=vinp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -130 0 0 {name=C1C2P1 model=cap_mim_m3_1 W=2.4 L=2.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -160 0 0 {name=l3 lab=c2_p}
C {lab_pin.sym} 0 -100 0 0 {name=l4 lab=vinp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -10 0 0 {name=C1C2P2 model=cap_mim_m3_1 W=2.4 L=2.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -40 0 0 {name=l5 lab=c2_p}
C {lab_pin.sym} 0 20 0 0 {name=l6 lab=vinp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 110 0 0 {name=C1C2P3 model=cap_mim_m3_1 W=2.4 L=2.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 80 0 0 {name=l7 lab=c2_p}
C {lab_pin.sym} 0 140 0 0 {name=l8 lab=vinp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 230 0 0 {name=C1C2P4 model=cap_mim_m3_1 W=2.4 L=2.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 200 0 0 {name=l9 lab=c2_p}
C {lab_pin.sym} 0 260 0 0 {name=l10 lab=vinp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 350 0 0 {name=C1C2P5 model=cap_mim_m3_1 W=2.4 L=2.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 320 0 0 {name=l11 lab=c2_p}
C {lab_pin.sym} 0 380 0 0 {name=l12 lab=vinp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 470 0 0 {name=C1C2P6 model=cap_mim_m3_1 W=2.4 L=2.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 440 0 0 {name=l13 lab=c2_p}
C {lab_pin.sym} 0 500 0 0 {name=l14 lab=vinp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 590 0 0 {name=C1C2P7 model=cap_mim_m3_1 W=2.4 L=2.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 560 0 0 {name=l15 lab=c2_p}
C {lab_pin.sym} 0 620 0 0 {name=l16 lab=vinp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 710 0 0 {name=C2C2P0 model=cap_mim_m3_1 W=2.4 L=2.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 680 0 0 {name=l17 lab=c2_p}
C {lab_pin.sym} 0 740 0 0 {name=l18 lab=threshold}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 830 0 0 {name=C2C2P1 model=cap_mim_m3_1 W=2.4 L=2.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 800 0 0 {name=l19 lab=c2_p}
C {lab_pin.sym} 0 860 0 0 {name=l20 lab=threshold}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 950 0 0 {name=CMC2P0 model=cap_mim_m3_1 W=2.4 L=2.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 920 0 0 {name=l21 lab=c2_p}
C {lab_pin.sym} 0 980 0 0 {name=l22 lab=threshold}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1070 0 0 {name=CMC2P1 model=cap_mim_m3_1 W=2.4 L=2.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1040 0 0 {name=l23 lab=c2_p}
C {lab_pin.sym} 0 1100 0 0 {name=l24 lab=threshold}
C {sky130_fd_pr/nfet_01v8.sym} 0 1190 0 0 {name=MRC2P W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1160 0 1 {name=l25 lab=c2_p}
C {lab_pin.sym} -20 1190 0 0 {name=l26 lab=cmp_reset}
C {lab_pin.sym} 20 1220 0 1 {name=l27 lab=vgnd1}
C {lab_pin.sym} 20 1190 0 1 {name=l28 lab=vss}
C {capa.sym} 0 1350 0 0 {name=CWC2P m=1 value=3f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 0 1320 0 0 {name=l29 lab=c2_p}
C {lab_pin.sym} 0 1380 0 0 {name=l30 lab=vss}
T {wire load estimate} 30 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -250 0 0 {name=C1C2N0 model=cap_mim_m3_1 W=2.4 L=2.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 -280 0 0 {name=l31 lab=c2_n}
C {lab_pin.sym} 300 -220 0 0 {name=l32 lab=vinn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -130 0 0 {name=C1C2N1 model=cap_mim_m3_1 W=2.4 L=2.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 -160 0 0 {name=l33 lab=c2_n}
C {lab_pin.sym} 300 -100 0 0 {name=l34 lab=vinn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -10 0 0 {name=C1C2N2 model=cap_mim_m3_1 W=2.4 L=2.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 -40 0 0 {name=l35 lab=c2_n}
C {lab_pin.sym} 300 20 0 0 {name=l36 lab=vinn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 110 0 0 {name=C1C2N3 model=cap_mim_m3_1 W=2.4 L=2.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 80 0 0 {name=l37 lab=c2_n}
C {lab_pin.sym} 300 140 0 0 {name=l38 lab=vinn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 230 0 0 {name=C1C2N4 model=cap_mim_m3_1 W=2.4 L=2.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 200 0 0 {name=l39 lab=c2_n}
C {lab_pin.sym} 300 260 0 0 {name=l40 lab=vinn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 350 0 0 {name=C1C2N5 model=cap_mim_m3_1 W=2.4 L=2.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 320 0 0 {name=l41 lab=c2_n}
C {lab_pin.sym} 300 380 0 0 {name=l42 lab=vinn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 470 0 0 {name=C1C2N6 model=cap_mim_m3_1 W=2.4 L=2.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 440 0 0 {name=l43 lab=c2_n}
C {lab_pin.sym} 300 500 0 0 {name=l44 lab=vinn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 590 0 0 {name=C1C2N7 model=cap_mim_m3_1 W=2.4 L=2.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 560 0 0 {name=l45 lab=c2_n}
C {lab_pin.sym} 300 620 0 0 {name=l46 lab=vinn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 710 0 0 {name=C2C2N0 model=cap_mim_m3_1 W=2.4 L=2.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 680 0 0 {name=l47 lab=c2_n}
C {lab_pin.sym} 300 740 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 830 0 0 {name=C2C2N1 model=cap_mim_m3_1 W=2.4 L=2.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 800 0 0 {name=l49 lab=c2_n}
C {lab_pin.sym} 300 860 0 0 {name=l50 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 950 0 0 {name=CMC2N0 model=cap_mim_m3_1 W=2.4 L=2.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 920 0 0 {name=l51 lab=c2_n}
C {lab_pin.sym} 300 980 0 0 {name=l52 lab=threshold}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1070 0 0 {name=CMC2N1 model=cap_mim_m3_1 W=2.4 L=2.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 1040 0 0 {name=l53 lab=c2_n}
C {lab_pin.sym} 300 1100 0 0 {name=l54 lab=threshold}
C {sky130_fd_pr/nfet_01v8.sym} 300 1190 0 0 {name=MRC2N W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 1160 0 1 {name=l55 lab=c2_n}
C {lab_pin.sym} 280 1190 0 0 {name=l56 lab=cmp_reset}
C {lab_pin.sym} 320 1220 0 1 {name=l57 lab=vgnd1}
C {lab_pin.sym} 320 1190 0 1 {name=l58 lab=vss}
C {capa.sym} 300 1350 0 0 {name=CWC2N m=1 value=3f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 300 1320 0 0 {name=l59 lab=c2_n}
C {lab_pin.sym} 300 1380 0 0 {name=l60 lab=vss}
T {wire load estimate} 330 1340 0 0 0.2 0.2 {}
T {---- Threshold 0 ----} 640 -340 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -250 0 0 {name=C1C1P0 model=cap_mim_m3_1 W=2.4 L=2.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 -280 0 0 {name=l61 lab=c1_p}
C {lab_pin.sym} 700 -220 0 0 {name=l62 lab=vinp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -130 0 0 {name=C1C1P1 model=cap_mim_m3_1 W=2.4 L=2.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 -160 0 0 {name=l63 lab=c1_p}
C {lab_pin.sym} 700 -100 0 0 {name=l64 lab=vinp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -10 0 0 {name=C1C1P2 model=cap_mim_m3_1 W=2.4 L=2.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 -40 0 0 {name=l65 lab=c1_p}
C {lab_pin.sym} 700 20 0 0 {name=l66 lab=vinp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 110 0 0 {name=C1C1P3 model=cap_mim_m3_1 W=2.4 L=2.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 80 0 0 {name=l67 lab=c1_p}
C {lab_pin.sym} 700 140 0 0 {name=l68 lab=vinp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 230 0 0 {name=C1C1P4 model=cap_mim_m3_1 W=2.4 L=2.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 200 0 0 {name=l69 lab=c1_p}
C {lab_pin.sym} 700 260 0 0 {name=l70 lab=vinp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 350 0 0 {name=C1C1P5 model=cap_mim_m3_1 W=2.4 L=2.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 320 0 0 {name=l71 lab=c1_p}
C {lab_pin.sym} 700 380 0 0 {name=l72 lab=vinp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 470 0 0 {name=C1C1P6 model=cap_mim_m3_1 W=2.4 L=2.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 440 0 0 {name=l73 lab=c1_p}
C {lab_pin.sym} 700 500 0 0 {name=l74 lab=vinp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 590 0 0 {name=C1C1P7 model=cap_mim_m3_1 W=2.4 L=2.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 560 0 0 {name=l75 lab=c1_p}
C {lab_pin.sym} 700 620 0 0 {name=l76 lab=vinp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 710 0 0 {name=C2C1P0 model=cap_mim_m3_1 W=2.4 L=2.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 680 0 0 {name=l77 lab=c1_p}
C {lab_pin.sym} 700 740 0 0 {name=l78 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 830 0 0 {name=C2C1P1 model=cap_mim_m3_1 W=2.4 L=2.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 800 0 0 {name=l79 lab=c1_p}
C {lab_pin.sym} 700 860 0 0 {name=l80 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 950 0 0 {name=CMC1P0 model=cap_mim_m3_1 W=2.4 L=2.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 920 0 0 {name=l81 lab=c1_p}
C {lab_pin.sym} 700 980 0 0 {name=l82 lab=threshold}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 1070 0 0 {name=CMC1P1 model=cap_mim_m3_1 W=2.4 L=2.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 1040 0 0 {name=l83 lab=c1_p}
C {lab_pin.sym} 700 1100 0 0 {name=l84 lab=threshold}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 1190 0 0 {name=CMC1P2 model=cap_mim_m3_1 W=2.4 L=2.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 1160 0 0 {name=l85 lab=c1_p}
C {lab_pin.sym} 700 1220 0 0 {name=l86 lab=threshold}
C {sky130_fd_pr/nfet_01v8.sym} 700 1310 0 0 {name=MRC1P W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 1280 0 1 {name=l87 lab=c1_p}
C {lab_pin.sym} 680 1310 0 0 {name=l88 lab=cmp_reset}
C {lab_pin.sym} 720 1340 0 1 {name=l89 lab=vgnd1}
C {lab_pin.sym} 720 1310 0 1 {name=l90 lab=vss}
C {capa.sym} 700 1470 0 0 {name=CWC1P m=1 value=3f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 700 1440 0 0 {name=l91 lab=c1_p}
C {lab_pin.sym} 700 1500 0 0 {name=l92 lab=vss}
T {wire load estimate} 730 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -250 0 0 {name=C1C1N0 model=cap_mim_m3_1 W=2.4 L=2.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 -280 0 0 {name=l93 lab=c1_n}
C {lab_pin.sym} 1000 -220 0 0 {name=l94 lab=vinn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -130 0 0 {name=C1C1N1 model=cap_mim_m3_1 W=2.4 L=2.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 -160 0 0 {name=l95 lab=c1_n}
C {lab_pin.sym} 1000 -100 0 0 {name=l96 lab=vinn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -10 0 0 {name=C1C1N2 model=cap_mim_m3_1 W=2.4 L=2.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 -40 0 0 {name=l97 lab=c1_n}
C {lab_pin.sym} 1000 20 0 0 {name=l98 lab=vinn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 110 0 0 {name=C1C1N3 model=cap_mim_m3_1 W=2.4 L=2.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 80 0 0 {name=l99 lab=c1_n}
C {lab_pin.sym} 1000 140 0 0 {name=l100 lab=vinn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 230 0 0 {name=C1C1N4 model=cap_mim_m3_1 W=2.4 L=2.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 200 0 0 {name=l101 lab=c1_n}
C {lab_pin.sym} 1000 260 0 0 {name=l102 lab=vinn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 350 0 0 {name=C1C1N5 model=cap_mim_m3_1 W=2.4 L=2.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 320 0 0 {name=l103 lab=c1_n}
C {lab_pin.sym} 1000 380 0 0 {name=l104 lab=vinn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 470 0 0 {name=C1C1N6 model=cap_mim_m3_1 W=2.4 L=2.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 440 0 0 {name=l105 lab=c1_n}
C {lab_pin.sym} 1000 500 0 0 {name=l106 lab=vinn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 590 0 0 {name=C1C1N7 model=cap_mim_m3_1 W=2.4 L=2.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 560 0 0 {name=l107 lab=c1_n}
C {lab_pin.sym} 1000 620 0 0 {name=l108 lab=vinn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 710 0 0 {name=C2C1N0 model=cap_mim_m3_1 W=2.4 L=2.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 680 0 0 {name=l109 lab=c1_n}
C {lab_pin.sym} 1000 740 0 0 {name=l110 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 830 0 0 {name=C2C1N1 model=cap_mim_m3_1 W=2.4 L=2.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 800 0 0 {name=l111 lab=c1_n}
C {lab_pin.sym} 1000 860 0 0 {name=l112 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 950 0 0 {name=CMC1N0 model=cap_mim_m3_1 W=2.4 L=2.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 920 0 0 {name=l113 lab=c1_n}
C {lab_pin.sym} 1000 980 0 0 {name=l114 lab=threshold}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 1070 0 0 {name=CMC1N1 model=cap_mim_m3_1 W=2.4 L=2.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 1040 0 0 {name=l115 lab=c1_n}
C {lab_pin.sym} 1000 1100 0 0 {name=l116 lab=threshold}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 1190 0 0 {name=CMC1N2 model=cap_mim_m3_1 W=2.4 L=2.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 1160 0 0 {name=l117 lab=c1_n}
C {lab_pin.sym} 1000 1220 0 0 {name=l118 lab=threshold}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1310 0 0 {name=MRC1N W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 1280 0 1 {name=l119 lab=c1_n}
C {lab_pin.sym} 980 1310 0 0 {name=l120 lab=cmp_reset}
C {lab_pin.sym} 1020 1340 0 1 {name=l121 lab=vgnd1}
C {lab_pin.sym} 1020 1310 0 1 {name=l122 lab=vss}
C {capa.sym} 1000 1470 0 0 {name=CWC1N m=1 value=3f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 1000 1440 0 0 {name=l123 lab=c1_n}
C {lab_pin.sym} 1000 1500 0 0 {name=l124 lab=vss}
T {wire load estimate} 1030 1460 0 0 0.2 0.2 {}
T {---- Threshold -VDD/4 ----} 1340 -340 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -250 0 0 {name=C1C0P0 model=cap_mim_m3_1 W=2.4 L=2.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 -280 0 0 {name=l125 lab=c0_p}
C {lab_pin.sym} 1400 -220 0 0 {name=l126 lab=vinp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -130 0 0 {name=C1C0P1 model=cap_mim_m3_1 W=2.4 L=2.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 -160 0 0 {name=l127 lab=c0_p}
C {lab_pin.sym} 1400 -100 0 0 {name=l128 lab=vinp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -10 0 0 {name=C1C0P2 model=cap_mim_m3_1 W=2.4 L=2.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 -40 0 0 {name=l129 lab=c0_p}
C {lab_pin.sym} 1400 20 0 0 {name=l130 lab=vinp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 110 0 0 {name=C1C0P3 model=cap_mim_m3_1 W=2.4 L=2.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 80 0 0 {name=l131 lab=c0_p}
C {lab_pin.sym} 1400 140 0 0 {name=l132 lab=vinp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 230 0 0 {name=C1C0P4 model=cap_mim_m3_1 W=2.4 L=2.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 200 0 0 {name=l133 lab=c0_p}
C {lab_pin.sym} 1400 260 0 0 {name=l134 lab=vinp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 350 0 0 {name=C1C0P5 model=cap_mim_m3_1 W=2.4 L=2.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 320 0 0 {name=l135 lab=c0_p}
C {lab_pin.sym} 1400 380 0 0 {name=l136 lab=vinp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 470 0 0 {name=C1C0P6 model=cap_mim_m3_1 W=2.4 L=2.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 440 0 0 {name=l137 lab=c0_p}
C {lab_pin.sym} 1400 500 0 0 {name=l138 lab=vinp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 590 0 0 {name=C1C0P7 model=cap_mim_m3_1 W=2.4 L=2.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 560 0 0 {name=l139 lab=c0_p}
C {lab_pin.sym} 1400 620 0 0 {name=l140 lab=vinp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 710 0 0 {name=C2C0P0 model=cap_mim_m3_1 W=2.4 L=2.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 680 0 0 {name=l141 lab=c0_p}
C {lab_pin.sym} 1400 740 0 0 {name=l142 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 830 0 0 {name=C2C0P1 model=cap_mim_m3_1 W=2.4 L=2.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 800 0 0 {name=l143 lab=c0_p}
C {lab_pin.sym} 1400 860 0 0 {name=l144 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 950 0 0 {name=CMC0P0 model=cap_mim_m3_1 W=2.4 L=2.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 920 0 0 {name=l145 lab=c0_p}
C {lab_pin.sym} 1400 980 0 0 {name=l146 lab=threshold}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 1070 0 0 {name=CMC0P1 model=cap_mim_m3_1 W=2.4 L=2.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 1040 0 0 {name=l147 lab=c0_p}
C {lab_pin.sym} 1400 1100 0 0 {name=l148 lab=threshold}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1190 0 0 {name=MRC0P W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 1160 0 1 {name=l149 lab=c0_p}
C {lab_pin.sym} 1380 1190 0 0 {name=l150 lab=cmp_reset}
C {lab_pin.sym} 1420 1220 0 1 {name=l151 lab=vgnd1}
C {lab_pin.sym} 1420 1190 0 1 {name=l152 lab=vss}
C {capa.sym} 1400 1350 0 0 {name=CWC0P m=1 value=3f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 1400 1320 0 0 {name=l153 lab=c0_p}
C {lab_pin.sym} 1400 1380 0 0 {name=l154 lab=vss}
T {wire load estimate} 1430 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 -250 0 0 {name=C1C0N0 model=cap_mim_m3_1 W=2.4 L=2.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1700 -280 0 0 {name=l155 lab=c0_n}
C {lab_pin.sym} 1700 -220 0 0 {name=l156 lab=vinn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 -130 0 0 {name=C1C0N1 model=cap_mim_m3_1 W=2.4 L=2.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1700 -160 0 0 {name=l157 lab=c0_n}
C {lab_pin.sym} 1700 -100 0 0 {name=l158 lab=vinn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 -10 0 0 {name=C1C0N2 model=cap_mim_m3_1 W=2.4 L=2.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1700 -40 0 0 {name=l159 lab=c0_n}
C {lab_pin.sym} 1700 20 0 0 {name=l160 lab=vinn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 110 0 0 {name=C1C0N3 model=cap_mim_m3_1 W=2.4 L=2.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1700 80 0 0 {name=l161 lab=c0_n}
C {lab_pin.sym} 1700 140 0 0 {name=l162 lab=vinn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 230 0 0 {name=C1C0N4 model=cap_mim_m3_1 W=2.4 L=2.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1700 200 0 0 {name=l163 lab=c0_n}
C {lab_pin.sym} 1700 260 0 0 {name=l164 lab=vinn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 350 0 0 {name=C1C0N5 model=cap_mim_m3_1 W=2.4 L=2.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1700 320 0 0 {name=l165 lab=c0_n}
C {lab_pin.sym} 1700 380 0 0 {name=l166 lab=vinn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 470 0 0 {name=C1C0N6 model=cap_mim_m3_1 W=2.4 L=2.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1700 440 0 0 {name=l167 lab=c0_n}
C {lab_pin.sym} 1700 500 0 0 {name=l168 lab=vinn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 590 0 0 {name=C1C0N7 model=cap_mim_m3_1 W=2.4 L=2.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1700 560 0 0 {name=l169 lab=c0_n}
C {lab_pin.sym} 1700 620 0 0 {name=l170 lab=vinn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 710 0 0 {name=C2C0N0 model=cap_mim_m3_1 W=2.4 L=2.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1700 680 0 0 {name=l171 lab=c0_n}
C {lab_pin.sym} 1700 740 0 0 {name=l172 lab=threshold}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 830 0 0 {name=C2C0N1 model=cap_mim_m3_1 W=2.4 L=2.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1700 800 0 0 {name=l173 lab=c0_n}
C {lab_pin.sym} 1700 860 0 0 {name=l174 lab=threshold}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 950 0 0 {name=CMC0N0 model=cap_mim_m3_1 W=2.4 L=2.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1700 920 0 0 {name=l175 lab=c0_n}
C {lab_pin.sym} 1700 980 0 0 {name=l176 lab=threshold}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 1070 0 0 {name=CMC0N1 model=cap_mim_m3_1 W=2.4 L=2.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1700 1040 0 0 {name=l177 lab=c0_n}
C {lab_pin.sym} 1700 1100 0 0 {name=l178 lab=threshold}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1190 0 0 {name=MRC0N W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1720 1160 0 1 {name=l179 lab=c0_n}
C {lab_pin.sym} 1680 1190 0 0 {name=l180 lab=cmp_reset}
C {lab_pin.sym} 1720 1220 0 1 {name=l181 lab=vgnd1}
C {lab_pin.sym} 1720 1190 0 1 {name=l182 lab=vss}
C {capa.sym} 1700 1350 0 0 {name=CWC0N m=1 value=3f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 1700 1320 0 0 {name=l183 lab=c0_n}
C {lab_pin.sym} 1700 1380 0 0 {name=l184 lab=vss}
T {wire load estimate} 1730 1340 0 0 0.2 0.2 {}
T {---- Phase buffers ----} 2040 -340 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -250 0 0 {name=MPCLK1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 -280 0 1 {name=l185 lab=vdd}
C {lab_pin.sym} 2080 -250 0 0 {name=l186 lab=smp_adv}
C {lab_pin.sym} 2120 -220 0 1 {name=l187 lab=smp_adv_b}
C {lab_pin.sym} 2120 -250 0 1 {name=l188 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -90 0 0 {name=MNCLK1 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 -120 0 1 {name=l189 lab=smp_adv_b}
C {lab_pin.sym} 2080 -90 0 0 {name=l190 lab=smp_adv}
C {lab_pin.sym} 2120 -60 0 1 {name=l191 lab=vss}
C {lab_pin.sym} 2120 -90 0 1 {name=l192 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2100 70 0 0 {name=MPCLK2 W=6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 40 0 1 {name=l193 lab=vdd}
C {lab_pin.sym} 2080 70 0 0 {name=l194 lab=smp_adv_b}
C {lab_pin.sym} 2120 100 0 1 {name=l195 lab=cmp_clk}
C {lab_pin.sym} 2120 70 0 1 {name=l196 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2100 230 0 0 {name=MNCLK2 W=6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 200 0 1 {name=l197 lab=cmp_clk}
C {lab_pin.sym} 2080 230 0 0 {name=l198 lab=smp_adv_b}
C {lab_pin.sym} 2120 260 0 1 {name=l199 lab=n_clk}
C {lab_pin.sym} 2120 230 0 1 {name=l200 lab=vss}
T {The node reset opens with amp_adv, before the input and the threshold move.} 2160 650 0 0 0.2 0.2 {}
T {cmp_clk is the NAND of smp_adv_b and cmp_hold_b} 2160 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 390 0 0 {name=MPCRSTA W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 360 0 1 {name=l201 lab=vdd}
C {lab_pin.sym} 2080 390 0 0 {name=l202 lab=amp_adv}
C {lab_pin.sym} 2120 420 0 1 {name=l203 lab=cmp_reset_b}
C {lab_pin.sym} 2120 390 0 1 {name=l204 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2100 550 0 0 {name=MPCRSTB W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 520 0 1 {name=l205 lab=vdd}
C {lab_pin.sym} 2080 550 0 0 {name=l206 lab=amp_del}
C {lab_pin.sym} 2120 580 0 1 {name=l207 lab=cmp_reset_b}
C {lab_pin.sym} 2120 550 0 1 {name=l208 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2100 710 0 0 {name=MNCRSTA W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 680 0 1 {name=l209 lab=cmp_reset_b}
C {lab_pin.sym} 2080 710 0 0 {name=l210 lab=amp_adv}
C {lab_pin.sym} 2120 740 0 1 {name=l211 lab=n_crst}
C {lab_pin.sym} 2120 710 0 1 {name=l212 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 870 0 0 {name=MNCRSTB W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 840 0 1 {name=l213 lab=n_crst}
C {lab_pin.sym} 2080 870 0 0 {name=l214 lab=amp_del}
C {lab_pin.sym} 2120 900 0 1 {name=l215 lab=vss}
C {lab_pin.sym} 2120 870 0 1 {name=l216 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1030 0 0 {name=MPCRSTI W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 1000 0 1 {name=l217 lab=vdd}
C {lab_pin.sym} 2080 1030 0 0 {name=l218 lab=cmp_reset_b}
C {lab_pin.sym} 2120 1060 0 1 {name=l219 lab=cmp_reset}
C {lab_pin.sym} 2120 1030 0 1 {name=l220 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1190 0 0 {name=MNCRSTI W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 1160 0 1 {name=l221 lab=cmp_reset}
C {lab_pin.sym} 2080 1190 0 0 {name=l222 lab=cmp_reset_b}
C {lab_pin.sym} 2120 1220 0 1 {name=l223 lab=vss}
C {lab_pin.sym} 2120 1190 0 1 {name=l224 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1350 0 0 {name=MPTHRA W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 1320 0 1 {name=l225 lab=vdd}
C {lab_pin.sym} 2080 1350 0 0 {name=l226 lab=amp_del}
C {lab_pin.sym} 2120 1380 0 1 {name=l227 lab=amp_del_b}
C {lab_pin.sym} 2120 1350 0 1 {name=l228 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1510 0 0 {name=MNTHRA W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 1480 0 1 {name=l229 lab=amp_del_b}
C {lab_pin.sym} 2080 1510 0 0 {name=l230 lab=amp_del}
C {lab_pin.sym} 2120 1540 0 1 {name=l231 lab=vss}
C {lab_pin.sym} 2120 1510 0 1 {name=l232 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1670 0 0 {name=MPTHRB W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 1640 0 1 {name=l233 lab=vdd}
C {lab_pin.sym} 2080 1670 0 0 {name=l234 lab=amp_del_b}
C {lab_pin.sym} 2120 1700 0 1 {name=l235 lab=threshold}
C {lab_pin.sym} 2120 1670 0 1 {name=l236 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1830 0 0 {name=MNTHRB W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 1800 0 1 {name=l237 lab=threshold}
C {lab_pin.sym} 2080 1830 0 0 {name=l238 lab=amp_del_b}
C {lab_pin.sym} 2120 1860 0 1 {name=l239 lab=vss}
C {lab_pin.sym} 2120 1830 0 1 {name=l240 lab=vss}
T {---- Decision outputs ----} 2340 -340 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -250 0 0 {name=MPT2 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2420 -280 0 1 {name=l241 lab=vdd}
C {lab_pin.sym} 2380 -250 0 0 {name=l242 lab=q2_b}
C {lab_pin.sym} 2420 -220 0 1 {name=l243 lab=t2}
C {lab_pin.sym} 2420 -250 0 1 {name=l244 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -90 0 0 {name=MNT2 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2420 -120 0 1 {name=l245 lab=t2}
C {lab_pin.sym} 2380 -90 0 0 {name=l246 lab=q2_b}
C {lab_pin.sym} 2420 -60 0 1 {name=l247 lab=vss}
C {lab_pin.sym} 2420 -90 0 1 {name=l248 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2400 70 0 0 {name=MPT1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2420 40 0 1 {name=l249 lab=vdd}
C {lab_pin.sym} 2380 70 0 0 {name=l250 lab=q1_b}
C {lab_pin.sym} 2420 100 0 1 {name=l251 lab=t1}
C {lab_pin.sym} 2420 70 0 1 {name=l252 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2400 230 0 0 {name=MNT1 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2420 200 0 1 {name=l253 lab=t1}
C {lab_pin.sym} 2380 230 0 0 {name=l254 lab=q1_b}
C {lab_pin.sym} 2420 260 0 1 {name=l255 lab=vss}
C {lab_pin.sym} 2420 230 0 1 {name=l256 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2400 390 0 0 {name=MPT0 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2420 360 0 1 {name=l257 lab=vdd}
C {lab_pin.sym} 2380 390 0 0 {name=l258 lab=q0_b}
C {lab_pin.sym} 2420 420 0 1 {name=l259 lab=t0}
C {lab_pin.sym} 2420 390 0 1 {name=l260 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2400 550 0 0 {name=MNT0 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2420 520 0 1 {name=l261 lab=t0}
C {lab_pin.sym} 2380 550 0 0 {name=l262 lab=q0_b}
C {lab_pin.sym} 2420 580 0 1 {name=l263 lab=vss}
C {lab_pin.sym} 2420 550 0 1 {name=l264 lab=vss}
T {---- Comparator hold ----} 2840 -340 0 0 0.3 0.3 {}
T {cmp_hold sets about 1.4 ns after the amplify phase starts and clears with the
next sample phase. Through the clock NAND it resets the comparators once they
have decided, so their latches hold the decisions while stage eight's output
returns to gnd1.} 2840 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2900 -250 0 0 {name=MPAB W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2920 -280 0 1 {name=l265 lab=vdd}
C {lab_pin.sym} 2880 -250 0 0 {name=l266 lab=amp_adv}
C {lab_pin.sym} 2920 -220 0 1 {name=l267 lab=amp_adv_b}
C {lab_pin.sym} 2920 -250 0 1 {name=l268 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2900 -90 0 0 {name=MNAB W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2920 -120 0 1 {name=l269 lab=amp_adv_b}
C {lab_pin.sym} 2880 -90 0 0 {name=l270 lab=amp_adv}
C {lab_pin.sym} 2920 -60 0 1 {name=l271 lab=vss}
C {lab_pin.sym} 2920 -90 0 1 {name=l272 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2900 70 0 0 {name=MPAL W=0.84 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2920 40 0 1 {name=l273 lab=vdd}
C {lab_pin.sym} 2880 70 0 0 {name=l274 lab=amp_adv_b}
C {lab_pin.sym} 2920 100 0 1 {name=l275 lab=amp_late}
C {lab_pin.sym} 2920 70 0 1 {name=l276 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2900 230 0 0 {name=MNAL W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2920 200 0 1 {name=l277 lab=amp_late}
C {lab_pin.sym} 2880 230 0 0 {name=l278 lab=amp_adv_b}
C {lab_pin.sym} 2920 260 0 1 {name=l279 lab=vss}
C {lab_pin.sym} 2920 230 0 1 {name=l280 lab=vss}
T {L=1 sets the decision window} 2940 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3300 -250 0 0 {name=MPH1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3320 -280 0 1 {name=l281 lab=vdd}
C {lab_pin.sym} 3280 -250 0 0 {name=l282 lab=smp_adv}
C {lab_pin.sym} 3320 -220 0 1 {name=l283 lab=n_h1}
C {lab_pin.sym} 3320 -250 0 1 {name=l284 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3300 -90 0 0 {name=MPH2 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3320 -120 0 1 {name=l285 lab=n_h1}
C {lab_pin.sym} 3280 -90 0 0 {name=l286 lab=cmp_hold_n}
C {lab_pin.sym} 3320 -60 0 1 {name=l287 lab=cmp_hold}
C {lab_pin.sym} 3320 -90 0 1 {name=l288 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3300 70 0 0 {name=MNH1 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3320 40 0 1 {name=l289 lab=cmp_hold}
C {lab_pin.sym} 3280 70 0 0 {name=l290 lab=smp_adv}
C {lab_pin.sym} 3320 100 0 1 {name=l291 lab=vss}
C {lab_pin.sym} 3320 70 0 1 {name=l292 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3300 230 0 0 {name=MNH2 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3320 200 0 1 {name=l293 lab=cmp_hold}
C {lab_pin.sym} 3280 230 0 0 {name=l294 lab=cmp_hold_n}
C {lab_pin.sym} 3320 260 0 1 {name=l295 lab=vss}
C {lab_pin.sym} 3320 230 0 1 {name=l296 lab=vss}
T {NOR latch: smp_adv clears} 3340 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3700 -250 0 0 {name=MPHN1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3720 -280 0 1 {name=l297 lab=vdd}
C {lab_pin.sym} 3680 -250 0 0 {name=l298 lab=amp_late}
C {lab_pin.sym} 3720 -220 0 1 {name=l299 lab=n_h2}
C {lab_pin.sym} 3720 -250 0 1 {name=l300 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3700 -90 0 0 {name=MPHN2 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3720 -120 0 1 {name=l301 lab=n_h2}
C {lab_pin.sym} 3680 -90 0 0 {name=l302 lab=cmp_hold}
C {lab_pin.sym} 3720 -60 0 1 {name=l303 lab=cmp_hold_n}
C {lab_pin.sym} 3720 -90 0 1 {name=l304 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3700 70 0 0 {name=MNHN1 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3720 40 0 1 {name=l305 lab=cmp_hold_n}
C {lab_pin.sym} 3680 70 0 0 {name=l306 lab=amp_late}
C {lab_pin.sym} 3720 100 0 1 {name=l307 lab=vss}
C {lab_pin.sym} 3720 70 0 1 {name=l308 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3700 230 0 0 {name=MNHN2 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3720 200 0 1 {name=l309 lab=cmp_hold_n}
C {lab_pin.sym} 3680 230 0 0 {name=l310 lab=cmp_hold}
C {lab_pin.sym} 3720 260 0 1 {name=l311 lab=vss}
C {lab_pin.sym} 3720 230 0 1 {name=l312 lab=vss}
T {amp_late sets} 3740 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4100 -250 0 0 {name=MPHB W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4120 -280 0 1 {name=l313 lab=vdd}
C {lab_pin.sym} 4080 -250 0 0 {name=l314 lab=cmp_hold}
C {lab_pin.sym} 4120 -220 0 1 {name=l315 lab=cmp_hold_b}
C {lab_pin.sym} 4120 -250 0 1 {name=l316 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4100 -90 0 0 {name=MNHB W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4120 -120 0 1 {name=l317 lab=cmp_hold_b}
C {lab_pin.sym} 4080 -90 0 0 {name=l318 lab=cmp_hold}
C {lab_pin.sym} 4120 -60 0 1 {name=l319 lab=vss}
C {lab_pin.sym} 4120 -90 0 1 {name=l320 lab=vss}
T {L=0.5: clears after smp_adv_b has fallen} 4140 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4500 -250 0 0 {name=MPCLKH W=6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4520 -280 0 1 {name=l321 lab=vdd}
C {lab_pin.sym} 4480 -250 0 0 {name=l322 lab=cmp_hold_b}
C {lab_pin.sym} 4520 -220 0 1 {name=l323 lab=cmp_clk}
C {lab_pin.sym} 4520 -250 0 1 {name=l324 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4500 -90 0 0 {name=MNCLKH W=6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4520 -120 0 1 {name=l325 lab=n_clk}
C {lab_pin.sym} 4480 -90 0 0 {name=l326 lab=cmp_hold_b}
C {lab_pin.sym} 4520 -60 0 1 {name=l327 lab=vss}
C {lab_pin.sym} 4520 -90 0 1 {name=l328 lab=vss}
T {second input of the clock NAND} 4540 -200 0 0 0.2 0.2 {}
