comparator trip point by bisection, one mismatch sample a run

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param level=0.6 prime=0.5

* SUPPLY
vsup vdd 0 {vdd}

* CLOCK
vclk clk_src 0 pulse(0 {vdd} 5u 5n 5n 4.995u 10u)
xbufclk clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2
cwclk clk 0 5f

* REFERENCE
vref ref 0 0.6
rref ref inn 1k

* INTEGRATOR OUTPUT
* The first decision, at 5 us, is taken on the priming level far below VREF, so that
* every step starts from q high as on the block bench's staircase. inp moves to the
* level under test at the falling edge, and the decision at 15 us is read. The trip point
* found at tt moves by up to 1.6 mV with the priming level, so that level is fixed.
vdrv drv 0 pwl(0 {prime} 10u {prime} 10.005u {level} 20u {level})
rdrv drv inp 100k
cint inp 0 2p

* DEVICE UNDER TEST
xdut vdd 0 inp inn clk q comparator

* OUTPUT LOAD
xbufq q 0 0 vdd vdd comp sky130_fd_sc_hd__buf_2
cload comp 0 5f

.control
set num_threads=1
* The block bench's tolerances, because a decision within a few uV of the trip point
* otherwise follows the time-step error rather than the input.
option reltol=1e-5 abstol=1e-14 vntol=1e-7

* BISECTION
* 12 steps over 570 to 630 mV leave a bracket of 15 uV. A trip point outside the window
* reads as its nearer edge, 30 mV from VREF, which fails the row.
let low = 0.57
let high = 0.63
let steps = 12
let errors = 0
let k = 0
while k < steps
  let middle = (low + high) / 2
  set middle = "$&middle"
  alterparam level = $middle
  reset
  save v(q) v(vdd)
  tran 1n 20u 0 10n
  meas tran vsupply avg v(vdd) from=1u to=4u
  let half = vsupply / 2
  let qprime = -1
  let qtest = -1
  meas tran qprime find v(q) at=9.9u
  meas tran qtest find v(q) at=19.9u
  if qprime lt half
    let errors = errors + 1
  end
  if qtest lt -0.5
    let errors = errors + 1
  end
  if qtest gt half
    let low = $middle
  else
    let high = $middle
  end
  let k = k + 1
end
* A step whose priming decision was wrong, or whose q was never read, voids the search,
* so the figure is set far outside the row.
let offset_mv = ((low + high) / 2 - 0.6) * 1e3
if errors > 0
  let offset_mv = 1e3
end
echo "bisection_errors = $&errors"
echo "offset_mv = $&offset_mv"
.endc

.end
