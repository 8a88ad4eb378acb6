comparator block testbench

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param stair_start=0.58 stair_step=0.5m

* SUPPLY
vsup vdd 0 {vdd}

* CLOCK
vclk clk_src 0 pulse(0 {vdd} 5u 5n 5n 4.995u 10u)
xbufclk clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2
cwclk clk 0 5f

* REFERENCE
vref ref 0 0.6
rref ref inn_src 1k
vsninn inn_src inn 0

* INTEGRATOR OUTPUT
* inp holds each level for one period and changes at the falling clock edge.
* Cycles 0 to 13 check decisions, and from cycle 14 on inp climbs a staircase
* from stair_start in steps of stair_step to find the trip point.
vdrv drv 0 pwl(
+ 0u 0.599 10u 0.599 10.005u 0.601 20u 0.601
+ 20.005u 0.59 30u 0.59 30.005u 0.61 40u 0.61
+ 40.005u 0.3 50u 0.3 50.005u 1.27 60u 1.27
+ 60.005u 0.599 70u 0.599 70.005u 0.599 80u 0.599
+ 80.005u 0.3 90u 0.3 90.005u 0.601 100u 0.601
+ 100.005u 0.601 110u 0.601 110.005u 1.27 120u 1.27
+ 120.005u 0.599 130u 0.599 130.005u 0.61 140u 0.61
+ 140.005u {stair_start+0*stair_step} 150u {stair_start+0*stair_step} 150.005u {stair_start+1*stair_step} 160u {stair_start+1*stair_step}
+ 160.005u {stair_start+2*stair_step} 170u {stair_start+2*stair_step} 170.005u {stair_start+3*stair_step} 180u {stair_start+3*stair_step}
+ 180.005u {stair_start+4*stair_step} 190u {stair_start+4*stair_step} 190.005u {stair_start+5*stair_step} 200u {stair_start+5*stair_step}
+ 200.005u {stair_start+6*stair_step} 210u {stair_start+6*stair_step} 210.005u {stair_start+7*stair_step} 220u {stair_start+7*stair_step}
+ 220.005u {stair_start+8*stair_step} 230u {stair_start+8*stair_step} 230.005u {stair_start+9*stair_step} 240u {stair_start+9*stair_step}
+ 240.005u {stair_start+10*stair_step} 250u {stair_start+10*stair_step} 250.005u {stair_start+11*stair_step} 260u {stair_start+11*stair_step}
+ 260.005u {stair_start+12*stair_step} 270u {stair_start+12*stair_step} 270.005u {stair_start+13*stair_step} 280u {stair_start+13*stair_step}
+ 280.005u {stair_start+14*stair_step} 290u {stair_start+14*stair_step} 290.005u {stair_start+15*stair_step} 300u {stair_start+15*stair_step}
+ 300.005u {stair_start+16*stair_step} 310u {stair_start+16*stair_step} 310.005u {stair_start+17*stair_step} 320u {stair_start+17*stair_step}
+ 320.005u {stair_start+18*stair_step} 330u {stair_start+18*stair_step} 330.005u {stair_start+19*stair_step} 340u {stair_start+19*stair_step}
+ 340.005u {stair_start+20*stair_step} 350u {stair_start+20*stair_step} 350.005u {stair_start+21*stair_step} 360u {stair_start+21*stair_step}
+ 360.005u {stair_start+22*stair_step} 370u {stair_start+22*stair_step} 370.005u {stair_start+23*stair_step} 380u {stair_start+23*stair_step}
+ 380.005u {stair_start+24*stair_step} 390u {stair_start+24*stair_step} 390.005u {stair_start+25*stair_step} 400u {stair_start+25*stair_step}
+ 400.005u {stair_start+26*stair_step} 410u {stair_start+26*stair_step} 410.005u {stair_start+27*stair_step} 420u {stair_start+27*stair_step}
+ 420.005u {stair_start+28*stair_step} 430u {stair_start+28*stair_step} 430.005u {stair_start+29*stair_step} 440u {stair_start+29*stair_step}
+ 440.005u {stair_start+30*stair_step} 450u {stair_start+30*stair_step} 450.005u {stair_start+31*stair_step} 460u {stair_start+31*stair_step}
+ 460.005u {stair_start+32*stair_step} 470u {stair_start+32*stair_step} 470.005u {stair_start+33*stair_step} 480u {stair_start+33*stair_step}
+ 480.005u {stair_start+34*stair_step} 490u {stair_start+34*stair_step} 490.005u {stair_start+35*stair_step} 500u {stair_start+35*stair_step}
+ 500.005u {stair_start+36*stair_step} 510u {stair_start+36*stair_step} 510.005u {stair_start+37*stair_step} 520u {stair_start+37*stair_step}
+ 520.005u {stair_start+38*stair_step} 530u {stair_start+38*stair_step} 530.005u {stair_start+39*stair_step} 540u {stair_start+39*stair_step}
+ 540.005u {stair_start+40*stair_step} 550u {stair_start+40*stair_step} 550.005u {stair_start+41*stair_step} 560u {stair_start+41*stair_step}
+ 560.005u {stair_start+42*stair_step} 570u {stair_start+42*stair_step} 570.005u {stair_start+43*stair_step} 580u {stair_start+43*stair_step}
+ 580.005u {stair_start+44*stair_step} 590u {stair_start+44*stair_step} 590.005u {stair_start+45*stair_step} 600u {stair_start+45*stair_step}
+ 600.005u {stair_start+46*stair_step} 610u {stair_start+46*stair_step} 610.005u {stair_start+47*stair_step} 620u {stair_start+47*stair_step}
+ 620.005u {stair_start+48*stair_step} 630u {stair_start+48*stair_step} 630.005u {stair_start+49*stair_step} 640u {stair_start+49*stair_step}
+ 640.005u {stair_start+50*stair_step} 650u {stair_start+50*stair_step} 650.005u {stair_start+51*stair_step} 660u {stair_start+51*stair_step}
+ 660.005u {stair_start+52*stair_step} 670u {stair_start+52*stair_step} 670.005u {stair_start+53*stair_step} 680u {stair_start+53*stair_step}
+ 680.005u {stair_start+54*stair_step} 690u {stair_start+54*stair_step} 690.005u {stair_start+55*stair_step} 700u {stair_start+55*stair_step}
+ 700.005u {stair_start+56*stair_step} 710u {stair_start+56*stair_step} 710.005u {stair_start+57*stair_step} 720u {stair_start+57*stair_step}
+ 720.005u {stair_start+58*stair_step} 730u {stair_start+58*stair_step} 730.005u {stair_start+59*stair_step} 740u {stair_start+59*stair_step}
+ 740.005u {stair_start+60*stair_step} 750u {stair_start+60*stair_step} 750.005u {stair_start+61*stair_step} 760u {stair_start+61*stair_step}
+ 760.005u {stair_start+62*stair_step} 770u {stair_start+62*stair_step} 770.005u {stair_start+63*stair_step} 780u {stair_start+63*stair_step}
+ 780.005u {stair_start+64*stair_step} 790u {stair_start+64*stair_step} 790.005u {stair_start+65*stair_step} 800u {stair_start+65*stair_step}
+ 800.005u {stair_start+66*stair_step} 810u {stair_start+66*stair_step} 810.005u {stair_start+67*stair_step} 820u {stair_start+67*stair_step}
+ 820.005u {stair_start+68*stair_step} 830u {stair_start+68*stair_step} 830.005u {stair_start+69*stair_step} 840u {stair_start+69*stair_step}
+ 840.005u {stair_start+70*stair_step} 850u {stair_start+70*stair_step} 850.005u {stair_start+71*stair_step} 860u {stair_start+71*stair_step}
+ 860.005u {stair_start+72*stair_step} 870u {stair_start+72*stair_step} 870.005u {stair_start+73*stair_step} 880u {stair_start+73*stair_step}
+ 880.005u {stair_start+74*stair_step} 890u {stair_start+74*stair_step} 890.005u {stair_start+75*stair_step} 900u {stair_start+75*stair_step}
+ 900.005u {stair_start+76*stair_step} 910u {stair_start+76*stair_step} 910.005u {stair_start+77*stair_step} 920u {stair_start+77*stair_step}
+ 920.005u {stair_start+78*stair_step} 930u {stair_start+78*stair_step} 930.005u {stair_start+79*stair_step} 940u {stair_start+79*stair_step}
+ 940.005u {stair_start+80*stair_step} 950u {stair_start+80*stair_step}
+ )
rdrv drv inp_src 100k
cint inp_src 0 2p
vsninp inp_src inp 0

* DEVICE UNDER TEST
xdut vdd 0 inp inn clk q comparator

* OUTPUT LOAD
xbufq q 0 0 vdd vdd comp sky130_fd_sc_hd__buf_2
cload comp 0 5f

.control
set num_threads=1
* Tight tolerances, because a decision within a few mV of the trip point
* otherwise follows the time-step error rather than the input.
option reltol=1e-5 abstol=1e-14 vntol=1e-7
save v(clk) v(q) v(inp) v(inn) i(vsup) i(vsninp) i(vsninn) v(vdd)
tran 1n 950u 0 10n

meas tran vsupply avg v(vdd) from=1u to=4u
let half = vsupply/2
let band = 0.1*vsupply

* DECISIONS
* q is read at the end of the high half and just before the next rise, and
* must stay within 10% of a rail over the hold. Where q keeps its level from
* the cycle before, the window starts at the clock edge, to catch a glitch of
* the SR latch. Under mismatch the 1 mV cases follow the offset, so wrong
* decisions at 10 mV or more are also counted apart.
compose expect values 1 0 1 0 1 0 1 1 1 0 0 0 1 0
compose overdrive values 1 1 10 10 300 670 1 1 300 1 1 670 1 10
let errors = 0
let errors_10mv = 0
let glitches = 0
let qprev = -1
let k = 0
while k < 14
  let rise = 5e-6 + k*10e-6
  let tend = rise + 4.9e-6
  let thold = rise + 9.9e-6
  let qend = -1
  let qhold = -1
  let qmax = -1
  let qmin = -1
  meas tran qend find v(q) at=$&tend
  meas tran qhold find v(q) at=$&thold
  let tfrom = rise + 1e-6
  if abs(qend - qprev) lt band
    let tfrom = rise - 10e-9
  end
  meas tran qmax max v(q) from=$&tfrom to=$&thold
  meas tran qmin min v(q) from=$&tfrom to=$&thold
  let want = expect[k]*vsupply
  let wrong = 0
  if abs(qend - want) gt band
    let wrong = 1
  end
  if abs(qhold - want) gt band
    let wrong = 1
  end
  let errors = errors + wrong
  if overdrive[k] gt 5
    let errors_10mv = errors_10mv + wrong
  end
  if qmax - qmin gt band
    let glitches = glitches + 1
  end
  let qprev = qend
  let k = k + 1
end

* DECISION DELAY AT 1 MV
let delay_fall = -1
let delay_rise = -1
meas tran delay_fall trig v(clk) val=$&half rise=1 td=14.9u targ v(q) val=$&half fall=1 td=14.9u
meas tran delay_rise trig v(clk) val=$&half rise=1 td=64.9u targ v(q) val=$&half rise=1 td=64.9u
let decision_delay_ns = max(delay_fall, delay_rise)*1e9
if delay_fall lt 0 or delay_rise lt 0 or decision_delay_ns gt 4900
  let errors = errors + 1
end

* KICKBACK
* Cycle 7 holds inp at 599 mV and the decision does not change.
let vinp0 = -1
let vinn0 = -1
meas tran vinp0 find v(inp) at=74.99u
meas tran vinn0 find v(inn) at=74.99u
meas tran inpmax max v(inp) from=74.99u to=75.5u
meas tran inpmin min v(inp) from=74.99u to=75.5u
meas tran innmax max v(inn) from=74.99u to=75.5u
meas tran innmin min v(inn) from=74.99u to=75.5u
meas tran qinp integ i(vsninp) from=74.99u to=75.5u
meas tran qinn integ i(vsninn) from=74.99u to=75.5u
if vinp0 lt 0 or vinn0 lt 0
  echo "kickback reference levels not measured"
  let errors = errors + 1
end
let kickback_mv = max(abs(inpmax - vinp0), abs(inpmin - vinp0))*1e3
let kickback_inn_mv = max(abs(innmax - vinn0), abs(innmin - vinn0))*1e3
let kickback_fc = abs(qinp)*1e15
let kickback_inn_fc = abs(qinn)*1e15

* POWER
* Average over the 14 decision cycles, where q changes on most edges. The
* idle current is taken late in a low half.
meas tran isupply avg i(vsup) from=5u to=145u
meas tran iidle avg i(vsup) from=82u to=84.9u
let power_uw = -isupply*vsupply*1e6
let idle_current_na = -iidle*1e9

* COARSE TRIP POINT
let trip = 0
let changes = 0
let last = 1
let k = 14
while k < 95
  let tend = 5e-6 + k*10e-6 + 4.9e-6
  let qend = -1
  meas tran qend find v(q) at=$&tend
  if qend lt -0.5
    let errors = errors + 1
  end
  let now = qend gt half
  if now ne last
    let changes = changes + 1
    if trip eq 0
      let trip = 0.58 + 0.5e-3*(k - 14)
    end
  end
  let last = now
  let k = k + 1
end
if trip eq 0
  echo "trip point not found on the coarse staircase"
  let errors = errors + 1
  let trip = 0.6
end

echo "errors = $&errors"
echo "errors_10mv = $&errors_10mv"
echo "glitches = $&glitches"
echo "decision_delay_ns = $&decision_delay_ns"
echo "power_uw = $&power_uw"
echo "idle_current_na = $&idle_current_na"
echo "kickback_mv = $&kickback_mv"
echo "kickback_inn_mv = $&kickback_inn_mv"
echo "kickback_fc = $&kickback_fc"
echo "kickback_inn_fc = $&kickback_inn_fc"
echo "coarse_changes = $&changes"

* FINE TRIP POINT
* A second run climbs the last coarse step in 50 uV steps.
let fine_start = trip - 0.5e-3
set fine_start = "$&fine_start"
alterparam stair_start = $fine_start
alterparam stair_step = 50u
reset
save v(q) v(vdd)
tran 1n 355u 0 10n
meas tran vsupply avg v(vdd) from=1u to=4u
let half = vsupply/2
let offset_mv = 1e3
let k = 14
while k < 35
  let tend = 5e-6 + k*10e-6 + 4.9e-6
  let qend = -1
  meas tran qend find v(q) at=$&tend
  if qend lt half
    if offset_mv eq 1e3
      let offset_mv = ($fine_start + 50e-6*(k - 14) - 25e-6 - 0.6)*1e3
    end
  end
  let k = k + 1
end
if offset_mv eq 1e3
  echo "trip point not found on the fine staircase"
end
echo "offset_mv = $&offset_mv"
.endc

.end
