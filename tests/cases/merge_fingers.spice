* four-finger pair and its neighbours, as Magic writes them
.subckt pair inp inn outp outn tail vdd vss
X0 outp inp tail vdd sky130_fd_pr__pfet_01v8 ad=0.6 pd=4.2 as=1.2 ps=8.4 w=4 l=0.15
X1 tail inp outp vdd sky130_fd_pr__pfet_01v8 ad=0.6 pd=4.2 as=0.6 ps=4.2 w=4 l=0.15
X2 outp inp tail vdd sky130_fd_pr__pfet_01v8 ad=0.6 pd=4.2 as=0.6 ps=4.2
+ w=4 l=0.15
X3 tail inp outp vdd sky130_fd_pr__pfet_01v8 ad=1.2 pd=8.4 as=0.6 ps=4.2 w=4 l=0.15
X4 outn inn tail vdd sky130_fd_pr__pfet_01v8 ad=0.6 pd=4.2 as=1.2 ps=8.4 w=4 l=0.15
X5 outn inn tail vdd sky130_fd_pr__pfet_01v8 ad=0.6 pd=4.2 as=1.2 ps=8.4 w=2 l=0.15
X6 outn outn vss vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.6 as=0.3 ps=2.6 w=1 l=0.5
X7 outp inp vss vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.6 as=0.3 ps=2.6 w=1 l=0.5
X8 outp inp tail sky130_fd_pr__cap_mim_m3_1 l=2.4 w=2.4
C0 outp vss 1.5f
C1 outn inp 0.2f
.ends
