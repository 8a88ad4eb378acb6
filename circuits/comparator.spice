.subckt comparator vdd vss inp inn clk q

* CLOCK INVERTER
xclkp clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.35 um, a 0.15 um pfet leaks 30 nA per um at ff_hot
xclkn clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* TAIL
xtail tail clkb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds the tail near vdd, so the pair's charge tracks the dummies

* INPUT PAIR
* Two units a side, interdigitated
xinp1 da inp tail vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 8 um2 a side for offset
xinp2 da inp tail vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinn1 db inn tail vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinn2 db inn tail vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* KICKBACK DUMMIES
* Gate on the input, source and drain on clkb. The dummy's channel collapses
* as the tail turns on and returns the charge that the pair's channel takes
* from the input.
xkickp clkb inp clkb vdd sky130_fd_pr__pfet_01v8 w=4 l=0.75 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ L swept for the least systematic offset
xkickn clkb inn clkb vdd sky130_fd_pr__pfet_01v8 w=4 l=0.75 ad=1.16 as=1.16 pd=8.58 ps=8.58

* INPUT BALANCE
* inp is the integrator output, a node of about 2 pF. The same capacitance on
* inn turns what is left of the kickback into common mode, where it would
* otherwise be a fast spike on the 1 kOhm of VREF during the decision.
xcbal inn vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* INTEGRATION CAPS
* 20 fF on each drain slows the integration to several ns, so the inputs have
* taken their kickback before the pair's currents are compared.
xcda da vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcdb db vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2

* REGENERATIVE LATCH
xlpa outa outb da vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlpb outb outa db vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlna outa outb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlnb outb outa vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* RESET
xrda da clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrdb db clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xroa outa clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrob outb clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* OUTPUT INVERTERS
* A weak pull-down puts the threshold high, so the common-mode rise of outa
* and outb before regeneration never reaches the SR latch.
xiap seta outa vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xian seta outa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xibp setb outb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xibn setb outb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* SR LATCH
xq1p q seta vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xq2p q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xq1n q seta nq vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xq2n nq qb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xqb1p qb setb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xqb2p qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xqb1n qb setb nqb vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xqb2n nqb q vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

.ends comparator
