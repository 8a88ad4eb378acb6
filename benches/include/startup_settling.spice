* Start-up settling of the DAC halves against their operating point, inside .control
* The including deck sets ramp, tstop and tfinal, the sources' DC values at full supply
* and their ramps, and saves i(vwe_meter) i(vdump_meter) v(we) v(vref).

* REFERENCE AT FULL SUPPLY
* An operating point takes each source's DC value, the transient its ramp. The reference
* is kept in a string variable, because the vectors of the op plot are out of reach once
* the transient's plot is current.
op
let reference = i(vwe_meter)
set startup_ref_src = "$&reference"
let reference = -i(vdump_meter)
set startup_ref_snk = "$&reference"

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

* REFERENCES AND FINAL VALUES
let ref_src = $startup_ref_src
let ref_snk = $startup_ref_snk
let ref_src_na = ref_src * 1e9
let ref_snk_na = ref_snk * 1e9
echo "ref_src_na = $&ref_src_na"
echo "ref_snk_na = $&ref_snk_na"
let i_src = i(vwe_meter)
let i_snk = -i(vdump_meter)
let we_error = v(we) - v(vref)
let final_src_na = mean(i_src * late) / mean(late) * 1e9
let final_snk_na = mean(i_snk * late) / mean(late) * 1e9
let we_final_mv = mean(we_error * late) / mean(late) * 1e3
echo "final_src_na = $&final_src_na"
echo "final_snk_na = $&final_snk_na"
echo "we_final_mv = $&we_final_mv"

* DRIFT
* The spread of each half over tfinal to tstop, in % of its reference
let early = 1 - late
let src_drift_pct = (vecmax(i_src * late - early) - vecmin(i_src * late + early)) / abs(ref_src) * 100
let snk_drift_pct = (vecmax(i_snk * late - early) - vecmin(i_snk * late + early)) / abs(ref_snk) * 100
let drift_pct = src_drift_pct
if snk_drift_pct > drift_pct
  let drift_pct = snk_drift_pct
end
echo "src_drift_pct = $&src_drift_pct"
echo "snk_drift_pct = $&snk_drift_pct"
echo "drift_pct = $&drift_pct"

* SETTLING
* A point outside its band makes the next point the earliest that can count as settled,
* so each time errs late by at most one step, and a trace still outside at its end
* settles only at the end. The halves' bands are 0.1 % of their references, WE's is
* 1 mV about VREF. A half that drifts by more than 0.02 % over tfinal to tstop is still
* moving and never settles.
let after_ramp = (time[1, points - 1] - ramp) * 1e3
let whole_run = (tend - ramp) * 1e3
let out = abs(i_src - ref_src) gt 1e-3 * abs(ref_src)
let src_settle_ms = vecmax(after_ramp * out[0, points - 2])
if out[points - 1] + (src_drift_pct gt 0.02) > 0
  let src_settle_ms = whole_run
end
let out = abs(i_snk - ref_snk) gt 1e-3 * abs(ref_snk)
let snk_settle_ms = vecmax(after_ramp * out[0, points - 2])
if out[points - 1] + (snk_drift_pct gt 0.02) > 0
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

* A DAC stuck at zero current is as constant as a settled one, and the operating point
* can find the same state, so a half whose reference is not within 1 % of 10 nA never
* settles and the figure reads the whole run.
let settle_ms = src_settle_ms
if snk_settle_ms > settle_ms
  let settle_ms = snk_settle_ms
end
if we_settle_ms > settle_ms
  let settle_ms = we_settle_ms
end
let stuck = (abs(ref_src - 10n) gt 0.1n) + (abs(ref_snk - 10n) gt 0.1n)
if stuck > 0
  let settle_ms = whole_run
end
echo "settle_ms = $&settle_ms"
