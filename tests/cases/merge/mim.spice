* integrator MIM units with a dummy on each supply, a decoupling unit and a unit shorted on a signal
.subckt cell we out rst vdd vss
X0 we out sky130_fd_pr__cap_mim_m3_1 l=11.03 w=11.03
X1 mid rst we vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X2 we out sky130_fd_pr__cap_mim_m3_1 l=11.03
+ w=11.03
X3 vss vss sky130_fd_pr__cap_mim_m3_1 l=11.03 w=11.03
X4 vdd vss sky130_fd_pr__cap_mim_m3_1 l=3.2 w=3.2
X5 out out sky130_fd_pr__cap_mim_m3_1 l=3.2 w=3.2
X6 out rst mid vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X7 vdd vdd sky130_fd_pr__cap_mim_m3_2 l=3.2 w=3.2
Cw0 out we 9.8022e-14
Cw1 vss we 7.88974e-15
.ends cell
