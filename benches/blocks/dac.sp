DAC block testbench

* reference source impedance, also run at 1g
.param rshunt=100g
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
* the bias schematic, for configurations that do not list the bias as a cell
.include $ROOT/circuits/bias.spice

* SUPPLIES
vdd vdd 0 {vdd}
vdda vdda 0 {vdd}
vref vref 0 0.6

* ELECTRODE AND DUMP AMMETERS
vwe we vref 0
vdump dump vref 0
hwe noise_we 0 vwe 1

* REFERENCE AND BIAS
iref vdd iref 100n ac 1
rshunt vdd iref {rshunt}
vota ib_ota 0 {vdd-0.7}
xbias vdd 0 iref ib_ota ib_dac 0 bias

xdac vdda 0 ib_dac we dump src snk dac

* STEERING INPUTS THROUGH KIT BUFFERS
* The DC values set the state for .op, the pulses alternate source and sink every 10 us.
vsrcin srcin 0 dc 0 pulse(0 {vdd} 10u 1n 1n 9.999u 20u)
vsnkin snkin 0 dc 0 pulse({vdd} 0 10u 1n 1n 9.999u 20u)
xbufsrc srcin 0 0 vdd vdd src sky130_fd_sc_hd__buf_2
xbufsnk snkin 0 0 vdd vdd snk sky130_fd_sc_hd__buf_2

* KLU breaks .noise in this ngspice
.options sparse

.control
set num_threads=1

* PARKED
op
let supply = v(vdd)
set supply = "$&supply"
let i_park_pa = i(vwe) * 1e12
let i_dac_supply_na = -i(vdda) * 1e9
let v_iref_dac_v = v(ib_dac)
echo "i_park_pa = $&i_park_pa"
echo "i_dac_supply_na = $&i_dac_supply_na"
echo "v_iref_dac_v = $&v_iref_dac_v"

* SOURCE ON WE
alter vsrcin dc = $supply
op
let i_src_na = i(vwe) * 1e9
set i_src_na = "$&i_src_na"
echo "i_src_na = $&i_src_na"

dc vwe -0.01 0.01 0.02
let g_src_ps = (i(vwe)[0] - i(vwe)[1]) / 0.02 * 1e12
let di_src_pct = (i(vwe)[1] - i(vwe)[0]) * 1e9 / $i_src_na * 100
echo "g_src_ps = $&g_src_ps"
echo "di_src_pct = $&di_src_pct"

* the source must hold its current with WE 0.85 V below VDD
let we_top = $supply - 0.85 - 0.6
alter vwe dc = $&we_top
op
let head_src_pct = (i(vwe) * 1e9 / $i_src_na - 1) * 100
echo "head_src_pct = $&head_src_pct"
alter vwe dc = 0

noise v(noise_we) iref dec 20 0.1 100
let noise_src_pa = onoise_total * 1e12
echo "noise_src_pa = $&noise_src_pa"

* SINK ON WE
alter vsrcin dc = 0
alter vsnkin dc = $supply
op
let i_snk_na = -i(vwe) * 1e9
set i_snk_na = "$&i_snk_na"
echo "i_snk_na = $&i_snk_na"

dc vwe -0.01 0.01 0.02
let g_snk_ps = (i(vwe)[0] - i(vwe)[1]) / 0.02 * 1e12
let di_snk_pct = (i(vwe)[0] - i(vwe)[1]) * 1e9 / $i_snk_na * 100
echo "g_snk_ps = $&g_snk_ps"
echo "di_snk_pct = $&di_snk_pct"

* the sink must hold its current with WE at 0.45 V
alter vwe dc = -0.15
op
let head_snk_pct = (-i(vwe) * 1e9 / $i_snk_na - 1) * 100
echo "head_snk_pct = $&head_snk_pct"
alter vwe dc = 0

noise v(noise_we) iref dec 20 0.1 100
let noise_snk_pa = onoise_total * 1e12
echo "noise_snk_pa = $&noise_snk_pa"

* MATCHING ESTIMATES
let offset_pct = ($i_snk_na - $i_src_na) / 2 / 20 * 100
let gain_pct = (20 / ($i_src_na + $i_snk_na) - 1) * 100
let half_difference_na = $i_snk_na - $i_src_na
echo "offset_pct = $&offset_pct"
echo "gain_pct = $&gain_pct"
echo "half_difference_na = $&half_difference_na"

* CHARGE PER TRANSITION
* Each window runs from 1 us before an edge to 4 us after it. The charge that the
* currents just outside the window would carry is removed, so the figure does not
* depend on how closely the transient's currents agree with the operating point.
* Trapezoidal integration leaves nA errors in the WE current after each edge,
* because the large gate capacitances of the unit stacks ring, so use Gear.
alter vsnkin dc = $supply
option reltol=1e-5 method=gear
tran 5n 45u
meas tran q1 integ i(vwe) from=9u to=14u
meas tran before1 find i(vwe) at=9u
meas tran after1 find i(vwe) at=14u
meas tran q2 integ i(vwe) from=19u to=24u
meas tran before2 find i(vwe) at=19u
meas tran after2 find i(vwe) at=24u
meas tran q3 integ i(vwe) from=29u to=34u
meas tran before3 find i(vwe) at=29u
meas tran after3 find i(vwe) at=34u
meas tran q4 integ i(vwe) from=39u to=44u
meas tran before4 find i(vwe) at=39u
meas tran after4 find i(vwe) at=44u
meas tran i_vdda avg i(vdda) from=5u to=45u
let e1 = q1 - before1 * 1e-6 - after1 * 4e-6
let e2 = q2 - before2 * 1e-6 - after2 * 4e-6
let e3 = q3 - before3 * 1e-6 - after3 * 4e-6
let e4 = q4 - before4 * 1e-6 - after4 * 4e-6
let q_to_src_fc = (e1 + e3) / 2 * 1e15
let q_to_snk_fc = (e2 + e4) / 2 * 1e15
let q_fc = (e1 + e2 + e3 + e4) / 4 * 1e15
let power_uw = -i_vdda * $supply * 1e6
echo "q_to_src_fc = $&q_to_src_fc"
echo "q_to_snk_fc = $&q_to_snk_fc"
echo "q_fc = $&q_fc"
echo "power_uw = $&power_uw"
.endc

.end
