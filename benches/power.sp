Roustat supply power with the sequencer's gate netlist on transistors
.param iin1=5n tstop=146u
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
xcore vdd 0 vref we vref iref phi1 rst src snk comp vout roustat_core

* SEQUENCER ON KIT CELLS
* The gate netlist has no clock tree, so the clock enters through one kit clock
* buffer on the sequencer's supply, which then carries the charge of every
* flip-flop's clock pin.
vclk clk_in 0 pulse(0 {vdd} 0 5n 5n 4.995u 10u)
vrstn rstn 0 pwl(0 0 22u 0 22.005u {vdd})
xclkbuf clk_in 0 0 vdd_seq vdd_seq clk sky130_fd_sc_hd__clkbuf_4
xseq vdd_seq 0 clk rstn 0 comp phi1 rst src snk c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 valid bit roustat_seq

* RUN
* The window opens at the falling edge that starts the reset period (35 us, the
* second falling edge after RST_N rises) and closes after the 10th DAC period. The
* sequencer draws under 1 % of the total, so ten periods give its share closely enough,
* at a quarter of the cost of forty.
* First-order Gear. With second-order Gear or trapezoidal integration at reltol 1e-3 the
* kit flip-flops change state on the wrong clock edge (see the failure note on the
* power bench).
.options method=gear maxord=1
.csparam tstop={tstop}
.csparam supply_level={vdd}
.control
set num_threads=1
option reltol=1e-3
save v(clk) v(rst) v(snk) i(vsupply) i(vsupply_seq)
tran 0.2u $&tstop
meas tran core_a avg i(vsupply) from=35u to=145u
meas tran seq_a avg i(vsupply_seq) from=35u to=145u
meas tran reset_open when v(rst)=0.9 fall=1
let core_power_uw = -core_a * 1e6 * $&supply_level
let seq_power_uw = -seq_a * 1e6 * $&supply_level
let power_uw = core_power_uw + seq_power_uw
meas tran sink_share avg v(snk) from=45u to=145u
let reset_open_us = reset_open * 1e6
let sink_share = sink_share / $&supply_level
echo "reset_open_us = $&reset_open_us"
echo "sink_share = $&sink_share"
echo "core_power_uw = $&core_power_uw"
echo "seq_power_uw = $&seq_power_uw"
echo "power_uw = $&power_uw"
.endc
.end
