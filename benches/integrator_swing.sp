Roustat integrator swing, 30 DAC periods at +10 nA and at -10 nA after a reset
* The first window runs from the reset's release at 45 us to 345 us. RST_N is then pulled
* low, the input swaps to -10 nA while the reset is closed, and the second window runs
* from the next release at 395 us to 695 us.
.param iin1=10n iin2=-10n tswap=350u tstop=700u tabort=346u tresume=372u conv_reltol=1e-3 osr_long=0

* OTA output range at 1.62 V, where the ota_block bench holds its cascodes in saturation
.param vout_floor=0.30 vout_ceiling=1.27

* BLOCKS AS SCHEMATICS
* Cint is not included: it is the cell under test.
.include $ROOT/circuits/ota.spice
.include $ROOT/circuits/dac.spice
.include $ROOT/circuits/comparator.spice
.include $ROOT/circuits/bias.spice

.include $ROOT/benches/include/converter.spice

.csparam range_low={vout_floor}
.csparam range_high={vout_ceiling}
.control
setplot tran1

* EXTREMES OF VOUT
* A failed measure keeps its old value, so each starts from an impossible one.
let time_end = time[length(time) - 1]
if time_end < 695u
  echo "Error: the transient stopped at $&time_end s, before the second window ended"
  quit 1
end
let source_high = 1e30
let source_low = 1e30
let sink_high = 1e30
let sink_low = 1e30
meas tran source_high max v(vout) from=45u to=345u
meas tran source_low min v(vout) from=45u to=345u
meas tran sink_high max v(vout) from=395u to=695u
meas tran sink_low min v(vout) from=395u to=695u
if source_high > 1e29 | source_low > 1e29 | sink_high > 1e29 | sink_low > 1e29
  echo "Error: a measure of VOUT failed"
  quit 1
end

* MARGIN
compose extremes_high values $&source_high $&sink_high
compose extremes_low values $&source_low $&sink_low
let vout_max_v = vecmax(extremes_high)
let vout_min_v = vecmin(extremes_low)
let room_low = vout_min_v - range_low
let room_high = range_high - vout_max_v
compose room values $&room_low $&room_high
let margin_mv = 1e3 * vecmin(room)
echo "vout_max_v = $&vout_max_v"
echo "vout_min_v = $&vout_min_v"
echo "margin_mv = $&margin_mv"
.endc
.end
