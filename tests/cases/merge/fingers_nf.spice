* a device with a parameter that the merge does not know
.subckt cell vss a y
X0 y a vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=1 nf=2
.ends
