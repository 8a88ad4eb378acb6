Net charge per DAC transition at WE on the analog core

.include $ROOT/circuits/roustat_core.spice

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vref vref 0 0.6
iref vdd iref 100n
rref_shunt vdd iref 100G

* ELECTRODE AND DUMP AMMETERS
* WE and DUMP are held at VREF, so the OTA runs open loop with no input and VOUT rests
* where the OTA's offset puts it (0.4 V to 0.9 V over the corners). A change of VOUT
* moves charge through Cint into the meter, so the run fails if VOUT drifts.
vwe we vref 0
vdump dump vref 0

* CORE
* PHI1 and the reset stay low, so the comparator idles and the integrator's reset is open.
xcore vdd 0 vref we dump iref 0 0 src snk comp vout 0 roustat_core

* STEERING INPUTS
* The same pattern as the DAC block testbench, through the core's own kit buffers: the
* sink is on at the operating point, then source and sink alternate every 10 us.
vsrc src 0 dc 0 pulse(0 {vdd} 10u 1n 1n 9.999u 20u)
vsnk snk 0 dc {vdd} pulse({vdd} 0 10u 1n 1n 9.999u 20u)

.control
set num_threads=1
save vwe#branch vout

* CHARGE PER TRANSITION
* Each window runs from 1 us before an edge to 4 us after it, and the charge of the
* currents just outside it is removed, as on the DAC alone. Gear, because the unit
* stacks' gate capacitances ring under trapezoidal integration.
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
let e1 = q1 - before1 * 1e-6 - after1 * 4e-6
let e2 = q2 - before2 * 1e-6 - after2 * 4e-6
let e3 = q3 - before3 * 1e-6 - after3 * 4e-6
let e4 = q4 - before4 * 1e-6 - after4 * 4e-6
let q_to_src_fc = (e1 + e3) / 2 * 1e15
let q_to_snk_fc = (e2 + e4) / 2 * 1e15
let q_fc = (e1 + e2 + e3 + e4) / 4 * 1e15
echo "q_to_src_fc = $&q_to_src_fc"
echo "q_to_snk_fc = $&q_to_snk_fc"
echo "q_fc = $&q_fc"

* VOUT OVER THE WINDOWS
meas tran vout_start find v(vout) at=9u
meas tran vout_end find v(vout) at=44u
meas tran vout_low min v(vout) from=9u to=44u
meas tran vout_high max v(vout) from=9u to=44u
let vout_drift_mv = (vout_end - vout_start) * 1e3
let vout_swing_mv = (vout_high - vout_low) * 1e3
echo "vout_v = $&vout_start"
echo "vout_drift_mv = $&vout_drift_mv"
echo "vout_swing_mv = $&vout_swing_mv"
* 0.02 mV across the 2 pF of Cint is 0.01 fC a transition
if abs(vout_drift_mv) > 0.02
  echo "Error: VOUT drifted by $&vout_drift_mv mV, so Cint adds charge to the meter"
  quit 1
end
.endc

.end
