v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
opamp.sch : fully differential folded-cascode Miller opamp
------------------------------------------------------------} -400 -640 0 0 0.4 0.4 {}
C {ipin.sym} -360 -480 0 0 {name=p1 lab=inp}
C {ipin.sym} -360 -440 0 0 {name=p2 lab=inn}
C {opin.sym} -360 -400 0 0 {name=p3 lab=outp}
C {opin.sym} -360 -360 0 0 {name=p4 lab=outn}
C {ipin.sym} -360 -320 0 0 {name=p5 lab=cmc}
C {iopin.sym} -360 -280 0 0 {name=p6 lab=ib}
C {opin.sym} -360 -240 0 0 {name=p7 lab=vbp}
C {iopin.sym} -360 -200 0 0 {name=p8 lab=vdd}
C {iopin.sym} -360 -160 0 0 {name=p9 lab=vss}
C {opin.sym} -360 -120 0 0 {name=p10 lab=tail}
T {Bias} -400 -110 0 0 0.4 0.4 {}
L 4 -400 -88 2000 -88 {}
T {Raising cmc raises the output common mode.} 300 -108 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 0 0 0 {name=M1 W=8 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -380 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -380 30 0 1 {name=l2 lab=ib}
C {lab_pin.sym} -420 0 0 0 {name=l3 lab=vbp}
C {lab_pin.sym} -380 0 0 1 {name=l4 lab=vdd}
T {reference diode, 20 uA fast} -320 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 20 0 0 0 {name=R1 W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 20 -30 0 0 {name=l5 lab=ib}
C {lab_pin.sym} 20 30 0 0 {name=l6 lab=vbp}
C {lab_pin.sym} 0 0 0 0 {name=l7 lab=vss}
T {filters the ib wire} 100 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 0 0 0 {name=C1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 440 -30 0 0 {name=l8 lab=vbp}
C {lab_pin.sym} 440 30 0 0 {name=l9 lab=vdd}
T {vbp decoupling} 520 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 860 0 0 0 {name=M2 W=4 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 880 -30 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 880 30 0 1 {name=l11 lab=vcn}
C {lab_pin.sym} 840 0 0 0 {name=l12 lab=vbp}
C {lab_pin.sym} 880 0 0 1 {name=l13 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1280 0 0 0 {name=M3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1300 -30 0 1 {name=l14 lab=vcn}
C {lab_pin.sym} 1300 30 0 1 {name=l15 lab=vs}
C {lab_pin.sym} 1260 0 0 0 {name=l16 lab=vcn}
C {lab_pin.sym} 1300 0 0 1 {name=l17 lab=vss}
T {short L lifts vcn above the cascode Vgs} 1360 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1700 0 0 0 {name=R4 W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1700 -30 0 0 {name=l18 lab=vs}
C {lab_pin.sym} 1700 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1680 0 0 0 {name=l20 lab=vss}
T {adds sink headroom} 1780 70 0 0 0.2 0.2 {}
T {Input pair and tail} -400 190 0 0 0.4 0.4 {}
L 4 -400 212 2000 212 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 300 0 0 {name=M4 W=8 L=0.5 nf=1 mult=25 model=pfet_01v8 spiceprefix=X
ad=1.206 pd=8.622
as=1.206 ps=8.622
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -380 270 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} -380 330 0 1 {name=l22 lab=tail}
C {lab_pin.sym} -420 300 0 0 {name=l23 lab=vbp}
C {lab_pin.sym} -380 300 0 1 {name=l24 lab=vdd}
T {25 units, 500 uA fast} -320 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 20 300 0 0 {name=M5 W=16 L=0.15 nf=1 mult=8 model=pfet_01v8 spiceprefix=X
ad=2.32 pd=16.29
as=2.9 ps=20.36
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 40 270 0 1 {name=l25 lab=tail}
C {lab_pin.sym} 40 330 0 1 {name=l26 lab=fa}
C {lab_pin.sym} 0 300 0 0 {name=l27 lab=inp}
C {lab_pin.sym} 40 300 0 1 {name=l28 lab=vdd}
T {weak inversion, gates near 0.1 V} 100 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 300 0 0 {name=M6 W=16 L=0.15 nf=1 mult=8 model=pfet_01v8 spiceprefix=X
ad=2.32 pd=16.29
as=2.9 ps=20.36
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 460 270 0 1 {name=l29 lab=tail}
C {lab_pin.sym} 460 330 0 1 {name=l30 lab=fb}
C {lab_pin.sym} 420 300 0 0 {name=l31 lab=inn}
C {lab_pin.sym} 460 300 0 1 {name=l32 lab=vdd}
T {Folded cascode} -400 490 0 0 0.4 0.4 {}
L 4 -400 512 2000 512 {}
T {The PMOS cascode gates sit on vss. Their sources settle near 1 V, so the top sources stay saturated at 1.4 V.} 300 492 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 600 0 0 {name=M7 W=3.55 L=0.35 nf=1 mult=18 model=nfet_01v8 spiceprefix=X
ad=0.5147 pd=3.84
as=0.5719 ps=4.267
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -380 570 0 1 {name=l33 lab=fa}
C {lab_pin.sym} -380 630 0 1 {name=l34 lab=vss}
C {lab_pin.sym} -420 600 0 0 {name=l35 lab=cmc}
C {lab_pin.sym} -380 600 0 1 {name=l36 lab=vss}
T {18 fingers, 4.5 times the cmamp diode} -320 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 20 600 0 0 {name=M8 W=3.55 L=0.35 nf=1 mult=18 model=nfet_01v8 spiceprefix=X
ad=0.5147 pd=3.84
as=0.5719 ps=4.267
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 40 570 0 1 {name=l37 lab=fb}
C {lab_pin.sym} 40 630 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 0 600 0 0 {name=l39 lab=cmc}
C {lab_pin.sym} 40 600 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 440 600 0 0 {name=M9 W=6 L=0.5 nf=1 mult=8 model=nfet_01v8 spiceprefix=X
ad=0.87 pd=6.29
as=1.087 ps=7.862
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 460 570 0 1 {name=l41 lab=oa}
C {lab_pin.sym} 460 630 0 1 {name=l42 lab=fa}
C {lab_pin.sym} 420 600 0 0 {name=l43 lab=vcn}
C {lab_pin.sym} 460 600 0 1 {name=l44 lab=vss}
T {25 uA per finger} 520 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 860 600 0 0 {name=M10 W=6 L=0.5 nf=1 mult=8 model=nfet_01v8 spiceprefix=X
ad=0.87 pd=6.29
as=1.087 ps=7.862
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 880 570 0 1 {name=l45 lab=ob}
C {lab_pin.sym} 880 630 0 1 {name=l46 lab=fb}
C {lab_pin.sym} 840 600 0 0 {name=l47 lab=vcn}
C {lab_pin.sym} 880 600 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1280 600 0 0 {name=M11 W=8 L=0.5 nf=1 mult=10 model=pfet_01v8 spiceprefix=X
ad=1.16 pd=8.29
as=1.392 ps=9.948
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1300 570 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 1300 630 0 1 {name=l50 lab=ta}
C {lab_pin.sym} 1260 600 0 0 {name=l51 lab=vbp}
C {lab_pin.sym} 1300 600 0 1 {name=l52 lab=vdd}
T {10 units, 200 uA fast, 90 V/us into Cc} 1360 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 600 0 0 {name=M12 W=8 L=0.5 nf=1 mult=10 model=pfet_01v8 spiceprefix=X
ad=1.16 pd=8.29
as=1.392 ps=9.948
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1720 570 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 1720 630 0 1 {name=l54 lab=tb}
C {lab_pin.sym} 1680 600 0 0 {name=l55 lab=vbp}
C {lab_pin.sym} 1720 600 0 1 {name=l56 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -400 900 0 0 {name=M13 W=10 L=0.3 nf=1 mult=8 model=pfet_01v8 spiceprefix=X
ad=1.45 pd=10.29
as=1.812 ps=12.86
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -380 870 0 1 {name=l57 lab=ta}
C {lab_pin.sym} -380 930 0 1 {name=l58 lab=oa}
C {lab_pin.sym} -420 900 0 0 {name=l59 lab=vss}
C {lab_pin.sym} -380 900 0 1 {name=l60 lab=vdd}
T {gate on vss} -320 970 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 20 900 0 0 {name=M14 W=10 L=0.3 nf=1 mult=8 model=pfet_01v8 spiceprefix=X
ad=1.45 pd=10.29
as=1.812 ps=12.86
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 40 870 0 1 {name=l61 lab=tb}
C {lab_pin.sym} 40 930 0 1 {name=l62 lab=ob}
C {lab_pin.sym} 0 900 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 40 900 0 1 {name=l64 lab=vdd}
T {Output stage and compensation} -400 1090 0 0 0.4 0.4 {}
L 4 -400 1112 2000 1112 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 1200 0 0 {name=M15 W=6 L=0.5 nf=1 mult=8 model=nfet_01v8 spiceprefix=X
ad=0.87 pd=6.29
as=1.087 ps=7.862
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -380 1170 0 1 {name=l65 lab=outp}
C {lab_pin.sym} -380 1230 0 1 {name=l66 lab=vss}
C {lab_pin.sym} -420 1200 0 0 {name=l67 lab=oa}
C {lab_pin.sym} -380 1200 0 1 {name=l68 lab=vss}
T {moderate inversion for gm2} -320 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 20 1200 0 0 {name=M16 W=6 L=0.5 nf=1 mult=8 model=nfet_01v8 spiceprefix=X
ad=0.87 pd=6.29
as=1.087 ps=7.862
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 40 1170 0 1 {name=l69 lab=outn}
C {lab_pin.sym} 40 1230 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 0 1200 0 0 {name=l71 lab=ob}
C {lab_pin.sym} 40 1200 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 440 1200 0 0 {name=M17 W=8 L=0.5 nf=1 mult=11 model=pfet_01v8 spiceprefix=X
ad=1.265 pd=9.044
as=1.265 ps=9.044
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 460 1170 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 460 1230 0 1 {name=l74 lab=outp}
C {lab_pin.sym} 420 1200 0 0 {name=l75 lab=vbp}
C {lab_pin.sym} 460 1200 0 1 {name=l76 lab=vdd}
T {11 units, 220 uA fast} 520 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 860 1200 0 0 {name=M18 W=8 L=0.5 nf=1 mult=11 model=pfet_01v8 spiceprefix=X
ad=1.265 pd=9.044
as=1.265 ps=9.044
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 880 1170 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 880 1230 0 1 {name=l78 lab=outn}
C {lab_pin.sym} 840 1200 0 0 {name=l79 lab=vbp}
C {lab_pin.sym} 880 1200 0 1 {name=l80 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 1280 1200 0 0 {name=R2 W=2.85 L=8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1280 1170 0 0 {name=l81 lab=oa}
C {lab_pin.sym} 1280 1230 0 0 {name=l82 lab=za}
C {lab_pin.sym} 1260 1200 0 0 {name=l83 lab=vss}
T {Rz about 1.05k} 1360 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1700 1200 0 0 {name=R3 W=2.85 L=8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1700 1170 0 0 {name=l84 lab=ob}
C {lab_pin.sym} 1700 1230 0 0 {name=l85 lab=zb}
C {lab_pin.sym} 1680 1200 0 0 {name=l86 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -400 1500 0 0 {name=C2 model=cap_mim_m3_1 W=33.2 L=33.2 MF=1 spiceprefix=X}
C {lab_pin.sym} -400 1470 0 0 {name=l87 lab=za}
C {lab_pin.sym} -400 1530 0 0 {name=l88 lab=outp}
T {Cc 2.2 pF} -320 1570 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 20 1500 0 0 {name=C3 model=cap_mim_m3_1 W=33.2 L=33.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l89 lab=zb}
C {lab_pin.sym} 20 1530 0 0 {name=l90 lab=outn}
T {Slew clamp} -400 1690 0 0 0.4 0.4 {}
L 4 -400 1712 2000 1712 {}
T {M27 and M28 keep oa and ob from collapsing while the CM loop slews into amplification, which shortens recovery.} 300 1692 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 1800 0 0 {name=M24 W=4 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -380 1770 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} -380 1830 0 1 {name=l92 lab=vcl}
C {lab_pin.sym} -420 1800 0 0 {name=l93 lab=vbp}
C {lab_pin.sym} -380 1800 0 1 {name=l94 lab=vdd}
T {half unit} -320 1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 20 1800 0 0 {name=M25 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 40 1770 0 1 {name=l95 lab=vcl}
C {lab_pin.sym} 40 1830 0 1 {name=l96 lab=vm}
C {lab_pin.sym} 0 1800 0 0 {name=l97 lab=vcl}
C {lab_pin.sym} 40 1800 0 1 {name=l98 lab=vss}
T {clamp replica} 100 1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 1800 0 0 {name=M26 W=8 L=0.5 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad=1.16 pd=8.29
as=2.32 ps=16.58
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 460 1770 0 1 {name=l99 lab=vm}
C {lab_pin.sym} 460 1830 0 1 {name=l100 lab=vss}
C {lab_pin.sym} 420 1800 0 0 {name=l101 lab=vm}
C {lab_pin.sym} 460 1800 0 1 {name=l102 lab=vss}
T {M15 at low density sets the floor} 520 1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 860 1800 0 0 {name=M27 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 880 1770 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 880 1830 0 1 {name=l104 lab=oa}
C {lab_pin.sym} 840 1800 0 0 {name=l105 lab=vcl}
C {lab_pin.sym} 880 1800 0 1 {name=l106 lab=vss}
T {clamp} 940 1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 1800 0 0 {name=M28 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1300 1770 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 1300 1830 0 1 {name=l108 lab=ob}
C {lab_pin.sym} 1260 1800 0 0 {name=l109 lab=vcl}
C {lab_pin.sym} 1300 1800 0 1 {name=l110 lab=vss}
