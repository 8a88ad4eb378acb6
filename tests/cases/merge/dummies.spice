* two real devices, three dummies and two devices that only look like dummies
.subckt cell vdd vss a y
X0 y a vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=1
X1 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=5 ps=20 w=2 l=1
X2 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.29 as=7 ps=30 w=2 l=1
X3 vdd vss vdd vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=1
X4 y vss a vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=1
X5 a a a vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=1
X6 y a vdd vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=1
C0 y vss 1.5e-15
C1 a y 2.761e-17
.ends
