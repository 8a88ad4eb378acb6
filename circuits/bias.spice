.subckt bias vdd vss iref ib_ota ib_dac pd

* REFERENCE DIODE
* 50 nA units, 400 um long because ib_dac sets the DAC gain
xdiode iref iref vss vss bias_unit2

* DAC REFERENCE
xdac ib_dac iref vss vss bias_unit2

* OTA BIAS
* five times the diode's W/L in a 40 um stack, since the OTA current needs no fine matching
xmota1 ota1 iref vss vss sky130_fd_pr__nfet_01v8 w=9.5 l=20 ad=2.755 as=2.755 pd=19.58 ps=19.58
xmota2 ota_drain iref ota1 vss sky130_fd_pr__nfet_01v8 w=9.5 l=20 ad=2.755 as=2.755 pd=19.58 ps=19.58

* POWER-DOWN
* pd cuts ib_ota alone. The diode and the DAC reference keep running, because the DAC's
* cascode loop takes up to 126 ms to restart once its reference has stopped.
* The switch is a cascode on the stack's drain, so that the stack keeps its channel in
* power-down. A switch at the stack's source let the channel vanish, and at wake-up the
* stack took its gate charge from iref, which dipped by 10 mV.
xpdswitch ib_ota pdb ota_drain vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small gate charge, leaves the stack 0.79 V at 1.62 V and 0 C
* When the switch closes, the stack's drain rises out of triode and its channel gives
* charge back to iref, which held the DAC halves up to 0.9 % high for several hundred us.
* This device, source and drain on pd, forms its channel as pd falls and takes the same
* charge back, and it carries no current in either state.
xpdbalance pd iref pd vss sky130_fd_pr__nfet_01v8 w=9.5 l=10 ad=2.755 as=2.755 pd=19.58 ps=19.58 $ a quarter of the stack's gate area, which holds the DAC halves within 0.05 % across wake-up at the three corners
* A floating ib_ota would leave the OTA's diode a decaying subthreshold current that its
* mirrors multiply, so ib_ota is pulled to VDD.
xpdpullup ib_ota pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ charges the OTA's bias gates within a microsecond, leaks pA into ib_ota when off
xpdinvn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives two gates only, long for low leakage
xpdinvp pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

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
