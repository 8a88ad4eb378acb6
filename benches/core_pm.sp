Integrator loop gain of the analog core from its closed-loop response to VREF

.include $ROOT/circuits/roustat_core.spice

vdd vdd 0 {vdd}
vss vss 0 0

* REFERENCES AND CELL
* The AC drive sits behind the reference's 1 kOhm, and the response is taken against the
* vref pin, so that the 1 kOhm and the load on VREF do not enter H.
vref_source vref_ideal 0 dc 0.6 ac 1
rref vref_ideal vref 1k
iref vdd iref 100n
rref_shunt vdd iref 100G
vcell cell 0 0.6
rseries we dl 10k
cdl dl cell 100p
rleak dl cell 100meg

* CORE
* The DAC is parked on DUMP, tied to VREF as in a conversion, and PHI1, the reset and pd
* stay low, so WE and VOUT carry the capacitance that they carry during a conversion.
xcore vdd vss vref we vref iref vss vss vss vss comp vout vss roustat_core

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
* WE, the OTA's inverting input and Cint's top plate are one net in the core, so the loop
* cannot be broken. It closes through the OTA's non-inverting input, H = T / (1 + T).
* Above a few MHz H is mostly VREF coupled to WE through the OTA's input pair, and |T|
* read this way rises through 1 again, so only its first fall is measured.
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
