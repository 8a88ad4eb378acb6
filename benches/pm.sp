Integrator loop gain, broken at the OTA inverting input

* BLOCKS
* signoff replaces the file of every block that a configuration lists as a cell, so a
* configuration that draws one block takes the others from here.
.include circuits/ota.spice
.include circuits/bias.spice
.include circuits/cint.spice
.include circuits/dac.spice
.include circuits/comparator.spice

vdd vdd 0 {vdd}
vss vss 0 0

* REFERENCES AND CELL
vref_source vref_ideal 0 0.6
rref vref_ideal vref 1k
iref vdd iref 100n
rref_shunt vdd iref 100G
vcell cell 0 0.6
rseries we dl 10k
cdl dl cell 100p
rleak dl cell 100meg

* LOOP WITH ITS REAL LOADS
* The DAC is parked on DUMP and the comparator idles with its clock low, so WE and
* VOUT carry the capacitance that they carry during a conversion.
xbias vdd vss iref ib_ota ib_dac vss bias
xota vdd vss vref inn vout ib_ota ota
xcint we vout vref rst_drv rstb_drv vdd vss cint
xdac vdd vss ib_dac we vref src_drv snk_drv dac
xcomp vdd vss vout vref phi1_drv q comparator

* CONTROL THROUGH KIT CELLS
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
xbuf_rst vss vss vss vdd vdd rst_drv sky130_fd_sc_hd__buf_2
xinv_rst vss vss vss vdd vdd rstb_drv sky130_fd_sc_hd__inv_2
xbuf_src vss vss vss vdd vdd src_drv sky130_fd_sc_hd__buf_2
xbuf_snk vss vss vss vdd vdd snk_drv sky130_fd_sc_hd__buf_2
xbuf_phi1 vss vss vss vdd vdd phi1_drv sky130_fd_sc_hd__buf_2
xbuf_q q vss vss vdd vdd comp sky130_fd_sc_hd__buf_2

* WIRE ESTIMATES
cw_vout vout vss 10f
cw_we we vss 10f

* LOOP BREAK
* Voltage injection alone reads high above a few MHz, where the input pair's gate capacitance
* loads WE harder than the 10 kOhm does. The break therefore takes both a voltage and a
* current injection and combines them (Middlebrook), which is exact at every frequency.
vinject break we dc 0 ac 1
vsense break inn 0
iinject 0 break dc 0 ac 0

* DC-ONLY PATH
* Without this inductor across Cint the OTA has no DC feedback and VOUT runs to a rail. It is
* open at every frequency measured here.
ldc vout we 1e12

.control
set num_threads=1

* OPERATING POINT
op
let vout_offset_mv = (v(vout) - v(vref))*1e3
echo "vout_offset_mv = $&vout_offset_mv"
if abs(vout_offset_mv) > 50
  echo "Error: VOUT is $&vout_offset_mv mV from VREF, so the loop has no valid operating point"
  quit 1
end

* LOOP GAIN
ac dec 40 10 1e9
let gain_voltage = -v(we)/v(break)
alter @vinject[acmag] = 0
alter @iinject[acmag] = 1
ac dec 40 10 1e9
let current_forward = i(vsense)
let gain_current = (1 - current_forward)/current_forward
let loop = (ac1.gain_voltage*gain_current - 1)/(ac1.gain_voltage + gain_current + 2)
let loop_db = db(loop)
let loop_deg = cph(loop)*180/pi
meas ac crossover_hz when loop_db=0 fall=1
meas ac phase_at_crossover find loop_deg at=crossover_hz
meas ac high_frequency_gain_db max loop_db from=1e6 to=1e9
let crossover_khz = crossover_hz/1e3
let phase_margin_deg = 180 + phase_at_crossover
echo "crossover_khz = $&crossover_khz"
echo "phase_margin_deg = $&phase_margin_deg"
.endc
.end
