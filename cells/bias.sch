v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {===============================================================
bias.sch : stage reference current mirrors with narrow mode
===============================================================} -420 -420 0 0 0.5 0.5 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=ibias}
C {ipin.sym} -400 -160 0 0 {name=p2 lab=narrow}
C {iopin.sym} -400 -120 0 0 {name=p3 lab=ib1}
C {iopin.sym} -400 -80 0 0 {name=p4 lab=ib2}
C {iopin.sym} -400 -40 0 0 {name=p5 lab=ib3}
C {iopin.sym} -400 0 0 0 {name=p6 lab=ib4}
C {iopin.sym} -400 40 0 0 {name=p7 lab=ib5}
C {iopin.sym} -400 80 0 0 {name=p8 lab=ib6}
C {iopin.sym} -400 120 0 0 {name=p9 lab=ib7}
C {iopin.sym} -400 160 0 0 {name=p10 lab=ib8}
C {iopin.sym} -400 200 0 0 {name=p11 lab=vdd}
C {iopin.sym} -400 240 0 0 {name=p12 lab=vss}
T {----------------
Master diode
----------------} -80 -90 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 80 0 0 {name=MN1 W=8 L=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 50 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} -20 80 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 110 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 80 0 1 {name=l4 lab=vss}
T {2 fingers of 4/4 um, 5 uA per finger at narrow=0} -40 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 380 80 0 0 {name=MN2 W=24 L=4 nf=6 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 400 50 0 1 {name=l5 lab=ibias}
C {lab_pin.sym} 360 80 0 0 {name=l6 lab=narrow_gate}
C {lab_pin.sym} 400 110 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 400 80 0 1 {name=l8 lab=vss}
T {6 more fingers cut every output to a quarter} 340 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 80 0 0 {name=C1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 760 50 0 0 {name=l9 lab=ibias}
C {lab_pin.sym} 760 110 0 0 {name=l10 lab=vss}
T {about 0.8 pF filters the gate line} 720 130 0 0 0.2 0.2 {}
T {---------------------
Narrow leg switch
---------------------} -80 230 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MP1 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 370 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} -20 400 0 0 {name=l12 lab=narrow}
C {lab_pin.sym} 20 430 0 1 {name=l13 lab=narrow_n}
C {lab_pin.sym} 20 400 0 1 {name=l14 lab=vdd}
T {control inverter, no DC load} -40 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 380 400 0 0 {name=MN3 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 400 370 0 1 {name=l15 lab=narrow_n}
C {lab_pin.sym} 360 400 0 0 {name=l16 lab=narrow}
C {lab_pin.sym} 400 430 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 400 400 0 1 {name=l18 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 760 400 0 0 {name=MN4 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 780 370 0 1 {name=l19 lab=narrow_gate}
C {lab_pin.sym} 740 400 0 0 {name=l20 lab=narrow}
C {lab_pin.sym} 780 430 0 1 {name=l21 lab=ibias}
C {lab_pin.sym} 780 400 0 1 {name=l22 lab=vss}
T {passes the gate voltage and carries no DC} 720 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 400 0 0 {name=MN5 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1160 370 0 1 {name=l23 lab=narrow_gate}
C {lab_pin.sym} 1120 400 0 0 {name=l24 lab=narrow_n}
C {lab_pin.sym} 1160 430 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 1160 400 0 1 {name=l26 lab=vss}
T {holds the extra fingers off} 1100 450 0 0 0.2 0.2 {}
T {-----------------
Stage outputs
-----------------} -80 550 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 720 0 0 {name=MN6 W=16 L=4 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 690 0 1 {name=l27 lab=ib1}
C {lab_pin.sym} -20 720 0 0 {name=l28 lab=ibias}
C {lab_pin.sym} 20 750 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 20 720 0 1 {name=l30 lab=vss}
T {4 fingers give 20 uA, L=4 keeps it flat above 0.4 V} -40 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 380 720 0 0 {name=MN7 W=16 L=4 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 400 690 0 1 {name=l31 lab=ib2}
C {lab_pin.sym} 360 720 0 0 {name=l32 lab=ibias}
C {lab_pin.sym} 400 750 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 400 720 0 1 {name=l34 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 760 720 0 0 {name=MN8 W=16 L=4 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 780 690 0 1 {name=l35 lab=ib3}
C {lab_pin.sym} 740 720 0 0 {name=l36 lab=ibias}
C {lab_pin.sym} 780 750 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 780 720 0 1 {name=l38 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1140 720 0 0 {name=MN9 W=16 L=4 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1160 690 0 1 {name=l39 lab=ib4}
C {lab_pin.sym} 1120 720 0 0 {name=l40 lab=ibias}
C {lab_pin.sym} 1160 750 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 1160 720 0 1 {name=l42 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 960 0 0 {name=MN10 W=16 L=4 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 930 0 1 {name=l43 lab=ib5}
C {lab_pin.sym} -20 960 0 0 {name=l44 lab=ibias}
C {lab_pin.sym} 20 990 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 20 960 0 1 {name=l46 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 380 960 0 0 {name=MN11 W=16 L=4 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 400 930 0 1 {name=l47 lab=ib6}
C {lab_pin.sym} 360 960 0 0 {name=l48 lab=ibias}
C {lab_pin.sym} 400 990 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 400 960 0 1 {name=l50 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 760 960 0 0 {name=MN12 W=16 L=4 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 780 930 0 1 {name=l51 lab=ib7}
C {lab_pin.sym} 740 960 0 0 {name=l52 lab=ibias}
C {lab_pin.sym} 780 990 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 780 960 0 1 {name=l54 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1140 960 0 0 {name=MN13 W=16 L=4 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1160 930 0 1 {name=l55 lab=ib8}
C {lab_pin.sym} 1120 960 0 0 {name=l56 lab=ibias}
C {lab_pin.sym} 1160 990 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 1160 960 0 1 {name=l58 lab=vss}
