v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
gnd1_buffer.sch : flipped voltage follower for the gnd1 level
------------------------------------------------------------} -400 -640 0 0 0.4 0.4 {}
C {ipin.sym} -360 -480 0 0 {name=p1 lab=vgnd1}
C {opin.sym} -360 -440 0 0 {name=p2 lab=g1}
C {iopin.sym} -360 -420 0 0 {name=p6 lab=shunt}
C {ipin.sym} -360 -400 0 0 {name=p3 lab=vbp}
C {iopin.sym} -360 -360 0 0 {name=p4 lab=vdd}
C {iopin.sym} -360 -320 0 0 {name=p5 lab=vss}
T {Replica level shift} -400 -110 0 0 0.4 0.4 {}
L 4 -400 -88 2000 -88 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 0 0 0 {name=M1 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -380 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -380 30 0 1 {name=l2 lab=vg}
C {lab_pin.sym} -420 0 0 0 {name=l3 lab=vbp}
C {lab_pin.sym} -380 0 0 1 {name=l4 lab=vdd}
T {about 3 uA into vgnd1} -320 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 20 0 0 0 {name=M2 W=3.6 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 40 -30 0 1 {name=l5 lab=vg}
C {lab_pin.sym} 40 30 0 1 {name=l6 lab=vgnd1}
C {lab_pin.sym} 0 0 0 0 {name=l7 lab=vg}
C {lab_pin.sym} 40 0 0 1 {name=l8 lab=vss}
T {matches the M4 current density} 100 70 0 0 0.2 0.2 {}
T {Follower and shunt} -400 190 0 0 0.4 0.4 {}
L 4 -400 212 2000 212 {}
T {M5 sinks S3 charge without a limit. Sourcing is limited to the M3 current.} 300 192 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 300 0 0 {name=M3 W=8 L=0.5 nf=1 mult=12 model=pfet_01v8 spiceprefix=X
ad=1.16 pd=8.29
as=1.353 ps=9.672
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -380 270 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} -380 330 0 1 {name=l10 lab=x}
C {lab_pin.sym} -420 300 0 0 {name=l11 lab=vbp}
C {lab_pin.sym} -380 300 0 1 {name=l12 lab=vdd}
T {12 units, sourcing limit} -320 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 20 300 0 0 {name=M4 W=12 L=0.5 nf=1 mult=16 model=nfet_01v8 spiceprefix=X
ad=1.74 pd=12.29
as=1.957 ps=13.83
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 40 270 0 1 {name=l13 lab=x}
C {lab_pin.sym} 40 330 0 1 {name=l14 lab=g1}
C {lab_pin.sym} 0 300 0 0 {name=l15 lab=vg}
C {lab_pin.sym} 40 300 0 1 {name=l16 lab=vss}
T {follower, weak inversion} 100 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 300 0 0 {name=M5 W=5 L=0.15 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad=0.725 pd=5.29
as=1.45 ps=10.58
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 460 270 0 1 {name=l17 lab=shunt}
C {lab_pin.sym} 460 330 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 420 300 0 0 {name=l19 lab=x}
C {lab_pin.sym} 460 300 0 1 {name=l20 lab=vss}
T {small for loop margin} 520 370 0 0 0.2 0.2 {}
T {shunt is a port so that the loop bench can open the loop here; the stage ties it to g1} 300 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 860 300 0 0 {name=C1 model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
C {lab_pin.sym} 860 270 0 0 {name=l21 lab=g1}
C {lab_pin.sym} 860 330 0 0 {name=l22 lab=vss}
T {3.2 pF takes the first ns of charge} 940 370 0 0 0.2 0.2 {}
