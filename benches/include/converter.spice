* Whole-converter bench: core on transistors, sequencer in Icarus

.include $ROOT/circuits/roustat_core.spice

* SUPPLY AND REFERENCES
vsupply vdd 0 {vdd}
vref0 ref0 0 0.6
rvref ref0 vref 1k
iref vdd iref 100n
rref_shunt vdd iref 100G

* RANDLES CELL
* The test current flows across the 100 MOhm path into the double layer node.
rcell we dl 10k
cdl dl ref0 100p
rct dl ref0 100Meg
itest ref0 dl pwl(0 {iin1} {tswap} {iin1} {tswap + 1u} {iin2})

* CORE
xcore vdd 0 vref we vref iref phi1 rst src snk comp vout 0 roustat_core

* CLOCK AND CONTROL
* RST_N is low at the operating point, so WE sits at VREF with no charge on the
* double layer, and is released after two clock periods. A deck may pull it low
* again from tabort to tresume.
vclk clk 0 pulse(0 {vdd} 0 5n 5n 4.995u 10u)
vrstn rstn 0 pwl(0 0 22u 0 22.005u {vdd} {tabort} {vdd} {tabort + 5n} 0 {tresume} 0 {tresume + 5n} {vdd})
vosr osr0 0 {osr_long * vdd}
* osr[1], run and pd stay low: 256 or 1,024 cycles, counted frames, no power-down
vmodes modes_low 0 0

* SEQUENCER
.model seq_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/roustat_seq.vvp"]
* One threshold: a band between in_low and in_high gives X, and 1 to X to 0 is two
* falling edges for the sequencer.
.model to_logic adc_bridge in_low={0.5 * vdd} in_high={0.5 * vdd}
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=5n t_fall=5n
a_in [clk rstn modes_low osr0 modes_low modes_low comp] [d_clk d_rstn d_osr1 d_osr0 d_run d_pd d_comp] to_logic
a_seq [d_clk d_rstn d_osr1 d_osr0 d_run d_pd d_comp] [d_phi1 d_rst d_src d_snk d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_valid d_bit] seq_model
a_out [d_phi1 d_rst d_src d_snk] [phi1 rst_sequencer src snk] to_analog

* OPERATING POINT WITH THE RESET CLOSED
* d_cosim is not evaluated at the operating point, where its outputs read 0. RST_N low
* therefore also closes the reset through this kit gate, so that the operating point has
* WE at VREF and no charge on the double layer.
xpower_on rst_sequencer rstn 0 0 vdd vdd rst sky130_fd_sc_hd__or2b_1
a_code [d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_valid] [c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 valid] to_analog

* RUN
* Gear integration, because trapezoidal rings on the DAC's large gate capacitances.
* The decks set conv_reltol to 1e-3, which halves the timepoints of a frame. The codes were
* the same at 1e-4 (see the datasheet's crossings).
.options method=gear
.csparam tstop={tstop}
.csparam supply_level={vdd}
.csparam conv_reltol={conv_reltol}
.control
set num_threads=1
set tolerance = $&conv_reltol
option reltol = $tolerance
save v(clk) v(rst) v(src) v(snk) v(valid) v(c9) v(c8) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) v(vout) v(we) i(vsupply)
tran 0.2u $&tstop
* The sequencer draws nothing under d_cosim, so this is the analog core and its
* kit cells alone, not the supply power of the whole IP.
meas tran supply_a avg i(vsupply) from=45u to=$&tstop
let power = -supply_a * 1e6 * $&supply_level
echo "core_power_uw = $&power"
linearize v(clk) v(rst) v(src) v(snk) v(valid) v(c9) v(c8) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) v(vout) v(we)
set wr_singlescale
set wr_vecnames
wrdata conv.dat v(clk) v(rst) v(src) v(snk) v(valid) v(c9) v(c8) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) v(vout) v(we)
.endc
