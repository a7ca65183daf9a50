v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------
comparator.sch    StrongARM latch comparator with SR output latch
--------------------------------------------------------} -400 -700 0 0 0.4 0.4 {}
C {ipin.sym} -400 -640 0 0 {name=p1 lab=inp}
C {ipin.sym} -240 -640 0 0 {name=p2 lab=inn}
C {ipin.sym} -80 -640 0 0 {name=p3 lab=clk}
C {opin.sym} 80 -640 0 0 {name=p4 lab=q}
C {opin.sym} 240 -640 0 0 {name=p5 lab=qb}
C {opin.sym} 400 -640 0 0 {name=p6 lab=up_b}
C {opin.sym} 560 -640 0 0 {name=p7 lab=down_b}
C {iopin.sym} 720 -640 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 -600 0 0 {name=p9 lab=vss}
T {---- Tail and input pair ----} -60 -340 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -250 0 0 {name=MTAIL W=12 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -280 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -250 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 -220 0 1 {name=l3 lab=tail}
C {lab_pin.sym} 20 -250 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 -90 0 0 {name=MINP W=12 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -120 0 1 {name=l5 lab=tail}
C {lab_pin.sym} -20 -90 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 20 -60 0 1 {name=l7 lab=xa}
C {lab_pin.sym} 20 -90 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 70 0 0 {name=MINN W=12 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 40 0 1 {name=l9 lab=tail}
C {lab_pin.sym} -20 70 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 20 100 0 1 {name=l11 lab=xb}
C {lab_pin.sym} 20 70 0 1 {name=l12 lab=vdd}
T {---- Regenerative pair ----} 340 -340 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -250 0 0 {name=MXPA W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 -280 0 1 {name=l13 lab=xa}
C {lab_pin.sym} 380 -250 0 0 {name=l14 lab=ob}
C {lab_pin.sym} 420 -220 0 1 {name=l15 lab=oa}
C {lab_pin.sym} 420 -250 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 -90 0 0 {name=MXPB W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 -120 0 1 {name=l17 lab=xb}
C {lab_pin.sym} 380 -90 0 0 {name=l18 lab=oa}
C {lab_pin.sym} 420 -60 0 1 {name=l19 lab=ob}
C {lab_pin.sym} 420 -90 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 70 0 0 {name=MXNA W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 40 0 1 {name=l21 lab=oa}
C {lab_pin.sym} 380 70 0 0 {name=l22 lab=ob}
C {lab_pin.sym} 420 100 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 420 70 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 230 0 0 {name=MXNB W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 200 0 1 {name=l25 lab=ob}
C {lab_pin.sym} 380 230 0 0 {name=l26 lab=oa}
C {lab_pin.sym} 420 260 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 420 230 0 1 {name=l28 lab=vss}
T {---- Reset while clk is high ----} 740 -340 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -250 0 0 {name=MRXA W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 -280 0 1 {name=l29 lab=xa}
C {lab_pin.sym} 780 -250 0 0 {name=l30 lab=clk}
C {lab_pin.sym} 820 -220 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 820 -250 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 -90 0 0 {name=MRXB W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 -120 0 1 {name=l33 lab=xb}
C {lab_pin.sym} 780 -90 0 0 {name=l34 lab=clk}
C {lab_pin.sym} 820 -60 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 820 -90 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 70 0 0 {name=MROA W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 40 0 1 {name=l37 lab=oa}
C {lab_pin.sym} 780 70 0 0 {name=l38 lab=clk}
C {lab_pin.sym} 820 100 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 820 70 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 230 0 0 {name=MROB W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 200 0 1 {name=l41 lab=ob}
C {lab_pin.sym} 780 230 0 0 {name=l42 lab=clk}
C {lab_pin.sym} 820 260 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 820 230 0 1 {name=l44 lab=vss}
T {---- Output latch ----} 1140 -340 0 0 0.3 0.3 {}
T {ob rises when inp is above inn. up_b or down_b falls on the decision and returns high at reset, while q holds until the next decision.} 1260 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -250 0 0 {name=MPUP W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 -280 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 1180 -250 0 0 {name=l46 lab=ob}
C {lab_pin.sym} 1220 -220 0 1 {name=l47 lab=up_b}
C {lab_pin.sym} 1220 -250 0 1 {name=l48 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -90 0 0 {name=MNUP W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 -120 0 1 {name=l49 lab=up_b}
C {lab_pin.sym} 1180 -90 0 0 {name=l50 lab=ob}
C {lab_pin.sym} 1220 -60 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1220 -90 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 70 0 0 {name=MPDOWN W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 40 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 1180 70 0 0 {name=l54 lab=oa}
C {lab_pin.sym} 1220 100 0 1 {name=l55 lab=down_b}
C {lab_pin.sym} 1220 70 0 1 {name=l56 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 230 0 0 {name=MNDOWN W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 200 0 1 {name=l57 lab=down_b}
C {lab_pin.sym} 1180 230 0 0 {name=l58 lab=oa}
C {lab_pin.sym} 1220 260 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1220 230 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -250 0 0 {name=MPQA W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 -280 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 1580 -250 0 0 {name=l62 lab=up_b}
C {lab_pin.sym} 1620 -220 0 1 {name=l63 lab=q}
C {lab_pin.sym} 1620 -250 0 1 {name=l64 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -90 0 0 {name=MPQB W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 -120 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 1580 -90 0 0 {name=l66 lab=qb}
C {lab_pin.sym} 1620 -60 0 1 {name=l67 lab=q}
C {lab_pin.sym} 1620 -90 0 1 {name=l68 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 70 0 0 {name=MNQA W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 40 0 1 {name=l69 lab=q}
C {lab_pin.sym} 1580 70 0 0 {name=l70 lab=up_b}
C {lab_pin.sym} 1620 100 0 1 {name=l71 lab=n_q}
C {lab_pin.sym} 1620 70 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 230 0 0 {name=MNQB W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 200 0 1 {name=l73 lab=n_q}
C {lab_pin.sym} 1580 230 0 0 {name=l74 lab=qb}
C {lab_pin.sym} 1620 260 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 1620 230 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 390 0 0 {name=MPQBA W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 360 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 1580 390 0 0 {name=l78 lab=down_b}
C {lab_pin.sym} 1620 420 0 1 {name=l79 lab=qb}
C {lab_pin.sym} 1620 390 0 1 {name=l80 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1600 550 0 0 {name=MPQBB W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 520 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 1580 550 0 0 {name=l82 lab=q}
C {lab_pin.sym} 1620 580 0 1 {name=l83 lab=qb}
C {lab_pin.sym} 1620 550 0 1 {name=l84 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 710 0 0 {name=MNQBA W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 680 0 1 {name=l85 lab=qb}
C {lab_pin.sym} 1580 710 0 0 {name=l86 lab=down_b}
C {lab_pin.sym} 1620 740 0 1 {name=l87 lab=n_qb}
C {lab_pin.sym} 1620 710 0 1 {name=l88 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 870 0 0 {name=MNQBB W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 840 0 1 {name=l89 lab=n_qb}
C {lab_pin.sym} 1580 870 0 0 {name=l90 lab=q}
C {lab_pin.sym} 1620 900 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 1620 870 0 1 {name=l92 lab=vss}
T {12 um tail, 1.7 ns decision at ss 0 C} 40 -200 0 0 0.2 0.2 {}
T {short PMOS inputs work near gnd1} 40 -40 0 0 0.2 0.2 {}
T {3 um cross pair regenerates fast} 440 -200 0 0 0.2 0.2 {}
T {half width, pulls low} 440 120 0 0 0.2 0.2 {}
T {minimum reset switches} 840 -200 0 0 0.2 0.2 {}
T {small output inverters} 1240 -200 0 0 0.2 0.2 {}
T {SR latch holds the decision} 1640 -200 0 0 0.2 0.2 {}
