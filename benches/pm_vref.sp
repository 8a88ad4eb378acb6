Integrator loop gain from the closed-loop response to VREF, on the leaves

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
* The AC drive sits behind the reference's 1 kOhm, as on the macro's pin. The response is
* taken against v(vref) at the pin, so that the 1 kOhm and the load on VREF do not enter H.
vref_source vref_ideal 0 dc 0.6 ac 1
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
xota vdd vss vref we vout ib_ota ota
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
* The loop closes through the OTA's non-inverting input, so H = T / (1 + T). Above a few
* MHz H is mostly VREF coupled to WE through the OTA's input pair, and |T| read this way
* rises through 1 again near 30 MHz, so only its first fall is measured.
ac dec 40 10 1e9
let response = v(we)/v(vref)
let loop = response/(1 - response)
let loop_db = db(loop)
let loop_deg = cph(loop)*180/pi
meas ac crossover_hz when loop_db=0 fall=1
meas ac phase_at_crossover find loop_deg at=crossover_hz
let crossover_khz = crossover_hz/1e3
let phase_margin_deg = 180 + phase_at_crossover
echo "crossover_khz = $&crossover_khz"
echo "phase_margin_deg = $&phase_margin_deg"
.endc
.end
