v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {=============================================================
clockgen.sch : four-phase non-overlapping clock generator
=============================================================} -420 -420 0 0 0.5 0.5 {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=clk}
C {opin.sym} -400 -160 0 0 {name=p2 lab=aa}
C {opin.sym} -400 -120 0 0 {name=p3 lab=a}
C {opin.sym} -400 -80 0 0 {name=p4 lab=ba}
C {opin.sym} -400 -40 0 0 {name=p5 lab=b}
C {opin.sym} -400 0 0 0 {name=p6 lab=trk}
C {iopin.sym} -400 40 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 80 0 0 {name=p8 lab=vss}
T {----------------------
Clock input buffer
----------------------} -80 -90 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 80 0 0 {name=MP1 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 50 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 80 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 110 0 1 {name=l3 lab=clk_n}
C {lab_pin.sym} 20 80 0 1 {name=l4 lab=vdd}
T {1/2 um restores the bench edge} -40 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 380 80 0 0 {name=MN1 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 400 50 0 1 {name=l5 lab=clk_n}
C {lab_pin.sym} 360 80 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 400 110 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 400 80 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 760 80 0 0 {name=MP2 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 780 50 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 740 80 0 0 {name=l10 lab=clk_n}
C {lab_pin.sym} 780 110 0 1 {name=l11 lab=clk_p}
C {lab_pin.sym} 780 80 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1140 80 0 0 {name=MN2 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1160 50 0 1 {name=l13 lab=clk_p}
C {lab_pin.sym} 1120 80 0 0 {name=l14 lab=clk_n}
C {lab_pin.sym} 1160 110 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1160 80 0 1 {name=l16 lab=vss}
T {---------------------
Advanced phase aa
---------------------} -80 230 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MP3 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 370 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} -20 400 0 0 {name=l18 lab=clk_n}
C {lab_pin.sym} 20 430 0 1 {name=l19 lab=aa_nor}
C {lab_pin.sym} 20 400 0 1 {name=l20 lab=vdd}
T {series PMOS 2 um against 0.6 um NMOS} -40 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 380 400 0 0 {name=MP4 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 400 370 0 1 {name=l21 lab=aa_nor}
C {lab_pin.sym} 360 400 0 0 {name=l22 lab=b_late}
C {lab_pin.sym} 400 430 0 1 {name=l23 lab=aa_set}
C {lab_pin.sym} 400 400 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 760 400 0 0 {name=MN3 W=0.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 780 370 0 1 {name=l25 lab=aa_set}
C {lab_pin.sym} 740 400 0 0 {name=l26 lab=clk_n}
C {lab_pin.sym} 780 430 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 780 400 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1140 400 0 0 {name=MN4 W=0.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1160 370 0 1 {name=l29 lab=aa_set}
C {lab_pin.sym} 1120 400 0 0 {name=l30 lab=b_late}
C {lab_pin.sym} 1160 430 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1160 400 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1520 400 0 0 {name=MP5 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1540 370 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 1500 400 0 0 {name=l34 lab=aa_set}
C {lab_pin.sym} 1540 430 0 1 {name=l35 lab=aa_n}
C {lab_pin.sym} 1540 400 0 1 {name=l36 lab=vdd}
T {taper of 3 into the driver} 1480 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 400 0 0 {name=MN5 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1920 370 0 1 {name=l37 lab=aa_n}
C {lab_pin.sym} 1880 400 0 0 {name=l38 lab=aa_set}
C {lab_pin.sym} 1920 430 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1920 400 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 640 0 0 {name=MP6 W=6.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 610 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} -20 640 0 0 {name=l42 lab=aa_n}
C {lab_pin.sym} 20 670 0 1 {name=l43 lab=aa}
C {lab_pin.sym} 20 640 0 1 {name=l44 lab=vdd}
T {3/6 um drives 190 fF in 0.6 ns at tt} -40 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 380 640 0 0 {name=MN6 W=3.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 400 610 0 1 {name=l45 lab=aa}
C {lab_pin.sym} 360 640 0 0 {name=l46 lab=aa_n}
C {lab_pin.sym} 400 670 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 400 640 0 1 {name=l48 lab=vss}
T {---------------
Delay for a
---------------} -80 790 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 960 0 0 {name=MP7 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 930 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} -20 960 0 0 {name=l50 lab=aa_n}
C {lab_pin.sym} 20 990 0 1 {name=l51 lab=aa_rc}
C {lab_pin.sym} 20 960 0 1 {name=l52 lab=vdd}
T {2 um keeps its resistance small against R} -40 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 380 960 0 0 {name=RAA W=0.35 L=28.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 380 930 0 1 {name=l53 lab=aa_rc}
C {lab_pin.sym} 380 990 0 1 {name=l54 lab=aa_wait}
C {lab_pin.sym} 360 960 0 0 {name=l55 lab=vss}
T {about 27 kOhm, RC sets 7.7 ns at ss, 4.3 ns at ff} 340 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 960 0 0 {name=MN7 W=0.42 L=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 780 930 0 1 {name=l56 lab=aa_wait}
C {lab_pin.sym} 740 960 0 0 {name=l57 lab=aa_n}
C {lab_pin.sym} 780 990 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 780 960 0 1 {name=l59 lab=vss}
T {L=1 slows the reset so the hold path ends the phase} 720 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1140 960 0 0 {name=CAA model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 1140 930 0 0 {name=l60 lab=aa_wait}
C {lab_pin.sym} 1140 990 0 0 {name=l61 lab=vss}
T {about 210 fF} 1100 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1520 960 0 0 {name=MP8 W=12.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1540 930 0 1 {name=l62 lab=vdd}
C {lab_pin.sym} 1500 960 0 0 {name=l63 lab=aa_wait}
C {lab_pin.sym} 1540 990 0 1 {name=l64 lab=aa_ready_n}
C {lab_pin.sym} 1540 960 0 1 {name=l65 lab=vdd}
T {wide, PMOS-heavy detector narrows the corner spread} 1480 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 960 0 0 {name=MN8 W=3.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1920 930 0 1 {name=l66 lab=aa_ready_n}
C {lab_pin.sym} 1880 960 0 0 {name=l67 lab=aa_wait}
C {lab_pin.sym} 1920 990 0 1 {name=l68 lab=vss}
C {lab_pin.sym} 1920 960 0 1 {name=l69 lab=vss}
T {--------------
Hold of aa
--------------} -80 1110 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1280 0 0 {name=MP9 W=1.0 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1250 0 1 {name=l70 lab=vdd}
C {lab_pin.sym} -20 1280 0 0 {name=l71 lab=aa}
C {lab_pin.sym} 20 1310 0 1 {name=l72 lab=aa_hold_1}
C {lab_pin.sym} 20 1280 0 1 {name=l73 lab=vdd}
T {L=0.3 chain gives the 0.8 ns falling lag} -40 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 380 1280 0 0 {name=MN9 W=0.5 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 400 1250 0 1 {name=l74 lab=aa_hold_1}
C {lab_pin.sym} 360 1280 0 0 {name=l75 lab=aa}
C {lab_pin.sym} 400 1310 0 1 {name=l76 lab=vss}
C {lab_pin.sym} 400 1280 0 1 {name=l77 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 760 1280 0 0 {name=MP10 W=1.0 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 780 1250 0 1 {name=l78 lab=vdd}
C {lab_pin.sym} 740 1280 0 0 {name=l79 lab=aa_hold_1}
C {lab_pin.sym} 780 1310 0 1 {name=l80 lab=aa_hold_2}
C {lab_pin.sym} 780 1280 0 1 {name=l81 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1140 1280 0 0 {name=MN10 W=0.5 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1160 1250 0 1 {name=l82 lab=aa_hold_2}
C {lab_pin.sym} 1120 1280 0 0 {name=l83 lab=aa_hold_1}
C {lab_pin.sym} 1160 1310 0 1 {name=l84 lab=vss}
C {lab_pin.sym} 1160 1280 0 1 {name=l85 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1520 1280 0 0 {name=MP11 W=1.0 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1540 1250 0 1 {name=l86 lab=vdd}
C {lab_pin.sym} 1500 1280 0 0 {name=l87 lab=aa_hold_2}
C {lab_pin.sym} 1540 1310 0 1 {name=l88 lab=aa_hold_n}
C {lab_pin.sym} 1540 1280 0 1 {name=l89 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1900 1280 0 0 {name=MN11 W=0.5 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1920 1250 0 1 {name=l90 lab=aa_hold_n}
C {lab_pin.sym} 1880 1280 0 0 {name=l91 lab=aa_hold_2}
C {lab_pin.sym} 1920 1310 0 1 {name=l92 lab=vss}
C {lab_pin.sym} 1920 1280 0 1 {name=l93 lab=vss}
T {-------------------
Delayed phase a
-------------------} -80 1430 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1600 0 0 {name=MP12 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1570 0 1 {name=l94 lab=vdd}
C {lab_pin.sym} -20 1600 0 0 {name=l95 lab=aa_ready_n}
C {lab_pin.sym} 20 1630 0 1 {name=l96 lab=a_nor}
C {lab_pin.sym} 20 1600 0 1 {name=l97 lab=vdd}
T {same NOR as the advanced phase} -40 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 380 1600 0 0 {name=MP13 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 400 1570 0 1 {name=l98 lab=a_nor}
C {lab_pin.sym} 360 1600 0 0 {name=l99 lab=aa_hold_n}
C {lab_pin.sym} 400 1630 0 1 {name=l100 lab=a_set}
C {lab_pin.sym} 400 1600 0 1 {name=l101 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 760 1600 0 0 {name=MN12 W=0.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 780 1570 0 1 {name=l102 lab=a_set}
C {lab_pin.sym} 740 1600 0 0 {name=l103 lab=aa_ready_n}
C {lab_pin.sym} 780 1630 0 1 {name=l104 lab=vss}
C {lab_pin.sym} 780 1600 0 1 {name=l105 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1140 1600 0 0 {name=MN13 W=0.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1160 1570 0 1 {name=l106 lab=a_set}
C {lab_pin.sym} 1120 1600 0 0 {name=l107 lab=aa_hold_n}
C {lab_pin.sym} 1160 1630 0 1 {name=l108 lab=vss}
C {lab_pin.sym} 1160 1600 0 1 {name=l109 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1520 1600 0 0 {name=MP14 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1540 1570 0 1 {name=l110 lab=vdd}
C {lab_pin.sym} 1500 1600 0 0 {name=l111 lab=a_set}
C {lab_pin.sym} 1540 1630 0 1 {name=l112 lab=a_n}
C {lab_pin.sym} 1540 1600 0 1 {name=l113 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1900 1600 0 0 {name=MN14 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1920 1570 0 1 {name=l114 lab=a_n}
C {lab_pin.sym} 1880 1600 0 0 {name=l115 lab=a_set}
C {lab_pin.sym} 1920 1630 0 1 {name=l116 lab=vss}
C {lab_pin.sym} 1920 1600 0 1 {name=l117 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1840 0 0 {name=MP15 W=6.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1810 0 1 {name=l118 lab=vdd}
C {lab_pin.sym} -20 1840 0 0 {name=l119 lab=a_n}
C {lab_pin.sym} 20 1870 0 1 {name=l120 lab=a}
C {lab_pin.sym} 20 1840 0 1 {name=l121 lab=vdd}
T {same driver as the advanced phase} -40 1890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 380 1840 0 0 {name=MN15 W=3.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 400 1810 0 1 {name=l122 lab=a}
C {lab_pin.sym} 360 1840 0 0 {name=l123 lab=a_n}
C {lab_pin.sym} 400 1870 0 1 {name=l124 lab=vss}
C {lab_pin.sym} 400 1840 0 1 {name=l125 lab=vss}
T {----------------------------
Non-overlap delay from a
----------------------------} -80 1990 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2160 0 0 {name=MP16 W=0.42 L=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 2130 0 1 {name=l126 lab=vdd}
C {lab_pin.sym} -20 2160 0 0 {name=l127 lab=a}
C {lab_pin.sym} 20 2190 0 1 {name=l128 lab=a_late_n}
C {lab_pin.sym} 20 2160 0 1 {name=l129 lab=vdd}
T {L=1 on the edge that releases the other phase} -40 2210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 380 2160 0 0 {name=MN16 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 400 2130 0 1 {name=l130 lab=a_late_n}
C {lab_pin.sym} 360 2160 0 0 {name=l131 lab=a}
C {lab_pin.sym} 400 2190 0 1 {name=l132 lab=vss}
C {lab_pin.sym} 400 2160 0 1 {name=l133 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 760 2160 0 0 {name=MP17 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 780 2130 0 1 {name=l134 lab=vdd}
C {lab_pin.sym} 740 2160 0 0 {name=l135 lab=a_late_n}
C {lab_pin.sym} 780 2190 0 1 {name=l136 lab=a_late}
C {lab_pin.sym} 780 2160 0 1 {name=l137 lab=vdd}
T {gives at least 1 ns of non-overlap at ff} 720 2210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 2160 0 0 {name=MN17 W=0.42 L=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1160 2130 0 1 {name=l138 lab=a_late}
C {lab_pin.sym} 1120 2160 0 0 {name=l139 lab=a_late_n}
C {lab_pin.sym} 1160 2190 0 1 {name=l140 lab=vss}
C {lab_pin.sym} 1160 2160 0 1 {name=l141 lab=vss}
T {---------------------------------------------
Advanced phase ba, sized as the aa branch
---------------------------------------------} -80 2310 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2480 0 0 {name=MP18 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 2450 0 1 {name=l142 lab=vdd}
C {lab_pin.sym} -20 2480 0 0 {name=l143 lab=clk_p}
C {lab_pin.sym} 20 2510 0 1 {name=l144 lab=ba_nor}
C {lab_pin.sym} 20 2480 0 1 {name=l145 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 380 2480 0 0 {name=MP19 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 400 2450 0 1 {name=l146 lab=ba_nor}
C {lab_pin.sym} 360 2480 0 0 {name=l147 lab=a_late}
C {lab_pin.sym} 400 2510 0 1 {name=l148 lab=ba_set}
C {lab_pin.sym} 400 2480 0 1 {name=l149 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 760 2480 0 0 {name=MN18 W=0.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 780 2450 0 1 {name=l150 lab=ba_set}
C {lab_pin.sym} 740 2480 0 0 {name=l151 lab=clk_p}
C {lab_pin.sym} 780 2510 0 1 {name=l152 lab=vss}
C {lab_pin.sym} 780 2480 0 1 {name=l153 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1140 2480 0 0 {name=MN19 W=0.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1160 2450 0 1 {name=l154 lab=ba_set}
C {lab_pin.sym} 1120 2480 0 0 {name=l155 lab=a_late}
C {lab_pin.sym} 1160 2510 0 1 {name=l156 lab=vss}
C {lab_pin.sym} 1160 2480 0 1 {name=l157 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1520 2480 0 0 {name=MP20 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1540 2450 0 1 {name=l158 lab=vdd}
C {lab_pin.sym} 1500 2480 0 0 {name=l159 lab=ba_set}
C {lab_pin.sym} 1540 2510 0 1 {name=l160 lab=ba_n}
C {lab_pin.sym} 1540 2480 0 1 {name=l161 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1900 2480 0 0 {name=MN20 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1920 2450 0 1 {name=l162 lab=ba_n}
C {lab_pin.sym} 1880 2480 0 0 {name=l163 lab=ba_set}
C {lab_pin.sym} 1920 2510 0 1 {name=l164 lab=vss}
C {lab_pin.sym} 1920 2480 0 1 {name=l165 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 2720 0 0 {name=MP21 W=6.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 2690 0 1 {name=l166 lab=vdd}
C {lab_pin.sym} -20 2720 0 0 {name=l167 lab=ba_n}
C {lab_pin.sym} 20 2750 0 1 {name=l168 lab=ba}
C {lab_pin.sym} 20 2720 0 1 {name=l169 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 380 2720 0 0 {name=MN21 W=3.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 400 2690 0 1 {name=l170 lab=ba}
C {lab_pin.sym} 360 2720 0 0 {name=l171 lab=ba_n}
C {lab_pin.sym} 400 2750 0 1 {name=l172 lab=vss}
C {lab_pin.sym} 400 2720 0 1 {name=l173 lab=vss}
T {---------------
Delay for b
---------------} -80 2870 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3040 0 0 {name=MP22 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 3010 0 1 {name=l174 lab=vdd}
C {lab_pin.sym} -20 3040 0 0 {name=l175 lab=ba_n}
C {lab_pin.sym} 20 3070 0 1 {name=l176 lab=ba_rc}
C {lab_pin.sym} 20 3040 0 1 {name=l177 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 380 3040 0 0 {name=RBA W=0.35 L=28.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 380 3010 0 1 {name=l178 lab=ba_rc}
C {lab_pin.sym} 380 3070 0 1 {name=l179 lab=ba_wait}
C {lab_pin.sym} 360 3040 0 0 {name=l180 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 760 3040 0 0 {name=MN22 W=0.42 L=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 780 3010 0 1 {name=l181 lab=ba_wait}
C {lab_pin.sym} 740 3040 0 0 {name=l182 lab=ba_n}
C {lab_pin.sym} 780 3070 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 780 3040 0 1 {name=l184 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1140 3040 0 0 {name=CBA model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 1140 3010 0 0 {name=l185 lab=ba_wait}
C {lab_pin.sym} 1140 3070 0 0 {name=l186 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1520 3040 0 0 {name=MP23 W=12.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1540 3010 0 1 {name=l187 lab=vdd}
C {lab_pin.sym} 1500 3040 0 0 {name=l188 lab=ba_wait}
C {lab_pin.sym} 1540 3070 0 1 {name=l189 lab=ba_ready_n}
C {lab_pin.sym} 1540 3040 0 1 {name=l190 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1900 3040 0 0 {name=MN23 W=3.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1920 3010 0 1 {name=l191 lab=ba_ready_n}
C {lab_pin.sym} 1880 3040 0 0 {name=l192 lab=ba_wait}
C {lab_pin.sym} 1920 3070 0 1 {name=l193 lab=vss}
C {lab_pin.sym} 1920 3040 0 1 {name=l194 lab=vss}
T {--------------
Hold of ba
--------------} -80 3190 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3360 0 0 {name=MP24 W=1.0 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 3330 0 1 {name=l195 lab=vdd}
C {lab_pin.sym} -20 3360 0 0 {name=l196 lab=ba}
C {lab_pin.sym} 20 3390 0 1 {name=l197 lab=ba_hold_1}
C {lab_pin.sym} 20 3360 0 1 {name=l198 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 380 3360 0 0 {name=MN24 W=0.5 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 400 3330 0 1 {name=l199 lab=ba_hold_1}
C {lab_pin.sym} 360 3360 0 0 {name=l200 lab=ba}
C {lab_pin.sym} 400 3390 0 1 {name=l201 lab=vss}
C {lab_pin.sym} 400 3360 0 1 {name=l202 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 760 3360 0 0 {name=MP25 W=1.0 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 780 3330 0 1 {name=l203 lab=vdd}
C {lab_pin.sym} 740 3360 0 0 {name=l204 lab=ba_hold_1}
C {lab_pin.sym} 780 3390 0 1 {name=l205 lab=ba_hold_2}
C {lab_pin.sym} 780 3360 0 1 {name=l206 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1140 3360 0 0 {name=MN25 W=0.5 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1160 3330 0 1 {name=l207 lab=ba_hold_2}
C {lab_pin.sym} 1120 3360 0 0 {name=l208 lab=ba_hold_1}
C {lab_pin.sym} 1160 3390 0 1 {name=l209 lab=vss}
C {lab_pin.sym} 1160 3360 0 1 {name=l210 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1520 3360 0 0 {name=MP26 W=1.0 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1540 3330 0 1 {name=l211 lab=vdd}
C {lab_pin.sym} 1500 3360 0 0 {name=l212 lab=ba_hold_2}
C {lab_pin.sym} 1540 3390 0 1 {name=l213 lab=ba_hold_n}
C {lab_pin.sym} 1540 3360 0 1 {name=l214 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1900 3360 0 0 {name=MN26 W=0.5 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1920 3330 0 1 {name=l215 lab=ba_hold_n}
C {lab_pin.sym} 1880 3360 0 0 {name=l216 lab=ba_hold_2}
C {lab_pin.sym} 1920 3390 0 1 {name=l217 lab=vss}
C {lab_pin.sym} 1920 3360 0 1 {name=l218 lab=vss}
T {-------------------
Delayed phase b
-------------------} -80 3510 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3680 0 0 {name=MP27 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 3650 0 1 {name=l219 lab=vdd}
C {lab_pin.sym} -20 3680 0 0 {name=l220 lab=ba_ready_n}
C {lab_pin.sym} 20 3710 0 1 {name=l221 lab=b_nor}
C {lab_pin.sym} 20 3680 0 1 {name=l222 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 380 3680 0 0 {name=MP28 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 400 3650 0 1 {name=l223 lab=b_nor}
C {lab_pin.sym} 360 3680 0 0 {name=l224 lab=ba_hold_n}
C {lab_pin.sym} 400 3710 0 1 {name=l225 lab=b_set}
C {lab_pin.sym} 400 3680 0 1 {name=l226 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 760 3680 0 0 {name=MN27 W=0.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 780 3650 0 1 {name=l227 lab=b_set}
C {lab_pin.sym} 740 3680 0 0 {name=l228 lab=ba_ready_n}
C {lab_pin.sym} 780 3710 0 1 {name=l229 lab=vss}
C {lab_pin.sym} 780 3680 0 1 {name=l230 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1140 3680 0 0 {name=MN28 W=0.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1160 3650 0 1 {name=l231 lab=b_set}
C {lab_pin.sym} 1120 3680 0 0 {name=l232 lab=ba_hold_n}
C {lab_pin.sym} 1160 3710 0 1 {name=l233 lab=vss}
C {lab_pin.sym} 1160 3680 0 1 {name=l234 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1520 3680 0 0 {name=MP29 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1540 3650 0 1 {name=l235 lab=vdd}
C {lab_pin.sym} 1500 3680 0 0 {name=l236 lab=b_set}
C {lab_pin.sym} 1540 3710 0 1 {name=l237 lab=b_n}
C {lab_pin.sym} 1540 3680 0 1 {name=l238 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1900 3680 0 0 {name=MN29 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1920 3650 0 1 {name=l239 lab=b_n}
C {lab_pin.sym} 1880 3680 0 0 {name=l240 lab=b_set}
C {lab_pin.sym} 1920 3710 0 1 {name=l241 lab=vss}
C {lab_pin.sym} 1920 3680 0 1 {name=l242 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 3920 0 0 {name=MP30 W=6.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 3890 0 1 {name=l243 lab=vdd}
C {lab_pin.sym} -20 3920 0 0 {name=l244 lab=b_n}
C {lab_pin.sym} 20 3950 0 1 {name=l245 lab=b}
C {lab_pin.sym} 20 3920 0 1 {name=l246 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 380 3920 0 0 {name=MN30 W=3.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 400 3890 0 1 {name=l247 lab=b}
C {lab_pin.sym} 360 3920 0 0 {name=l248 lab=b_n}
C {lab_pin.sym} 400 3950 0 1 {name=l249 lab=vss}
C {lab_pin.sym} 400 3920 0 1 {name=l250 lab=vss}
T {----------------------------
Non-overlap delay from b
----------------------------} -80 4070 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 4240 0 0 {name=MP31 W=0.42 L=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 4210 0 1 {name=l251 lab=vdd}
C {lab_pin.sym} -20 4240 0 0 {name=l252 lab=b}
C {lab_pin.sym} 20 4270 0 1 {name=l253 lab=b_late_n}
C {lab_pin.sym} 20 4240 0 1 {name=l254 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 380 4240 0 0 {name=MN31 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 400 4210 0 1 {name=l255 lab=b_late_n}
C {lab_pin.sym} 360 4240 0 0 {name=l256 lab=b}
C {lab_pin.sym} 400 4270 0 1 {name=l257 lab=vss}
C {lab_pin.sym} 400 4240 0 1 {name=l258 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 760 4240 0 0 {name=MP32 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 780 4210 0 1 {name=l259 lab=vdd}
C {lab_pin.sym} 740 4240 0 0 {name=l260 lab=b_late_n}
C {lab_pin.sym} 780 4270 0 1 {name=l261 lab=b_late}
C {lab_pin.sym} 780 4240 0 1 {name=l262 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1140 4240 0 0 {name=MN32 W=0.42 L=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1160 4210 0 1 {name=l263 lab=b_late}
C {lab_pin.sym} 1120 4240 0 0 {name=l264 lab=b_late_n}
C {lab_pin.sym} 1160 4270 0 1 {name=l265 lab=vss}
C {lab_pin.sym} 1160 4240 0 1 {name=l266 lab=vss}
T {----------------
Track output
----------------} -80 4390 0 0 0.3 0.3 {}
T {trk rises once trk_wait has fallen, after the comparator networks leave reset.
Its fall follows b alone, because that edge starts stage one's charge transfer.} -40 4450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 4560 0 0 {name=MP33 W=8.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 4530 0 1 {name=l275 lab=vdd}
C {lab_pin.sym} -20 4560 0 0 {name=l276 lab=trk_wait}
C {lab_pin.sym} 20 4590 0 1 {name=l277 lab=trk_stack}
C {lab_pin.sym} 20 4560 0 1 {name=l278 lab=vdd}
T {series pair of 8 um pulls up like one 4 um device} -40 4610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 380 4560 0 0 {name=MP36 W=8.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 400 4530 0 1 {name=l279 lab=trk_stack}
C {lab_pin.sym} 360 4560 0 0 {name=l280 lab=b}
C {lab_pin.sym} 400 4590 0 1 {name=l281 lab=trk}
C {lab_pin.sym} 400 4560 0 1 {name=l282 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 760 4560 0 0 {name=MN33 W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 780 4530 0 1 {name=l283 lab=trk}
C {lab_pin.sym} 740 4560 0 0 {name=l284 lab=b}
C {lab_pin.sym} 780 4590 0 1 {name=l285 lab=vss}
C {lab_pin.sym} 780 4560 0 1 {name=l286 lab=vss}
T {2 um for a load like one phase} 720 4610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 4560 0 0 {name=MN36 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1160 4530 0 1 {name=l287 lab=trk}
C {lab_pin.sym} 1120 4560 0 0 {name=l288 lab=trk_wait}
C {lab_pin.sym} 1160 4590 0 1 {name=l289 lab=vss}
C {lab_pin.sym} 1160 4560 0 1 {name=l290 lab=vss}
T {minimum size, holds trk low only until trk_wait falls} 1100 4610 0 0 0.2 0.2 {}
T {----------------
Track release delay
----------------} -80 4710 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 4880 0 0 {name=MP34 W=0.42 L=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 4850 0 1 {name=l291 lab=vdd}
C {lab_pin.sym} -20 4880 0 0 {name=l292 lab=b}
C {lab_pin.sym} 20 4910 0 1 {name=l293 lab=trk_wait_n}
C {lab_pin.sym} 20 4880 0 1 {name=l294 lab=vdd}
T {L=1 delays the release after b falls} -40 4930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 380 4880 0 0 {name=MN34 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 400 4850 0 1 {name=l295 lab=trk_wait_n}
C {lab_pin.sym} 360 4880 0 0 {name=l296 lab=b}
C {lab_pin.sym} 400 4910 0 1 {name=l297 lab=vss}
C {lab_pin.sym} 400 4880 0 1 {name=l298 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 760 4880 0 0 {name=MP35 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 780 4850 0 1 {name=l299 lab=vdd}
C {lab_pin.sym} 740 4880 0 0 {name=l300 lab=trk_wait_n}
C {lab_pin.sym} 780 4910 0 1 {name=l301 lab=trk_wait}
C {lab_pin.sym} 780 4880 0 1 {name=l302 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1140 4880 0 0 {name=MN35 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1160 4850 0 1 {name=l303 lab=trk_wait}
C {lab_pin.sym} 1120 4880 0 0 {name=l304 lab=trk_wait_n}
C {lab_pin.sym} 1160 4910 0 1 {name=l305 lab=vss}
C {lab_pin.sym} 1160 4880 0 1 {name=l306 lab=vss}
T {1 um drives the 8 um gate} 1100 4930 0 0 0.2 0.2 {}
