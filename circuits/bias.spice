.subckt bias vdd vss iref ib_ota ib_dac pd

* REFERENCE DIODE
* 50 nA units, 400 um long because ib_dac sets the DAC gain
xdiode iref iref vss vss bias_unit2

* DAC REFERENCE
xdac ib_dac iref vss vss bias_unit2

* OTA BIAS
* five times the diode's W/L in a 40 um stack, since the OTA current needs no fine matching
xmota1 ota1 iref vss vss sky130_fd_pr__nfet_01v8 w=9.5 l=20 ad=2.755 as=2.755 pd=19.58 ps=19.58
xmota2 ib_ota iref ota1 vss sky130_fd_pr__nfet_01v8 w=9.5 l=20 ad=2.755 as=2.755 pd=19.58 ps=19.58

.ends bias

* UNIT PAIR
* Series stack of 20 um devices, because the models stop at L = 20 um. Two units in
* parallel are one stack with m and mult of 2, which keeps their mismatch statistics.
.subckt bias_unit2 d g s b
xm1 n1 g s b sky130_fd_pr__nfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2 mult=2
xm2 n2 g n1 b sky130_fd_pr__nfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2 mult=2
xm3 n3 g n2 b sky130_fd_pr__nfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2 mult=2
xm4 n4 g n3 b sky130_fd_pr__nfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2 mult=2
xm5 n5 g n4 b sky130_fd_pr__nfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2 mult=2
xm6 n6 g n5 b sky130_fd_pr__nfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2 mult=2
xm7 n7 g n6 b sky130_fd_pr__nfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2 mult=2
xm8 n8 g n7 b sky130_fd_pr__nfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2 mult=2
xm9 n9 g n8 b sky130_fd_pr__nfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2 mult=2
xm10 n10 g n9 b sky130_fd_pr__nfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2 mult=2
xm11 n11 g n10 b sky130_fd_pr__nfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2 mult=2
xm12 n12 g n11 b sky130_fd_pr__nfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2 mult=2
xm13 n13 g n12 b sky130_fd_pr__nfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2 mult=2
xm14 n14 g n13 b sky130_fd_pr__nfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2 mult=2
xm15 n15 g n14 b sky130_fd_pr__nfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2 mult=2
xm16 n16 g n15 b sky130_fd_pr__nfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2 mult=2
xm17 n17 g n16 b sky130_fd_pr__nfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2 mult=2
xm18 n18 g n17 b sky130_fd_pr__nfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2 mult=2
xm19 n19 g n18 b sky130_fd_pr__nfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2 mult=2
xm20 d g n19 b sky130_fd_pr__nfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2 mult=2
.ends bias_unit2
