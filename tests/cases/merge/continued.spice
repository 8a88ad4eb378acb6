* two fingers, one of them and the header continued on a second line
.subckt cell vss g
+ y
X0 y g vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29
+ as=0.29 ps=2.29 w=2 l=20
X1 y g vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=20
.ends cell
