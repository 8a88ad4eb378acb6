Roustat input current noise, 0.1 Hz to 100 Hz, DAC held in each state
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
itest ref0 dl dc 0 ac 1

* CORE, RESET OPEN, COMPARATOR IDLE
xcore vdd 0 vref we vref iref phi1 rst src snk comp vout 0 roustat_core
vphi1 phi1 0 0
vrst rst 0 0
vsrc src 0 {vdd}
vsnk snk 0 0

* DC-only path across Cint for the operating point
lhold vout we 1e18

.options sparse
.control
set num_threads=1
let high = @vsupply[dc]
set high = "$&high"

* A railed output stage would print the noise of another circuit
op
let offset_mv = (v(vout) - v(ref0)) * 1e3
echo "vout_offset_mv = $&offset_mv"
if abs(offset_mv) > 50
  echo "noise: VOUT lies $&offset_mv mV from VREF, operating point refused"
else
  * source half on WE
  noise v(vout) itest dec 20 0.1 100
  let value = inoise_total * 1e12
  echo "noise_rms_pa = $&value"

  * sink half on WE
  alter vsrc dc = 0
  alter vsnk dc = $high
  noise v(vout) itest dec 20 0.1 100
  let value = inoise_total * 1e12
  echo "noise_rms_pa = $&value"
end
.endc
.end
