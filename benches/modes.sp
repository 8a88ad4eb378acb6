Roustat modes: wake-up from power-down, a 64-cycle frame and 200 free-running cycles at +5 nA
* wake_periods follows the sequencer's WAKE_PERIODS. The first frame opens at the
* (wake_periods + 3)th falling edge after pd falls, and run rises in its middle, so that
* the next frame runs free. tstop leaves room for the reset period after the frame and
* 200 free-running DAC periods.
.param iin=5n wake_periods=16 conv_reltol=1e-3
.param trstn=22u tpd=32u
.param topen={35u + (wake_periods + 2) * 10u}
.param trun={topen + 327u}
.param tstop={topen + 2655u}

.include $ROOT/circuits/roustat_core.spice

* SUPPLY AND REFERENCES
vsupply vdd 0 {vdd}
vref0 ref0 0 0.6
rvref ref0 vref 1k
iref vdd iref 100n
rref_shunt vdd iref 100G

* RANDLES CELL
rcell we dl 10k
cdl dl ref0 100p
rct dl ref0 100Meg
itest ref0 dl {iin}

* CORE
xcore vdd 0 vref we vref iref phi1 rst src snk comp vout pd roustat_core

* CLOCK AND CONTROL
* RST_N and pd are both asserted at the operating point. RST_N is released first, then
* pd, each in the high half of the clock. osr = 10 selects 64 cycles.
vclk clk 0 pulse(0 {vdd} 0 5n 5n 4.995u 10u)
vrstn rstn 0 pwl(0 0 {trstn} 0 {trstn + 5n} {vdd})
vpd pd 0 pwl(0 {vdd} {tpd} {vdd} {tpd + 5n} 0)
vrun run 0 pwl(0 0 {trun} 0 {trun + 5n} {vdd})
vosr1 osr1 0 {vdd}
vosr0 osr0 0 0

* SEQUENCER
.model seq_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/roustat_seq.vvp"]
* One threshold, as in the conversion decks, so that no input passes through X
.model to_logic adc_bridge in_low={0.5 * vdd} in_high={0.5 * vdd}
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=5n t_fall=5n
a_in [clk rstn osr1 osr0 run pd comp] [d_clk d_rstn d_osr1 d_osr0 d_run d_pd d_comp] to_logic
a_seq [d_clk d_rstn d_osr1 d_osr0 d_run d_pd d_comp] [d_phi1 d_rst d_src d_snk d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_valid d_bit] seq_model
a_out [d_phi1 d_rst d_src d_snk] [phi1 rst_sequencer src snk] to_analog
a_code [d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_valid d_bit] [c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 valid bit] to_analog

* OPERATING POINT WITH THE RESET CLOSED
* d_cosim outputs read 0 at the operating point, so RST_N low or pd high also closes
* the reset through this kit gate.
xpower_on rst_sequencer pd rstn 0 0 vdd vdd rst sky130_fd_sc_hd__or3b_1

* RUN
* Gear integration and conv_reltol as in the conversion decks
.options method=gear
.csparam tstop={tstop}
.csparam conv_reltol={conv_reltol}
.control
set num_threads=1
set tolerance = $&conv_reltol
option reltol = $tolerance
save v(clk) v(rst) v(src) v(snk) v(valid) v(bit) v(c9) v(c8) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) v(vout) v(we)
tran 0.2u $&tstop
linearize v(clk) v(rst) v(src) v(snk) v(valid) v(bit) v(c9) v(c8) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) v(vout) v(we)
set wr_singlescale
set wr_vecnames
wrdata modes.dat v(clk) v(rst) v(src) v(snk) v(valid) v(bit) v(c9) v(c8) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) v(vout) v(we)
.endc
.end
