v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------
stage_logic.sch    Stage phase buffers, decision decode and reference drivers
--------------------------------------------------------} -400 -700 0 0 0.4 0.4 {}
C {ipin.sym} -400 -640 0 0 {name=p1 lab=smp_adv}
C {ipin.sym} -240 -640 0 0 {name=p2 lab=smp_del}
C {ipin.sym} -80 -640 0 0 {name=p3 lab=amp_adv}
C {ipin.sym} 80 -640 0 0 {name=p4 lab=amp_del}
C {ipin.sym} 240 -640 0 0 {name=p5 lab=hi_qb}
C {ipin.sym} 400 -640 0 0 {name=p6 lab=hi_up_b}
C {ipin.sym} 560 -640 0 0 {name=p7 lab=hi_down_b}
C {ipin.sym} 720 -640 0 0 {name=p8 lab=lo_qb}
C {ipin.sym} -400 -600 0 0 {name=p9 lab=lo_up_b}
C {ipin.sym} -240 -600 0 0 {name=p10 lab=lo_down_b}
C {opin.sym} -80 -600 0 0 {name=p11 lab=s3}
C {opin.sym} 80 -600 0 0 {name=p12 lab=s4}
C {opin.sym} 240 -600 0 0 {name=p13 lab=s5}
C {opin.sym} 400 -600 0 0 {name=p14 lab=own}
C {opin.sym} 560 -600 0 0 {name=p15 lab=opposite}
C {opin.sym} 720 -600 0 0 {name=p16 lab=refc_p}
C {opin.sym} -400 -560 0 0 {name=p17 lab=ref34_p}
C {opin.sym} -240 -560 0 0 {name=p18 lab=refc_n}
C {opin.sym} -80 -560 0 0 {name=p19 lab=ref34_n}
C {opin.sym} 80 -560 0 0 {name=p20 lab=threshold}
C {opin.sym} 240 -560 0 0 {name=p21 lab=cmp_reset}
C {opin.sym} 400 -560 0 0 {name=p22 lab=cmp_clk}
C {opin.sym} 560 -560 0 0 {name=p23 lab=t_hi}
C {opin.sym} 720 -560 0 0 {name=p24 lab=t_lo}
C {iopin.sym} -400 -520 0 0 {name=p25 lab=vdd}
C {iopin.sym} -240 -520 0 0 {name=p26 lab=vss}
T {---- Phase buffers ----} -60 -340 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -250 0 0 {name=MPS3A W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -280 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -250 0 0 {name=l2 lab=smp_adv}
C {lab_pin.sym} 20 -220 0 1 {name=l3 lab=smp_adv_b}
C {lab_pin.sym} 20 -250 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -90 0 0 {name=MNS3A W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -120 0 1 {name=l5 lab=smp_adv_b}
C {lab_pin.sym} -20 -90 0 0 {name=l6 lab=smp_adv}
C {lab_pin.sym} 20 -60 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 -90 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 70 0 0 {name=MPS3B W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 40 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} -20 70 0 0 {name=l10 lab=smp_adv_b}
C {lab_pin.sym} 20 100 0 1 {name=l11 lab=s3}
C {lab_pin.sym} 20 70 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 230 0 0 {name=MNS3B W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 200 0 1 {name=l13 lab=s3}
C {lab_pin.sym} -20 230 0 0 {name=l14 lab=smp_adv_b}
C {lab_pin.sym} 20 260 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 20 230 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 390 0 0 {name=MPCLK W=6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 360 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} -20 390 0 0 {name=l18 lab=smp_late_b}
C {lab_pin.sym} 20 420 0 1 {name=l19 lab=cmp_clk}
C {lab_pin.sym} 20 390 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 550 0 0 {name=MNCLK W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 520 0 1 {name=l21 lab=cmp_clk}
C {lab_pin.sym} -20 550 0 0 {name=l22 lab=smp_late_b}
C {lab_pin.sym} 20 580 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 20 550 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 710 0 0 {name=MPS4A W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 680 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} -20 710 0 0 {name=l26 lab=amp_adv}
C {lab_pin.sym} 20 740 0 1 {name=l27 lab=amp_adv_b}
C {lab_pin.sym} 20 710 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 870 0 0 {name=MNS4A W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 840 0 1 {name=l29 lab=amp_adv_b}
C {lab_pin.sym} -20 870 0 0 {name=l30 lab=amp_adv}
C {lab_pin.sym} 20 900 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 20 870 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 -250 0 0 {name=MPS4B W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 -280 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 280 -250 0 0 {name=l34 lab=amp_adv_b}
C {lab_pin.sym} 320 -220 0 1 {name=l35 lab=s4}
C {lab_pin.sym} 320 -250 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 -90 0 0 {name=MNS4B W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 -120 0 1 {name=l37 lab=s4}
C {lab_pin.sym} 280 -90 0 0 {name=l38 lab=amp_adv_b}
C {lab_pin.sym} 320 -60 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 320 -90 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 70 0 0 {name=MPS5A W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 40 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 280 70 0 0 {name=l42 lab=smp_del}
C {lab_pin.sym} 320 100 0 1 {name=l43 lab=smp_del_b}
C {lab_pin.sym} 320 70 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 230 0 0 {name=MNS5A W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 200 0 1 {name=l45 lab=smp_del_b}
C {lab_pin.sym} 280 230 0 0 {name=l46 lab=smp_del}
C {lab_pin.sym} 320 260 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 320 230 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 390 0 0 {name=MPS5B W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 360 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 280 390 0 0 {name=l50 lab=smp_del_b}
C {lab_pin.sym} 320 420 0 1 {name=l51 lab=s5}
C {lab_pin.sym} 320 390 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 550 0 0 {name=MNS5B W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 520 0 1 {name=l53 lab=s5}
C {lab_pin.sym} 280 550 0 0 {name=l54 lab=smp_del_b}
C {lab_pin.sym} 320 580 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 320 550 0 1 {name=l56 lab=vss}
T {---- Comparator networks ----} 540 -340 0 0 0.3 0.3 {}
T {The node reset opens with amp_adv, before the input and the threshold move.} 660 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -250 0 0 {name=MPCRSTA W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 -280 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 580 -250 0 0 {name=l58 lab=amp_adv}
C {lab_pin.sym} 620 -220 0 1 {name=l59 lab=cmp_reset_b}
C {lab_pin.sym} 620 -250 0 1 {name=l60 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 -90 0 0 {name=MPCRSTB W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 -120 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 580 -90 0 0 {name=l62 lab=amp_del}
C {lab_pin.sym} 620 -60 0 1 {name=l63 lab=cmp_reset_b}
C {lab_pin.sym} 620 -90 0 1 {name=l64 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 70 0 0 {name=MNCRSTA W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 40 0 1 {name=l65 lab=cmp_reset_b}
C {lab_pin.sym} 580 70 0 0 {name=l66 lab=amp_adv}
C {lab_pin.sym} 620 100 0 1 {name=l67 lab=n_crst}
C {lab_pin.sym} 620 70 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 230 0 0 {name=MNCRSTB W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 200 0 1 {name=l69 lab=n_crst}
C {lab_pin.sym} 580 230 0 0 {name=l70 lab=amp_del}
C {lab_pin.sym} 620 260 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 620 230 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 390 0 0 {name=MPCRSTI W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 360 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 580 390 0 0 {name=l74 lab=cmp_reset_b}
C {lab_pin.sym} 620 420 0 1 {name=l75 lab=cmp_reset}
C {lab_pin.sym} 620 390 0 1 {name=l76 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 550 0 0 {name=MNCRSTI W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 520 0 1 {name=l77 lab=cmp_reset}
C {lab_pin.sym} 580 550 0 0 {name=l78 lab=cmp_reset_b}
C {lab_pin.sym} 620 580 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 620 550 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 -250 0 0 {name=MPTHRA W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 -280 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 880 -250 0 0 {name=l82 lab=amp_del}
C {lab_pin.sym} 920 -220 0 1 {name=l83 lab=amp_del_b}
C {lab_pin.sym} 920 -250 0 1 {name=l84 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 -90 0 0 {name=MNTHRA W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 -120 0 1 {name=l85 lab=amp_del_b}
C {lab_pin.sym} 880 -90 0 0 {name=l86 lab=amp_del}
C {lab_pin.sym} 920 -60 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 920 -90 0 1 {name=l88 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 70 0 0 {name=MPTHRB W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 40 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 880 70 0 0 {name=l90 lab=amp_del_b}
C {lab_pin.sym} 920 100 0 1 {name=l91 lab=threshold}
C {lab_pin.sym} 920 70 0 1 {name=l92 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 230 0 0 {name=MNTHRB W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 200 0 1 {name=l93 lab=threshold}
C {lab_pin.sym} 880 230 0 0 {name=l94 lab=amp_del_b}
C {lab_pin.sym} 920 260 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 920 230 0 1 {name=l96 lab=vss}
T {---- Steering after amp_adv ----} 1140 -340 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -250 0 0 {name=MPOWNA W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 -280 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 1180 -250 0 0 {name=l98 lab=amp_adv_b}
C {lab_pin.sym} 1220 -220 0 1 {name=l99 lab=n_own}
C {lab_pin.sym} 1220 -250 0 1 {name=l100 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -90 0 0 {name=MPOWNB W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 -120 0 1 {name=l101 lab=n_own}
C {lab_pin.sym} 1180 -90 0 0 {name=l102 lab=lo_up_b}
C {lab_pin.sym} 1220 -60 0 1 {name=l103 lab=own}
C {lab_pin.sym} 1220 -90 0 1 {name=l104 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 70 0 0 {name=MNOWNA W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 40 0 1 {name=l105 lab=own}
C {lab_pin.sym} 1180 70 0 0 {name=l106 lab=amp_adv_b}
C {lab_pin.sym} 1220 100 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 1220 70 0 1 {name=l108 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 230 0 0 {name=MNOWNB W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 200 0 1 {name=l109 lab=own}
C {lab_pin.sym} 1180 230 0 0 {name=l110 lab=lo_up_b}
C {lab_pin.sym} 1220 260 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 1220 230 0 1 {name=l112 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 390 0 0 {name=MPOPPA W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 360 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 1180 390 0 0 {name=l114 lab=amp_adv_b}
C {lab_pin.sym} 1220 420 0 1 {name=l115 lab=n_opp}
C {lab_pin.sym} 1220 390 0 1 {name=l116 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 550 0 0 {name=MPOPPB W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 520 0 1 {name=l117 lab=n_opp}
C {lab_pin.sym} 1180 550 0 0 {name=l118 lab=lo_down_b}
C {lab_pin.sym} 1220 580 0 1 {name=l119 lab=opposite}
C {lab_pin.sym} 1220 550 0 1 {name=l120 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 710 0 0 {name=MNOPPA W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 680 0 1 {name=l121 lab=opposite}
C {lab_pin.sym} 1180 710 0 0 {name=l122 lab=amp_adv_b}
C {lab_pin.sym} 1220 740 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 1220 710 0 1 {name=l124 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 870 0 0 {name=MNOPPB W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 840 0 1 {name=l125 lab=opposite}
C {lab_pin.sym} 1180 870 0 0 {name=l126 lab=lo_down_b}
C {lab_pin.sym} 1220 900 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 1220 870 0 1 {name=l128 lab=vss}
T {---- Switch on D = +1 or -1 ----} 1440 -340 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -250 0 0 {name=MPPLUSA W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 -280 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} 1480 -250 0 0 {name=l130 lab=hi_up_b}
C {lab_pin.sym} 1520 -220 0 1 {name=l131 lab=n_plus}
C {lab_pin.sym} 1520 -250 0 1 {name=l132 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -90 0 0 {name=MPPLUSB W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 -120 0 1 {name=l133 lab=n_plus}
C {lab_pin.sym} 1480 -90 0 0 {name=l134 lab=lo_up_b}
C {lab_pin.sym} 1520 -60 0 1 {name=l135 lab=plus}
C {lab_pin.sym} 1520 -90 0 1 {name=l136 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 70 0 0 {name=MNPLUSA W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 40 0 1 {name=l137 lab=plus}
C {lab_pin.sym} 1480 70 0 0 {name=l138 lab=hi_up_b}
C {lab_pin.sym} 1520 100 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 1520 70 0 1 {name=l140 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 230 0 0 {name=MNPLUSB W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 200 0 1 {name=l141 lab=plus}
C {lab_pin.sym} 1480 230 0 0 {name=l142 lab=lo_up_b}
C {lab_pin.sym} 1520 260 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 1520 230 0 1 {name=l144 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 390 0 0 {name=MPMINUSA W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 360 0 1 {name=l145 lab=vdd}
C {lab_pin.sym} 1480 390 0 0 {name=l146 lab=hi_down_b}
C {lab_pin.sym} 1520 420 0 1 {name=l147 lab=n_minus}
C {lab_pin.sym} 1520 390 0 1 {name=l148 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1500 550 0 0 {name=MPMINUSB W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 520 0 1 {name=l149 lab=n_minus}
C {lab_pin.sym} 1480 550 0 0 {name=l150 lab=lo_down_b}
C {lab_pin.sym} 1520 580 0 1 {name=l151 lab=minus}
C {lab_pin.sym} 1520 550 0 1 {name=l152 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 710 0 0 {name=MNMINUSA W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 680 0 1 {name=l153 lab=minus}
C {lab_pin.sym} 1480 710 0 0 {name=l154 lab=hi_down_b}
C {lab_pin.sym} 1520 740 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 1520 710 0 1 {name=l156 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 870 0 0 {name=MNMINUSB W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 840 0 1 {name=l157 lab=minus}
C {lab_pin.sym} 1480 870 0 0 {name=l158 lab=lo_down_b}
C {lab_pin.sym} 1520 900 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 1520 870 0 1 {name=l160 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -250 0 0 {name=MPHOLDA W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 -280 0 1 {name=l161 lab=vdd}
C {lab_pin.sym} 1780 -250 0 0 {name=l162 lab=plus}
C {lab_pin.sym} 1820 -220 0 1 {name=l163 lab=n_hold}
C {lab_pin.sym} 1820 -250 0 1 {name=l164 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -90 0 0 {name=MPHOLDB W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 -120 0 1 {name=l165 lab=n_hold}
C {lab_pin.sym} 1780 -90 0 0 {name=l166 lab=minus}
C {lab_pin.sym} 1820 -60 0 1 {name=l167 lab=hold}
C {lab_pin.sym} 1820 -90 0 1 {name=l168 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 70 0 0 {name=MNHOLDA W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 40 0 1 {name=l169 lab=hold}
C {lab_pin.sym} 1780 70 0 0 {name=l170 lab=plus}
C {lab_pin.sym} 1820 100 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 1820 70 0 1 {name=l172 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 230 0 0 {name=MNHOLDB W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 200 0 1 {name=l173 lab=hold}
C {lab_pin.sym} 1780 230 0 0 {name=l174 lab=minus}
C {lab_pin.sym} 1820 260 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 1820 230 0 1 {name=l176 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 390 0 0 {name=MPSETA W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 360 0 1 {name=l177 lab=vdd}
C {lab_pin.sym} 1780 390 0 0 {name=l178 lab=amp_adv_b}
C {lab_pin.sym} 1820 420 0 1 {name=l179 lab=n_set}
C {lab_pin.sym} 1820 390 0 1 {name=l180 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 550 0 0 {name=MPSETB W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 520 0 1 {name=l181 lab=n_set}
C {lab_pin.sym} 1780 550 0 0 {name=l182 lab=hold}
C {lab_pin.sym} 1820 580 0 1 {name=l183 lab=set}
C {lab_pin.sym} 1820 550 0 1 {name=l184 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 710 0 0 {name=MNSETA W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 680 0 1 {name=l185 lab=set}
C {lab_pin.sym} 1780 710 0 0 {name=l186 lab=amp_adv_b}
C {lab_pin.sym} 1820 740 0 1 {name=l187 lab=vss}
C {lab_pin.sym} 1820 710 0 1 {name=l188 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 870 0 0 {name=MNSETB W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 840 0 1 {name=l189 lab=set}
C {lab_pin.sym} 1780 870 0 0 {name=l190 lab=hold}
C {lab_pin.sym} 1820 900 0 1 {name=l191 lab=vss}
C {lab_pin.sym} 1820 870 0 1 {name=l192 lab=vss}
T {---- Plate latch, cleared by smp_del ----} 2040 -340 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -250 0 0 {name=MPLAA W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 -280 0 1 {name=l193 lab=vdd}
C {lab_pin.sym} 2080 -250 0 0 {name=l194 lab=s5}
C {lab_pin.sym} 2120 -220 0 1 {name=l195 lab=n_la}
C {lab_pin.sym} 2120 -250 0 1 {name=l196 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -90 0 0 {name=MPLAB W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 -120 0 1 {name=l197 lab=n_la}
C {lab_pin.sym} 2080 -90 0 0 {name=l198 lab=rise_b}
C {lab_pin.sym} 2120 -60 0 1 {name=l199 lab=rise}
C {lab_pin.sym} 2120 -90 0 1 {name=l200 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2100 70 0 0 {name=MNLAA W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 40 0 1 {name=l201 lab=rise}
C {lab_pin.sym} 2080 70 0 0 {name=l202 lab=s5}
C {lab_pin.sym} 2120 100 0 1 {name=l203 lab=vss}
C {lab_pin.sym} 2120 70 0 1 {name=l204 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 230 0 0 {name=MNLAB W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 200 0 1 {name=l205 lab=rise}
C {lab_pin.sym} 2080 230 0 0 {name=l206 lab=rise_b}
C {lab_pin.sym} 2120 260 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 2120 230 0 1 {name=l208 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2100 390 0 0 {name=MPLBA W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 360 0 1 {name=l209 lab=vdd}
C {lab_pin.sym} 2080 390 0 0 {name=l210 lab=set}
C {lab_pin.sym} 2120 420 0 1 {name=l211 lab=n_lb}
C {lab_pin.sym} 2120 390 0 1 {name=l212 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2100 550 0 0 {name=MPLBB W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 520 0 1 {name=l213 lab=n_lb}
C {lab_pin.sym} 2080 550 0 0 {name=l214 lab=rise}
C {lab_pin.sym} 2120 580 0 1 {name=l215 lab=rise_b}
C {lab_pin.sym} 2120 550 0 1 {name=l216 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2100 710 0 0 {name=MNLBA W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 680 0 1 {name=l217 lab=rise_b}
C {lab_pin.sym} 2080 710 0 0 {name=l218 lab=set}
C {lab_pin.sym} 2120 740 0 1 {name=l219 lab=vss}
C {lab_pin.sym} 2120 710 0 1 {name=l220 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 870 0 0 {name=MNLBB W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 840 0 1 {name=l221 lab=rise_b}
C {lab_pin.sym} 2080 870 0 0 {name=l222 lab=rise}
C {lab_pin.sym} 2120 900 0 1 {name=l223 lab=vss}
C {lab_pin.sym} 2120 870 0 1 {name=l224 lab=vss}
T {---- Plate delays ----} 2340 -340 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -250 0 0 {name=MPRD1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2420 -280 0 1 {name=l225 lab=vdd}
C {lab_pin.sym} 2380 -250 0 0 {name=l226 lab=rise}
C {lab_pin.sym} 2420 -220 0 1 {name=l227 lab=rise_d1}
C {lab_pin.sym} 2420 -250 0 1 {name=l228 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -90 0 0 {name=MNRD1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2420 -120 0 1 {name=l229 lab=rise_d1}
C {lab_pin.sym} 2380 -90 0 0 {name=l230 lab=rise}
C {lab_pin.sym} 2420 -60 0 1 {name=l231 lab=vss}
C {lab_pin.sym} 2420 -90 0 1 {name=l232 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2400 70 0 0 {name=MPRD2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2420 40 0 1 {name=l233 lab=vdd}
C {lab_pin.sym} 2380 70 0 0 {name=l234 lab=rise_d1}
C {lab_pin.sym} 2420 100 0 1 {name=l235 lab=rise_d2}
C {lab_pin.sym} 2420 70 0 1 {name=l236 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2400 230 0 0 {name=MNRD2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2420 200 0 1 {name=l237 lab=rise_d2}
C {lab_pin.sym} 2380 230 0 0 {name=l238 lab=rise_d1}
C {lab_pin.sym} 2420 260 0 1 {name=l239 lab=vss}
C {lab_pin.sym} 2420 230 0 1 {name=l240 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2400 390 0 0 {name=MPRD3 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2420 360 0 1 {name=l241 lab=vdd}
C {lab_pin.sym} 2380 390 0 0 {name=l242 lab=rise_d2}
C {lab_pin.sym} 2420 420 0 1 {name=l243 lab=rise_pre}
C {lab_pin.sym} 2420 390 0 1 {name=l244 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2400 550 0 0 {name=MNRD3 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2420 520 0 1 {name=l245 lab=rise_pre}
C {lab_pin.sym} 2380 550 0 0 {name=l246 lab=rise_d2}
C {lab_pin.sym} 2420 580 0 1 {name=l247 lab=vss}
C {lab_pin.sym} 2420 550 0 1 {name=l248 lab=vss}
T {Long-channel pair, so the falling plates follow about 1.5 ns later at typical.} 2460 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 710 0 0 {name=MPFD1 W=0.84 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2420 680 0 1 {name=l249 lab=vdd}
C {lab_pin.sym} 2380 710 0 0 {name=l250 lab=rise_d1}
C {lab_pin.sym} 2420 740 0 1 {name=l251 lab=fall_d1}
C {lab_pin.sym} 2420 710 0 1 {name=l252 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2400 870 0 0 {name=MNFD1 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2420 840 0 1 {name=l253 lab=fall_d1}
C {lab_pin.sym} 2380 870 0 0 {name=l254 lab=rise_d1}
C {lab_pin.sym} 2420 900 0 1 {name=l255 lab=vss}
C {lab_pin.sym} 2420 870 0 1 {name=l256 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1030 0 0 {name=MPFD2 W=0.84 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2420 1000 0 1 {name=l257 lab=vdd}
C {lab_pin.sym} 2380 1030 0 0 {name=l258 lab=fall_d1}
C {lab_pin.sym} 2420 1060 0 1 {name=l259 lab=fall_d2}
C {lab_pin.sym} 2420 1030 0 1 {name=l260 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1190 0 0 {name=MNFD2 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2420 1160 0 1 {name=l261 lab=fall_d2}
C {lab_pin.sym} 2380 1190 0 0 {name=l262 lab=fall_d1}
C {lab_pin.sym} 2420 1220 0 1 {name=l263 lab=vss}
C {lab_pin.sym} 2420 1190 0 1 {name=l264 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1350 0 0 {name=MPFD3 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2420 1320 0 1 {name=l265 lab=vdd}
C {lab_pin.sym} 2380 1350 0 0 {name=l266 lab=fall_d2}
C {lab_pin.sym} 2420 1380 0 1 {name=l267 lab=fall_pre}
C {lab_pin.sym} 2420 1350 0 1 {name=l268 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1510 0 0 {name=MNFD3 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2420 1480 0 1 {name=l269 lab=fall_pre}
C {lab_pin.sym} 2380 1510 0 0 {name=l270 lab=fall_d2}
C {lab_pin.sym} 2420 1540 0 1 {name=l271 lab=vss}
C {lab_pin.sym} 2420 1510 0 1 {name=l272 lab=vss}
T {---- Bottom plate drivers ----} 2640 -340 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -250 0 0 {name=MPRCP W=8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2720 -280 0 1 {name=l273 lab=vdd}
C {lab_pin.sym} 2680 -250 0 0 {name=l274 lab=rise_pre}
C {lab_pin.sym} 2720 -220 0 1 {name=l275 lab=refc_p}
C {lab_pin.sym} 2720 -250 0 1 {name=l276 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -90 0 0 {name=MNRCP W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2720 -120 0 1 {name=l277 lab=refc_p}
C {lab_pin.sym} 2680 -90 0 0 {name=l278 lab=rise_pre}
C {lab_pin.sym} 2720 -60 0 1 {name=l279 lab=vss}
C {lab_pin.sym} 2720 -90 0 1 {name=l280 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2700 70 0 0 {name=MPRQN W=8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2720 40 0 1 {name=l281 lab=vdd}
C {lab_pin.sym} 2680 70 0 0 {name=l282 lab=rise_pre}
C {lab_pin.sym} 2720 100 0 1 {name=l283 lab=ref34_n}
C {lab_pin.sym} 2720 70 0 1 {name=l284 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2700 230 0 0 {name=MNRQN W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2720 200 0 1 {name=l285 lab=ref34_n}
C {lab_pin.sym} 2680 230 0 0 {name=l286 lab=rise_pre}
C {lab_pin.sym} 2720 260 0 1 {name=l287 lab=vss}
C {lab_pin.sym} 2720 230 0 1 {name=l288 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2700 390 0 0 {name=MPRQP W=8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2720 360 0 1 {name=l289 lab=vdd}
C {lab_pin.sym} 2680 390 0 0 {name=l290 lab=fall_pre}
C {lab_pin.sym} 2720 420 0 1 {name=l291 lab=ref34_p}
C {lab_pin.sym} 2720 390 0 1 {name=l292 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2700 550 0 0 {name=MNRQP W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2720 520 0 1 {name=l293 lab=ref34_p}
C {lab_pin.sym} 2680 550 0 0 {name=l294 lab=fall_pre}
C {lab_pin.sym} 2720 580 0 1 {name=l295 lab=vss}
C {lab_pin.sym} 2720 550 0 1 {name=l296 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2700 710 0 0 {name=MPRCN W=8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2720 680 0 1 {name=l297 lab=vdd}
C {lab_pin.sym} 2680 710 0 0 {name=l298 lab=fall_pre}
C {lab_pin.sym} 2720 740 0 1 {name=l299 lab=refc_n}
C {lab_pin.sym} 2720 710 0 1 {name=l300 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2700 870 0 0 {name=MNRCN W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2720 840 0 1 {name=l301 lab=refc_n}
C {lab_pin.sym} 2680 870 0 0 {name=l302 lab=fall_pre}
C {lab_pin.sym} 2720 900 0 1 {name=l303 lab=vss}
C {lab_pin.sym} 2720 870 0 1 {name=l304 lab=vss}
T {---- Decision outputs ----} 2940 -340 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -250 0 0 {name=MPTHI W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3020 -280 0 1 {name=l305 lab=vdd}
C {lab_pin.sym} 2980 -250 0 0 {name=l306 lab=hi_qb}
C {lab_pin.sym} 3020 -220 0 1 {name=l307 lab=t_hi}
C {lab_pin.sym} 3020 -250 0 1 {name=l308 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -90 0 0 {name=MNTHI W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3020 -120 0 1 {name=l309 lab=t_hi}
C {lab_pin.sym} 2980 -90 0 0 {name=l310 lab=hi_qb}
C {lab_pin.sym} 3020 -60 0 1 {name=l311 lab=vss}
C {lab_pin.sym} 3020 -90 0 1 {name=l312 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3000 70 0 0 {name=MPTLO W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3020 40 0 1 {name=l313 lab=vdd}
C {lab_pin.sym} 2980 70 0 0 {name=l314 lab=lo_qb}
C {lab_pin.sym} 3020 100 0 1 {name=l315 lab=t_lo}
C {lab_pin.sym} 3020 70 0 1 {name=l316 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3000 230 0 0 {name=MNTLO W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3020 200 0 1 {name=l317 lab=t_lo}
C {lab_pin.sym} 2980 230 0 0 {name=l318 lab=lo_qb}
C {lab_pin.sym} 3020 260 0 1 {name=l319 lab=vss}
C {lab_pin.sym} 3020 230 0 1 {name=l320 lab=vss}
T {final inverter drives both S3 gates} 40 120 0 0 0.2 0.2 {}
T {drives both comparator clocks} 40 440 0 0 0.2 0.2 {}
T {final inverter drives both S4 gates} 340 -200 0 0 0.2 0.2 {}
T {final inverter drives both S5 gates} 340 440 0 0 0.2 0.2 {}
T {minimum size, light load} 640 -200 0 0 0.2 0.2 {}
T {---- Latch delay ----} 3240 -340 0 0 0.3 0.3 {}
T {Long-channel pair holds the latch until S3 has opened,
so the comparator kickback misses the sample.} 3240 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3300 -250 0 0 {name=MPLATE1 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3320 -280 0 1 {name=l321 lab=vdd}
C {lab_pin.sym} 3280 -250 0 0 {name=l322 lab=smp_adv_b}
C {lab_pin.sym} 3320 -220 0 1 {name=l323 lab=smp_late}
C {lab_pin.sym} 3320 -250 0 1 {name=l324 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3300 -90 0 0 {name=MNLATE1 W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3320 -120 0 1 {name=l325 lab=smp_late}
C {lab_pin.sym} 3280 -90 0 0 {name=l326 lab=smp_adv_b}
C {lab_pin.sym} 3320 -60 0 1 {name=l327 lab=vss}
C {lab_pin.sym} 3320 -90 0 1 {name=l328 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3300 70 0 0 {name=MPLATE2 W=2 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3320 40 0 1 {name=l329 lab=vdd}
C {lab_pin.sym} 3280 70 0 0 {name=l330 lab=smp_late}
C {lab_pin.sym} 3320 100 0 1 {name=l331 lab=smp_late_b}
C {lab_pin.sym} 3320 70 0 1 {name=l332 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3300 230 0 0 {name=MNLATE2 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3320 200 0 1 {name=l333 lab=smp_late_b}
C {lab_pin.sym} 3280 230 0 0 {name=l334 lab=smp_late}
C {lab_pin.sym} 3320 260 0 1 {name=l335 lab=vss}
C {lab_pin.sym} 3320 230 0 1 {name=l336 lab=vss}
