v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------
mdac.sch    Opamp-reset MDAC capacitors, switches and comparator networks
--------------------------------------------------------} -400 -700 0 0 0.4 0.4 {}
C {ipin.sym} -400 -640 0 0 {name=p1 lab=vinp}
C {ipin.sym} -240 -640 0 0 {name=p2 lab=vinn}
C {iopin.sym} -80 -640 0 0 {name=p3 lab=inp}
C {iopin.sym} 80 -640 0 0 {name=p4 lab=inn}
C {iopin.sym} 240 -640 0 0 {name=p5 lab=outp}
C {iopin.sym} 400 -640 0 0 {name=p6 lab=outn}
C {opin.sym} 560 -640 0 0 {name=p7 lab=hi_p}
C {opin.sym} 720 -640 0 0 {name=p8 lab=hi_n}
C {opin.sym} -400 -600 0 0 {name=p9 lab=lo_p}
C {opin.sym} -240 -600 0 0 {name=p10 lab=lo_n}
C {iopin.sym} -80 -600 0 0 {name=p11 lab=g1}
C {ipin.sym} 80 -600 0 0 {name=p12 lab=s3}
C {ipin.sym} 240 -600 0 0 {name=p13 lab=s4}
C {ipin.sym} 400 -600 0 0 {name=p14 lab=s5}
C {ipin.sym} 560 -600 0 0 {name=p15 lab=own}
C {ipin.sym} 720 -600 0 0 {name=p16 lab=opposite}
C {ipin.sym} -400 -560 0 0 {name=p17 lab=refc_p}
C {ipin.sym} -240 -560 0 0 {name=p18 lab=ref34_p}
C {ipin.sym} -80 -560 0 0 {name=p19 lab=refc_n}
C {ipin.sym} 80 -560 0 0 {name=p20 lab=ref34_n}
C {ipin.sym} 240 -560 0 0 {name=p21 lab=threshold}
C {ipin.sym} 400 -560 0 0 {name=p22 lab=cmp_reset}
C {iopin.sym} 560 -560 0 0 {name=p23 lab=vdd}
C {iopin.sym} 720 -560 0 0 {name=p24 lab=vss}
C {opin.sym} -400 -520 0 0 {name=p25 lab=top_p}
C {opin.sym} -240 -520 0 0 {name=p26 lab=top_n}
T {---- Cs side p ----} -60 -340 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -250 0 0 {name=CSP0 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -280 0 0 {name=l1 lab=top_p}
C {lab_pin.sym} 0 -220 0 0 {name=l2 lab=vinp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -130 0 0 {name=CSP1 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -160 0 0 {name=l3 lab=top_p}
C {lab_pin.sym} 0 -100 0 0 {name=l4 lab=vinp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -10 0 0 {name=CSP2 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -40 0 0 {name=l5 lab=top_p}
C {lab_pin.sym} 0 20 0 0 {name=l6 lab=vinp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 110 0 0 {name=CSP3 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 80 0 0 {name=l7 lab=top_p}
C {lab_pin.sym} 0 140 0 0 {name=l8 lab=vinp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 230 0 0 {name=CSP4 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 200 0 0 {name=l9 lab=top_p}
C {lab_pin.sym} 0 260 0 0 {name=l10 lab=vinp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 350 0 0 {name=CSP5 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 320 0 0 {name=l11 lab=top_p}
C {lab_pin.sym} 0 380 0 0 {name=l12 lab=vinp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 470 0 0 {name=CSP6 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 440 0 0 {name=l13 lab=top_p}
C {lab_pin.sym} 0 500 0 0 {name=l14 lab=vinp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 590 0 0 {name=CSP7 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 560 0 0 {name=l15 lab=top_p}
C {lab_pin.sym} 0 620 0 0 {name=l16 lab=vinp}
T {---- Cf side p ----} 240 -340 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -250 0 0 {name=CFP0 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 -280 0 0 {name=l17 lab=inp}
C {lab_pin.sym} 300 -220 0 0 {name=l18 lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -130 0 0 {name=CFP1 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 -160 0 0 {name=l19 lab=inp}
C {lab_pin.sym} 300 -100 0 0 {name=l20 lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -10 0 0 {name=CFP2 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 -40 0 0 {name=l21 lab=inp}
C {lab_pin.sym} 300 20 0 0 {name=l22 lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 110 0 0 {name=CFP3 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 80 0 0 {name=l23 lab=inp}
C {lab_pin.sym} 300 140 0 0 {name=l24 lab=outn}
T {---- Reference pair side p ----} 540 -340 0 0 0.3 0.3 {}
T {refc is the bottom plate of C, ref34 that of 3/4 C.} 660 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -250 0 0 {name=CRP0 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -280 0 0 {name=l25 lab=reftop_p}
C {lab_pin.sym} 600 -220 0 0 {name=l26 lab=refc_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -130 0 0 {name=CRP1 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -160 0 0 {name=l27 lab=reftop_p}
C {lab_pin.sym} 600 -100 0 0 {name=l28 lab=refc_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -10 0 0 {name=CRP2 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -40 0 0 {name=l29 lab=reftop_p}
C {lab_pin.sym} 600 20 0 0 {name=l30 lab=refc_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 110 0 0 {name=CRP3 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 80 0 0 {name=l31 lab=reftop_p}
C {lab_pin.sym} 600 140 0 0 {name=l32 lab=refc_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 230 0 0 {name=CQP0 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 200 0 0 {name=l33 lab=reftop_p}
C {lab_pin.sym} 600 260 0 0 {name=l34 lab=ref34_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 350 0 0 {name=CQP1 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 320 0 0 {name=l35 lab=reftop_p}
C {lab_pin.sym} 600 380 0 0 {name=l36 lab=ref34_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 470 0 0 {name=CQP2 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 440 0 0 {name=l37 lab=reftop_p}
C {lab_pin.sym} 600 500 0 0 {name=l38 lab=ref34_p}
T {---- Switches side p ----} 840 -340 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -250 0 0 {name=MS3P W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 -280 0 1 {name=l39 lab=top_p}
C {lab_pin.sym} 880 -250 0 0 {name=l40 lab=s3}
C {lab_pin.sym} 920 -220 0 1 {name=l41 lab=g1}
C {lab_pin.sym} 920 -250 0 1 {name=l42 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 -90 0 0 {name=MS3RP W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 -120 0 1 {name=l43 lab=reftop_p}
C {lab_pin.sym} 880 -90 0 0 {name=l44 lab=s3}
C {lab_pin.sym} 920 -60 0 1 {name=l45 lab=g1}
C {lab_pin.sym} 920 -90 0 1 {name=l46 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 70 0 0 {name=MS4P W=6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 40 0 1 {name=l47 lab=top_p}
C {lab_pin.sym} 880 70 0 0 {name=l48 lab=s4}
C {lab_pin.sym} 920 100 0 1 {name=l49 lab=inp}
C {lab_pin.sym} 920 70 0 1 {name=l50 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 230 0 0 {name=MS5P W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 200 0 1 {name=l51 lab=outn}
C {lab_pin.sym} 880 230 0 0 {name=l52 lab=s5}
C {lab_pin.sym} 920 260 0 1 {name=l53 lab=inp}
C {lab_pin.sym} 920 230 0 1 {name=l54 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 390 0 0 {name=MOWNP W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 360 0 1 {name=l55 lab=reftop_p}
C {lab_pin.sym} 880 390 0 0 {name=l56 lab=own}
C {lab_pin.sym} 920 420 0 1 {name=l57 lab=top_p}
C {lab_pin.sym} 920 390 0 1 {name=l58 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 550 0 0 {name=MOPPP W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 520 0 1 {name=l59 lab=reftop_p}
C {lab_pin.sym} 880 550 0 0 {name=l60 lab=opposite}
C {lab_pin.sym} 920 580 0 1 {name=l61 lab=top_n}
C {lab_pin.sym} 920 550 0 1 {name=l62 lab=vss}
T {---- Cs side n ----} 1540 -340 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 -250 0 0 {name=CSN0 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 -280 0 0 {name=l71 lab=top_n}
C {lab_pin.sym} 1600 -220 0 0 {name=l72 lab=vinn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 -130 0 0 {name=CSN1 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 -160 0 0 {name=l73 lab=top_n}
C {lab_pin.sym} 1600 -100 0 0 {name=l74 lab=vinn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 -10 0 0 {name=CSN2 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 -40 0 0 {name=l75 lab=top_n}
C {lab_pin.sym} 1600 20 0 0 {name=l76 lab=vinn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 110 0 0 {name=CSN3 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 80 0 0 {name=l77 lab=top_n}
C {lab_pin.sym} 1600 140 0 0 {name=l78 lab=vinn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 230 0 0 {name=CSN4 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 200 0 0 {name=l79 lab=top_n}
C {lab_pin.sym} 1600 260 0 0 {name=l80 lab=vinn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 350 0 0 {name=CSN5 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 320 0 0 {name=l81 lab=top_n}
C {lab_pin.sym} 1600 380 0 0 {name=l82 lab=vinn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 470 0 0 {name=CSN6 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 440 0 0 {name=l83 lab=top_n}
C {lab_pin.sym} 1600 500 0 0 {name=l84 lab=vinn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 590 0 0 {name=CSN7 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 560 0 0 {name=l85 lab=top_n}
C {lab_pin.sym} 1600 620 0 0 {name=l86 lab=vinn}
T {---- Cf side n ----} 1840 -340 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 -250 0 0 {name=CFN0 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1900 -280 0 0 {name=l87 lab=inn}
C {lab_pin.sym} 1900 -220 0 0 {name=l88 lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 -130 0 0 {name=CFN1 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1900 -160 0 0 {name=l89 lab=inn}
C {lab_pin.sym} 1900 -100 0 0 {name=l90 lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 -10 0 0 {name=CFN2 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1900 -40 0 0 {name=l91 lab=inn}
C {lab_pin.sym} 1900 20 0 0 {name=l92 lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 110 0 0 {name=CFN3 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1900 80 0 0 {name=l93 lab=inn}
C {lab_pin.sym} 1900 140 0 0 {name=l94 lab=outp}
T {---- Reference pair side n ----} 2140 -340 0 0 0.3 0.3 {}
T {refc is the bottom plate of C, ref34 that of 3/4 C.} 2260 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 -250 0 0 {name=CRN0 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2200 -280 0 0 {name=l95 lab=reftop_n}
C {lab_pin.sym} 2200 -220 0 0 {name=l96 lab=refc_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 -130 0 0 {name=CRN1 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2200 -160 0 0 {name=l97 lab=reftop_n}
C {lab_pin.sym} 2200 -100 0 0 {name=l98 lab=refc_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 -10 0 0 {name=CRN2 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2200 -40 0 0 {name=l99 lab=reftop_n}
C {lab_pin.sym} 2200 20 0 0 {name=l100 lab=refc_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 110 0 0 {name=CRN3 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2200 80 0 0 {name=l101 lab=reftop_n}
C {lab_pin.sym} 2200 140 0 0 {name=l102 lab=refc_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 230 0 0 {name=CQN0 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2200 200 0 0 {name=l103 lab=reftop_n}
C {lab_pin.sym} 2200 260 0 0 {name=l104 lab=ref34_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 350 0 0 {name=CQN1 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2200 320 0 0 {name=l105 lab=reftop_n}
C {lab_pin.sym} 2200 380 0 0 {name=l106 lab=ref34_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 470 0 0 {name=CQN2 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2200 440 0 0 {name=l107 lab=reftop_n}
C {lab_pin.sym} 2200 500 0 0 {name=l108 lab=ref34_n}
T {---- Switches side n ----} 2440 -340 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 -250 0 0 {name=MS3N W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2520 -280 0 1 {name=l109 lab=top_n}
C {lab_pin.sym} 2480 -250 0 0 {name=l110 lab=s3}
C {lab_pin.sym} 2520 -220 0 1 {name=l111 lab=g1}
C {lab_pin.sym} 2520 -250 0 1 {name=l112 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2500 -90 0 0 {name=MS3RN W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2520 -120 0 1 {name=l113 lab=reftop_n}
C {lab_pin.sym} 2480 -90 0 0 {name=l114 lab=s3}
C {lab_pin.sym} 2520 -60 0 1 {name=l115 lab=g1}
C {lab_pin.sym} 2520 -90 0 1 {name=l116 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2500 70 0 0 {name=MS4N W=6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2520 40 0 1 {name=l117 lab=top_n}
C {lab_pin.sym} 2480 70 0 0 {name=l118 lab=s4}
C {lab_pin.sym} 2520 100 0 1 {name=l119 lab=inn}
C {lab_pin.sym} 2520 70 0 1 {name=l120 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2500 230 0 0 {name=MS5N W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2520 200 0 1 {name=l121 lab=outp}
C {lab_pin.sym} 2480 230 0 0 {name=l122 lab=s5}
C {lab_pin.sym} 2520 260 0 1 {name=l123 lab=inn}
C {lab_pin.sym} 2520 230 0 1 {name=l124 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2500 390 0 0 {name=MOWNN W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2520 360 0 1 {name=l125 lab=reftop_n}
C {lab_pin.sym} 2480 390 0 0 {name=l126 lab=own}
C {lab_pin.sym} 2520 420 0 1 {name=l127 lab=top_n}
C {lab_pin.sym} 2520 390 0 1 {name=l128 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2500 550 0 0 {name=MOPPN W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2520 520 0 1 {name=l129 lab=reftop_n}
C {lab_pin.sym} 2480 550 0 0 {name=l130 lab=opposite}
C {lab_pin.sym} 2520 580 0 1 {name=l131 lab=top_p}
C {lab_pin.sym} 2520 550 0 1 {name=l132 lab=vss}
T {---- HI comparator network, C2 on side p ----} 3140 -340 0 0 0.3 0.3 {}
T {The CM caps pull both nodes down as the input CM rises, so the PMOS inputs sit near g1.} 3260 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 -250 0 0 {name=C1HIP0 model=cap_mim_m3_1 W=2.4 L=2.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 3200 -280 0 0 {name=l141 lab=hi_p}
C {lab_pin.sym} 3200 -220 0 0 {name=l142 lab=vinp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 -130 0 0 {name=C1HIP1 model=cap_mim_m3_1 W=2.4 L=2.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 3200 -160 0 0 {name=l143 lab=hi_p}
C {lab_pin.sym} 3200 -100 0 0 {name=l144 lab=vinp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 -10 0 0 {name=C1HIP2 model=cap_mim_m3_1 W=2.4 L=2.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 3200 -40 0 0 {name=l145 lab=hi_p}
C {lab_pin.sym} 3200 20 0 0 {name=l146 lab=vinp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 110 0 0 {name=C1HIP3 model=cap_mim_m3_1 W=2.4 L=2.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 3200 80 0 0 {name=l147 lab=hi_p}
C {lab_pin.sym} 3200 140 0 0 {name=l148 lab=vinp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 230 0 0 {name=C1HIP4 model=cap_mim_m3_1 W=2.4 L=2.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 3200 200 0 0 {name=l149 lab=hi_p}
C {lab_pin.sym} 3200 260 0 0 {name=l150 lab=vinp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 350 0 0 {name=C1HIP5 model=cap_mim_m3_1 W=2.4 L=2.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 3200 320 0 0 {name=l151 lab=hi_p}
C {lab_pin.sym} 3200 380 0 0 {name=l152 lab=vinp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 470 0 0 {name=C1HIP6 model=cap_mim_m3_1 W=2.4 L=2.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 3200 440 0 0 {name=l153 lab=hi_p}
C {lab_pin.sym} 3200 500 0 0 {name=l154 lab=vinp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 590 0 0 {name=C1HIP7 model=cap_mim_m3_1 W=2.4 L=2.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 3200 560 0 0 {name=l155 lab=hi_p}
C {lab_pin.sym} 3200 620 0 0 {name=l156 lab=vinp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 710 0 0 {name=C2HIP model=cap_mim_m3_1 W=2.42 L=2.42 MF=1 spiceprefix=X}
C {lab_pin.sym} 3200 680 0 0 {name=l157 lab=hi_p}
C {lab_pin.sym} 3200 740 0 0 {name=l158 lab=threshold}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 830 0 0 {name=CMHIP0 model=cap_mim_m3_1 W=2.4 L=2.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 3200 800 0 0 {name=l159 lab=hi_p}
C {lab_pin.sym} 3200 860 0 0 {name=l160 lab=threshold}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 950 0 0 {name=CMHIP1 model=cap_mim_m3_1 W=2.4 L=2.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 3200 920 0 0 {name=l161 lab=hi_p}
C {lab_pin.sym} 3200 980 0 0 {name=l162 lab=threshold}
C {sky130_fd_pr/nfet_01v8.sym} 3200 1070 0 0 {name=MRHIP W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3220 1040 0 1 {name=l163 lab=hi_p}
C {lab_pin.sym} 3180 1070 0 0 {name=l164 lab=cmp_reset}
C {lab_pin.sym} 3220 1100 0 1 {name=l165 lab=g1}
C {lab_pin.sym} 3220 1070 0 1 {name=l166 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3500 -250 0 0 {name=C1HIN0 model=cap_mim_m3_1 W=2.4 L=2.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 3500 -280 0 0 {name=l169 lab=hi_n}
C {lab_pin.sym} 3500 -220 0 0 {name=l170 lab=vinn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3500 -130 0 0 {name=C1HIN1 model=cap_mim_m3_1 W=2.4 L=2.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 3500 -160 0 0 {name=l171 lab=hi_n}
C {lab_pin.sym} 3500 -100 0 0 {name=l172 lab=vinn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3500 -10 0 0 {name=C1HIN2 model=cap_mim_m3_1 W=2.4 L=2.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 3500 -40 0 0 {name=l173 lab=hi_n}
C {lab_pin.sym} 3500 20 0 0 {name=l174 lab=vinn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3500 110 0 0 {name=C1HIN3 model=cap_mim_m3_1 W=2.4 L=2.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 3500 80 0 0 {name=l175 lab=hi_n}
C {lab_pin.sym} 3500 140 0 0 {name=l176 lab=vinn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3500 230 0 0 {name=C1HIN4 model=cap_mim_m3_1 W=2.4 L=2.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 3500 200 0 0 {name=l177 lab=hi_n}
C {lab_pin.sym} 3500 260 0 0 {name=l178 lab=vinn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3500 350 0 0 {name=C1HIN5 model=cap_mim_m3_1 W=2.4 L=2.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 3500 320 0 0 {name=l179 lab=hi_n}
C {lab_pin.sym} 3500 380 0 0 {name=l180 lab=vinn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3500 470 0 0 {name=C1HIN6 model=cap_mim_m3_1 W=2.4 L=2.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 3500 440 0 0 {name=l181 lab=hi_n}
C {lab_pin.sym} 3500 500 0 0 {name=l182 lab=vinn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3500 590 0 0 {name=C1HIN7 model=cap_mim_m3_1 W=2.4 L=2.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 3500 560 0 0 {name=l183 lab=hi_n}
C {lab_pin.sym} 3500 620 0 0 {name=l184 lab=vinn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3500 710 0 0 {name=C2HIN model=cap_mim_m3_1 W=2.42 L=2.42 MF=1 spiceprefix=X}
C {lab_pin.sym} 3500 680 0 0 {name=l185 lab=hi_n}
C {lab_pin.sym} 3500 740 0 0 {name=l186 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3500 830 0 0 {name=CMHIN0 model=cap_mim_m3_1 W=2.4 L=2.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 3500 800 0 0 {name=l187 lab=hi_n}
C {lab_pin.sym} 3500 860 0 0 {name=l188 lab=threshold}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3500 950 0 0 {name=CMHIN1 model=cap_mim_m3_1 W=2.4 L=2.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 3500 920 0 0 {name=l189 lab=hi_n}
C {lab_pin.sym} 3500 980 0 0 {name=l190 lab=threshold}
C {sky130_fd_pr/nfet_01v8.sym} 3500 1070 0 0 {name=MRHIN W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3520 1040 0 1 {name=l191 lab=hi_n}
C {lab_pin.sym} 3480 1070 0 0 {name=l192 lab=cmp_reset}
C {lab_pin.sym} 3520 1100 0 1 {name=l193 lab=g1}
C {lab_pin.sym} 3520 1070 0 1 {name=l194 lab=vss}
T {---- LO comparator network, C2 on side n ----} 3840 -340 0 0 0.3 0.3 {}
T {The CM caps pull both nodes down as the input CM rises, so the PMOS inputs sit near g1.} 3960 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3900 -250 0 0 {name=C1LOP0 model=cap_mim_m3_1 W=2.4 L=2.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 3900 -280 0 0 {name=l197 lab=lo_p}
C {lab_pin.sym} 3900 -220 0 0 {name=l198 lab=vinp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3900 -130 0 0 {name=C1LOP1 model=cap_mim_m3_1 W=2.4 L=2.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 3900 -160 0 0 {name=l199 lab=lo_p}
C {lab_pin.sym} 3900 -100 0 0 {name=l200 lab=vinp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3900 -10 0 0 {name=C1LOP2 model=cap_mim_m3_1 W=2.4 L=2.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 3900 -40 0 0 {name=l201 lab=lo_p}
C {lab_pin.sym} 3900 20 0 0 {name=l202 lab=vinp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3900 110 0 0 {name=C1LOP3 model=cap_mim_m3_1 W=2.4 L=2.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 3900 80 0 0 {name=l203 lab=lo_p}
C {lab_pin.sym} 3900 140 0 0 {name=l204 lab=vinp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3900 230 0 0 {name=C1LOP4 model=cap_mim_m3_1 W=2.4 L=2.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 3900 200 0 0 {name=l205 lab=lo_p}
C {lab_pin.sym} 3900 260 0 0 {name=l206 lab=vinp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3900 350 0 0 {name=C1LOP5 model=cap_mim_m3_1 W=2.4 L=2.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 3900 320 0 0 {name=l207 lab=lo_p}
C {lab_pin.sym} 3900 380 0 0 {name=l208 lab=vinp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3900 470 0 0 {name=C1LOP6 model=cap_mim_m3_1 W=2.4 L=2.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 3900 440 0 0 {name=l209 lab=lo_p}
C {lab_pin.sym} 3900 500 0 0 {name=l210 lab=vinp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3900 590 0 0 {name=C1LOP7 model=cap_mim_m3_1 W=2.4 L=2.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 3900 560 0 0 {name=l211 lab=lo_p}
C {lab_pin.sym} 3900 620 0 0 {name=l212 lab=vinp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3900 710 0 0 {name=C2LOP model=cap_mim_m3_1 W=2.42 L=2.42 MF=1 spiceprefix=X}
C {lab_pin.sym} 3900 680 0 0 {name=l213 lab=lo_p}
C {lab_pin.sym} 3900 740 0 0 {name=l214 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3900 830 0 0 {name=CMLOP0 model=cap_mim_m3_1 W=2.4 L=2.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 3900 800 0 0 {name=l215 lab=lo_p}
C {lab_pin.sym} 3900 860 0 0 {name=l216 lab=threshold}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3900 950 0 0 {name=CMLOP1 model=cap_mim_m3_1 W=2.4 L=2.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 3900 920 0 0 {name=l217 lab=lo_p}
C {lab_pin.sym} 3900 980 0 0 {name=l218 lab=threshold}
C {sky130_fd_pr/nfet_01v8.sym} 3900 1070 0 0 {name=MRLOP W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3920 1040 0 1 {name=l219 lab=lo_p}
C {lab_pin.sym} 3880 1070 0 0 {name=l220 lab=cmp_reset}
C {lab_pin.sym} 3920 1100 0 1 {name=l221 lab=g1}
C {lab_pin.sym} 3920 1070 0 1 {name=l222 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4200 -250 0 0 {name=C1LON0 model=cap_mim_m3_1 W=2.4 L=2.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 4200 -280 0 0 {name=l225 lab=lo_n}
C {lab_pin.sym} 4200 -220 0 0 {name=l226 lab=vinn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4200 -130 0 0 {name=C1LON1 model=cap_mim_m3_1 W=2.4 L=2.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 4200 -160 0 0 {name=l227 lab=lo_n}
C {lab_pin.sym} 4200 -100 0 0 {name=l228 lab=vinn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4200 -10 0 0 {name=C1LON2 model=cap_mim_m3_1 W=2.4 L=2.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 4200 -40 0 0 {name=l229 lab=lo_n}
C {lab_pin.sym} 4200 20 0 0 {name=l230 lab=vinn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4200 110 0 0 {name=C1LON3 model=cap_mim_m3_1 W=2.4 L=2.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 4200 80 0 0 {name=l231 lab=lo_n}
C {lab_pin.sym} 4200 140 0 0 {name=l232 lab=vinn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4200 230 0 0 {name=C1LON4 model=cap_mim_m3_1 W=2.4 L=2.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 4200 200 0 0 {name=l233 lab=lo_n}
C {lab_pin.sym} 4200 260 0 0 {name=l234 lab=vinn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4200 350 0 0 {name=C1LON5 model=cap_mim_m3_1 W=2.4 L=2.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 4200 320 0 0 {name=l235 lab=lo_n}
C {lab_pin.sym} 4200 380 0 0 {name=l236 lab=vinn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4200 470 0 0 {name=C1LON6 model=cap_mim_m3_1 W=2.4 L=2.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 4200 440 0 0 {name=l237 lab=lo_n}
C {lab_pin.sym} 4200 500 0 0 {name=l238 lab=vinn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4200 590 0 0 {name=C1LON7 model=cap_mim_m3_1 W=2.4 L=2.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 4200 560 0 0 {name=l239 lab=lo_n}
C {lab_pin.sym} 4200 620 0 0 {name=l240 lab=vinn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4200 710 0 0 {name=C2LON model=cap_mim_m3_1 W=2.42 L=2.42 MF=1 spiceprefix=X}
C {lab_pin.sym} 4200 680 0 0 {name=l241 lab=lo_n}
C {lab_pin.sym} 4200 740 0 0 {name=l242 lab=threshold}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4200 830 0 0 {name=CMLON0 model=cap_mim_m3_1 W=2.4 L=2.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 4200 800 0 0 {name=l243 lab=lo_n}
C {lab_pin.sym} 4200 860 0 0 {name=l244 lab=threshold}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4200 950 0 0 {name=CMLON1 model=cap_mim_m3_1 W=2.4 L=2.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 4200 920 0 0 {name=l245 lab=lo_n}
C {lab_pin.sym} 4200 980 0 0 {name=l246 lab=threshold}
C {sky130_fd_pr/nfet_01v8.sym} 4200 1070 0 0 {name=MRLON W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4220 1040 0 1 {name=l247 lab=lo_n}
C {lab_pin.sym} 4180 1070 0 0 {name=l248 lab=cmp_reset}
C {lab_pin.sym} 4220 1100 0 1 {name=l249 lab=g1}
C {lab_pin.sym} 4220 1070 0 1 {name=l250 lab=vss}
