* four fingers of one stack device, one written the other way round, and two of the next
.subckt cell vss g y
X0 n1 g vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=2 ps=10 w=2 l=20
X1 n1 g vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0 ps=0 w=2 l=20
X2 vss g n1 vss sky130_fd_pr__nfet_01v8 ad=0.6 pd=4 as=0.29 ps=2.29 w=2 l=20
X3 n1 g vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.2 ps=2 w=2 l=20
X4 y g n1 vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=20
X5 y g n1 vss sky130_fd_pr__nfet_01v8 ad=0 pd=0 as=0.29 ps=2.29 w=2 l=20
C0 n1 vss 8.342e-17
C1 y g 1.2e-16
.ends cell
