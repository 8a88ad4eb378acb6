* a MIM unit written without its width
.subckt cell we out vss
X0 we out sky130_fd_pr__cap_mim_m3_1 l=11.03 w=11.03
X1 we out sky130_fd_pr__cap_mim_m3_1 l=11.03
X2 out vss out vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
.ends cell
