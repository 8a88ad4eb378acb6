* Magic writes a node's whole diffusion on one dummy, here with a perimeter above 1000 um
.subckt cell vss g y
X0 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=141.955 ps=1.00742k w=10 l=20
X1 y g vss vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=1.2k ps=1.5e3 w=10 l=20
X2 y g vss vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=0 ps=500 w=10 l=20
C0 y vss 1.2e-15
.ends cell
