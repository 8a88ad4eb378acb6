Roustat supply power with the sequencer's gate netlist on transistors
.param iin1=5n tpd=130u tstop=156u
.include $ROOT/circuits/roustat_core.spice
.include $ROOT/build/power/roustat_seq.spice

* SUPPLIES
* One source for the analog core and its boundary cells, one for the sequencer
* and its clock buffer, so that the two shares can be read apart.
vsupply vdd 0 {vdd}
vsupply_seq vdd_seq 0 {vdd}
vref0 ref0 0 0.6
rvref ref0 vref 1k
iref vdd iref 100n
rref_shunt vdd iref 100G

* RANDLES CELL
rcell we dl 10k
cdl dl ref0 100p
rct dl ref0 100Meg
itest ref0 dl {iin1}

* CORE
xcore vdd 0 vref we vref iref phi1 rst src snk comp vout pd roustat_core

* SEQUENCER ON KIT CELLS
* The gate netlist has no clock tree, so the clock enters through one kit clock
* buffer on the sequencer's supply, which then carries the charge of every
* flip-flop's clock pin.
vclk clk_in 0 pulse(0 {vdd} 0 5n 5n 4.995u 10u)
vrstn rstn 0 pwl(0 0 2u 0 2.005u {vdd})
xclkbuf clk_in 0 0 vdd_seq vdd_seq clk sky130_fd_sc_hd__clkbuf_4
* osr[1:0] = 00 (256 cycles), run low. pd is the IP's pin, on the sequencer and the core.
vpd pd 0 pwl(0 0 {tpd} 0 {tpd + 5n} {vdd})
xseq vdd_seq 0 clk rstn 0 0 0 pd comp phi1 rst src snk c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 valid bit roustat_seq

* WAKE-UP HOLD
* The hold has no reset of its own, and the operating point leaves its 18 flip-flops
* (WAKE_PERIODS + 2) set, so the first frame would open only after 18 falling edges.
* The rule of use holds RST_N low for 18 falling edges with the clock running, which
* empties the hold. Here switches that open 2 ns into the run start it empty instead of
* simulating those 180 us. In each kit dfstp_1 the slave latch
* node a_1032_413# carries Q, and the master node a_476_47# feeds the slave inverted, so
* the first is held at 0 and the second at VDD. Initial conditions on the same nodes
* doubled the cost of every time point (doc/failures/power-bench-wake-hold.md). The
* post script fails the run unless the reset opens at the falling edge at 25 us.
vhold hold 0 pwl(0 {vdd} 1n {vdd} 2n 0)
.model hold_switch sw vt={0.5 * vdd} vh=0 ron=100 roff=1e15
shold_s0 xseq.xasleep_0$_dff_np1_.a_1032_413# 0 hold 0 hold_switch
shold_m0 xseq.xasleep_0$_dff_np1_.a_476_47# vdd_seq hold 0 hold_switch
shold_s1 xseq.xasleep_1$_dff_np1_.a_1032_413# 0 hold 0 hold_switch
shold_m1 xseq.xasleep_1$_dff_np1_.a_476_47# vdd_seq hold 0 hold_switch
shold_s2 xseq.xasleep_2$_dff_np1_.a_1032_413# 0 hold 0 hold_switch
shold_m2 xseq.xasleep_2$_dff_np1_.a_476_47# vdd_seq hold 0 hold_switch
shold_s3 xseq.xasleep_3$_dff_np1_.a_1032_413# 0 hold 0 hold_switch
shold_m3 xseq.xasleep_3$_dff_np1_.a_476_47# vdd_seq hold 0 hold_switch
shold_s4 xseq.xasleep_4$_dff_np1_.a_1032_413# 0 hold 0 hold_switch
shold_m4 xseq.xasleep_4$_dff_np1_.a_476_47# vdd_seq hold 0 hold_switch
shold_s5 xseq.xasleep_5$_dff_np1_.a_1032_413# 0 hold 0 hold_switch
shold_m5 xseq.xasleep_5$_dff_np1_.a_476_47# vdd_seq hold 0 hold_switch
shold_s6 xseq.xasleep_6$_dff_np1_.a_1032_413# 0 hold 0 hold_switch
shold_m6 xseq.xasleep_6$_dff_np1_.a_476_47# vdd_seq hold 0 hold_switch
shold_s7 xseq.xasleep_7$_dff_np1_.a_1032_413# 0 hold 0 hold_switch
shold_m7 xseq.xasleep_7$_dff_np1_.a_476_47# vdd_seq hold 0 hold_switch
shold_s8 xseq.xasleep_8$_dff_np1_.a_1032_413# 0 hold 0 hold_switch
shold_m8 xseq.xasleep_8$_dff_np1_.a_476_47# vdd_seq hold 0 hold_switch
shold_s9 xseq.xasleep_9$_dff_np1_.a_1032_413# 0 hold 0 hold_switch
shold_m9 xseq.xasleep_9$_dff_np1_.a_476_47# vdd_seq hold 0 hold_switch
shold_s10 xseq.xasleep_10$_dff_np1_.a_1032_413# 0 hold 0 hold_switch
shold_m10 xseq.xasleep_10$_dff_np1_.a_476_47# vdd_seq hold 0 hold_switch
shold_s11 xseq.xasleep_11$_dff_np1_.a_1032_413# 0 hold 0 hold_switch
shold_m11 xseq.xasleep_11$_dff_np1_.a_476_47# vdd_seq hold 0 hold_switch
shold_s12 xseq.xasleep_12$_dff_np1_.a_1032_413# 0 hold 0 hold_switch
shold_m12 xseq.xasleep_12$_dff_np1_.a_476_47# vdd_seq hold 0 hold_switch
shold_s13 xseq.xasleep_13$_dff_np1_.a_1032_413# 0 hold 0 hold_switch
shold_m13 xseq.xasleep_13$_dff_np1_.a_476_47# vdd_seq hold 0 hold_switch
shold_s14 xseq.xasleep_14$_dff_np1_.a_1032_413# 0 hold 0 hold_switch
shold_m14 xseq.xasleep_14$_dff_np1_.a_476_47# vdd_seq hold 0 hold_switch
shold_s15 xseq.xasleep_15$_dff_np1_.a_1032_413# 0 hold 0 hold_switch
shold_m15 xseq.xasleep_15$_dff_np1_.a_476_47# vdd_seq hold 0 hold_switch
shold_s16 xseq.xasleep_16$_dff_np1_.a_1032_413# 0 hold 0 hold_switch
shold_m16 xseq.xasleep_16$_dff_np1_.a_476_47# vdd_seq hold 0 hold_switch
shold_s17 xseq.xasleep_17$_dff_np1_.a_1032_413# 0 hold 0 hold_switch
shold_m17 xseq.xasleep_17$_dff_np1_.a_476_47# vdd_seq hold 0 hold_switch

* RUN
* RST_N rises at 2 us. The window opens at the falling edge that starts the reset
* period (15 us, the second falling edge after RST_N rises) and closes after the 10th
* DAC period, at 125 us. The sequencer draws under 1 % of the total, so ten periods give
* its share closely enough, at a quarter of the cost of forty.
* pd rises at 130 us, in the 11th DAC period, with the clock still running. The
* power-down window runs from 135 us, once the OTA's bias has fallen, to 155 us, two
* clock periods.
* First-order Gear. With second-order Gear or trapezoidal integration at reltol 1e-3 the
* kit flip-flops change state on the wrong clock edge (see the failure note on the
* power bench).
.options method=gear maxord=1
.csparam tstop={tstop}
.csparam supply_level={vdd}
.control
set num_threads=1
option reltol=1e-3
save v(clk) v(rst) v(snk) v(src) i(vsupply) i(vsupply_seq)
tran 0.2u $&tstop
meas tran core_a avg i(vsupply) from=15u to=125u
meas tran seq_a avg i(vsupply_seq) from=15u to=125u
meas tran reset_open when v(rst)=0.9 fall=1
meas tran pd_core_a avg i(vsupply) from=135u to=155u
meas tran pd_seq_a avg i(vsupply_seq) from=135u to=155u
meas tran pd_rst_min min v(rst) from=135u to=155u
meas tran pd_src_max max v(src) from=135u to=155u
meas tran pd_snk_max max v(snk) from=135u to=155u
let core_power_uw = -core_a * 1e6 * $&supply_level
let seq_power_uw = -seq_a * 1e6 * $&supply_level
let power_uw = core_power_uw + seq_power_uw
meas tran sink_share avg v(snk) from=25u to=125u
let reset_open_us = reset_open * 1e6
let sink_share = sink_share / $&supply_level
let pd_core_power_uw = -pd_core_a * 1e6 * $&supply_level
let pd_seq_power_uw = -pd_seq_a * 1e6 * $&supply_level
let pd_power_uw = pd_core_power_uw + pd_seq_power_uw
let pd_rst_min = pd_rst_min / $&supply_level
let pd_drive_max = (pd_src_max + pd_snk_max + abs(pd_src_max - pd_snk_max)) / 2 / $&supply_level
echo "reset_open_us = $&reset_open_us"
echo "sink_share = $&sink_share"
echo "core_power_uw = $&core_power_uw"
echo "seq_power_uw = $&seq_power_uw"
echo "power_uw = $&power_uw"
echo "pd_rst_min = $&pd_rst_min"
echo "pd_drive_max = $&pd_drive_max"
echo "pd_core_power_uw = $&pd_core_power_uw"
echo "pd_seq_power_uw = $&pd_seq_power_uw"
echo "pd_power_uw = $&pd_power_uw"
.endc
.end
