Sequencer under d_cosim, ideal inputs, 40 clock periods
* CLOCK AND CONTROL
vclk clk 0 pulse(0 {vdd} 0 5n 5n 4.995u 10u)
vrstn rstn 0 pwl(0 0 22u 0 22.005u {vdd})
vlow low 0 0
* The decision alternates every period, so both DAC halves are steered.
vcomp comp 0 pulse(0 {vdd} 2.5u 5n 5n 9.995u 20u)

* SEQUENCER
.model seq_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/roustat_seq.vvp"]
.model to_logic adc_bridge in_low={0.5 * vdd} in_high={0.5 * vdd}
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=5n t_fall=5n
a_in [clk rstn low low low low comp] [d_clk d_rstn d_osr1 d_osr0 d_run d_pd d_comp] to_logic
a_seq [d_clk d_rstn d_osr1 d_osr0 d_run d_pd d_comp] [d_phi1 d_rst d_src d_snk d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_valid d_bit] seq_model
a_out [d_phi1 d_rst d_src d_snk] [phi1 rst src snk] to_analog

.control
set num_threads=1
tran 0.1u 400u
linearize v(src) v(snk)
set wr_singlescale
set wr_vecnames
wrdata sequencer.dat v(src) v(snk)
.endc
.end
