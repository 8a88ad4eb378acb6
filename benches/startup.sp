Roustat start-up from a supply ramp, DAC halves on their own meters, no clock
.param rst_level=0 reference=100n
.include $ROOT/benches/include/leaves.spice

.csparam reference={reference}
.csparam supply_level={vdd}
.options method=gear

.control
set num_threads=1
let ramp = 10u
let tstop = 25m
let tfinal = 20m

* SUPPLY RAMP AND DRIVES
* The supply and every input held high share one ramp from 0 V, so that no buffer
* input ever sits above its supply. The reset is closed and the source half is
* steered to WE, while the sink half stays on DUMP and phi1 stays low.
let edge = vector(4) * 0
let edge[2] = ramp
let edge[3] = supply_level
alter @vsupply[pwl] = edge
alter @vsrc[pwl] = edge
alter @vrst[pwl] = edge
alter iref dc = $&reference

save i(vwe_meter) i(vdump_meter) v(we) v(vref)
tran 1u $&tstop 0 10u

* RUN CHECK
* Every figure below comes from vector arithmetic on the trace, not from .meas, because a
* failed .meas keeps its old value. A short or empty trace prints no settle_ms.
let points = length(time)
let tend = time[points - 1]
if tend < tstop * 0.999
  echo "startup: the transient stopped at $&tend s"
  quit
end
let late = time ge tfinal
let samples = mean(late) * points
if samples < 10
  echo "startup: only $&samples points after $&tfinal s"
  quit
end

* FINAL VALUES
let i_src = i(vwe_meter)
let i_snk = -i(vdump_meter)
let we_error = v(we) - v(vref)
let final_src = mean(i_src * late) / mean(late)
let final_snk = mean(i_snk * late) / mean(late)
let final_src_na = final_src * 1e9
let final_snk_na = final_snk * 1e9
let we_final_mv = mean(we_error * late) / mean(late) * 1e3
echo "final_src_na = $&final_src_na"
echo "final_snk_na = $&final_snk_na"
echo "we_final_mv = $&we_final_mv"

* SETTLING
* A point outside its band makes the next point the earliest that can count as
* settled, so each time errs late by at most one step, and a trace still outside at
* its end settles only at the end. The halves' bands are 0.1 % of their final
* currents, WE's is 1 mV about VREF.
let after_ramp = (time[1, points - 1] - ramp) * 1e3
let whole_run = (tend - ramp) * 1e3
let out = abs(i_src - final_src) gt 1e-3 * abs(final_src)
let src_settle_ms = vecmax(after_ramp * out[0, points - 2])
if out[points - 1] > 0
  let src_settle_ms = whole_run
end
let out = abs(i_snk - final_snk) gt 1e-3 * abs(final_snk)
let snk_settle_ms = vecmax(after_ramp * out[0, points - 2])
if out[points - 1] > 0
  let snk_settle_ms = whole_run
end
let out = abs(we_error) gt 1e-3
let we_settle_ms = vecmax(after_ramp * out[0, points - 2])
if out[points - 1] > 0
  let we_settle_ms = whole_run
end
echo "src_settle_ms = $&src_settle_ms"
echo "snk_settle_ms = $&snk_settle_ms"
echo "we_settle_ms = $&we_settle_ms"

* A DAC stuck at zero current is as constant as a settled one, so a half whose final
* current is not within 1 % of 10 nA never settles and the figure reads the whole run.
let settle_ms = src_settle_ms
if snk_settle_ms > settle_ms
  let settle_ms = snk_settle_ms
end
if we_settle_ms > settle_ms
  let settle_ms = we_settle_ms
end
let stuck = (abs(final_src - 10n) gt 0.1n) + (abs(final_snk - 10n) gt 0.1n)
if stuck > 0
  let settle_ms = whole_run
end
echo "settle_ms = $&settle_ms"
.endc
.end
