Roustat wake-up from power-down at +10 nA and -10 nA, reset closed, no clock
.param tfall=100u tstop=600u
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
itest ref0 dl 10n

* CORE
xcore vdd 0 vref we vref iref phi1 rst src snk comp vout pd roustat_core

* CONTROL
* The reset is closed and both DAC halves are parked, as the sequencer holds them in
* power-down. pd is high at the operating point and falls at tfall.
vphi1 phi1 0 0
vrst rst 0 {vdd}
vsrc src 0 0
vsnk snk 0 0
vpd pd 0 pwl(0 {vdd} {tfall} {vdd} {tfall + 5n} 0)

* The comparator's SR latch holds its state while PHI1 stays low, and its balanced
* metastable point is a solution of the operating point, where it draws several uA.
* The initial condition puts the latch in one of its two real states.
.ic v(xcore.q)=0

.options method=gear
.csparam tfall={tfall}
.csparam tstop={tstop}
.control
set num_threads=1
save v(we) v(vref) i(vsupply)

foreach current 1e-8 -1e-8
  alter itest dc = $current
  tran 0.2u $&tstop 0 0.5u

  * RUN CHECK
  * Every figure comes from vector arithmetic on the trace, because a failed .meas keeps
  * its old value. A short trace, or one whose WE did not start away from VREF, prints
  * no figure at all.
  let points = length(time)
  let tend = time[points - 1]
  if tend < tstop * 0.999
    echo "wake: the transient at $current stopped at $&tend s"
    quit
  end
  let we_error = v(we) - v(vref)
  let we_start_v = v(we)[0]
  if abs(we_error[0]) < 0.3
    echo "wake: WE started at $&we_start_v V at $current, not drifted away from VREF"
    quit
  end

  * POWER-DOWN CURRENT
  * From the trace between 20 us and the fall of pd, not from the operating point
  let held = (time ge 20u) * (time lt tfall)
  if mean(held) * points < 10
    echo "wake: too few points before pd falls"
    quit
  end
  let pd_current = -mean(i(vsupply) * held) / mean(held)

  * WAKE TIME
  * A point outside the 1 mV band makes the next point the earliest that can count, and
  * a trace still outside at its end reads the whole run after pd falls.
  let after_fall = (time[1, points - 1] - tfall) * 1e6
  let out = abs(we_error) gt 1e-3
  let wake = vecmax(after_fall * out[0, points - 2])
  if wake < 0
    let wake = 0
  end
  if out[points - 1] > 0
    let wake = (tend - tfall) * 1e6
  end

  if $current > 0
    let pd_current_pos_na = pd_current * 1e9
    echo "we_start_pos_v = $&we_start_v"
    echo "wake_pos_us = $&wake"
    echo "pd_current_pos_na = $&pd_current_pos_na"
    set wake_pos = "$&wake"
    set pd_current_pos = "$&pd_current_pos_na"
  else
    let pd_current_neg_na = pd_current * 1e9
    echo "we_start_neg_v = $&we_start_v"
    echo "wake_neg_us = $&wake"
    echo "pd_current_neg_na = $&pd_current_neg_na"
    set wake_neg = "$&wake"
    set pd_current_neg = "$&pd_current_neg_na"
  end
end

* FIGURES
* Both signs ran to the end, or the deck has quit by now.
let wake_us = $wake_pos
if $wake_neg > wake_us
  let wake_us = $wake_neg
end
let pd_current_na = $pd_current_pos
if $pd_current_neg > pd_current_na
  let pd_current_na = $pd_current_neg
end
echo "wake_us = $&wake_us"
echo "pd_current_na = $&pd_current_na"
.endc
.end
