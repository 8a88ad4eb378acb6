Roustat zero-input error from DAC imbalance and leakage into WE
.param rst_level=0
.include $ROOT/benches/include/leaves.spice

* The default gmin alone would pass about 0.6 pA into WE and hide the leakage.
.options gmin=1e-15

* DC-only path across Cint, open at every frequency of interest
lhold vout we_hold 1e18
vhold_meter we_hold we 0

.control
set num_threads=1
let high = @vsupply[dc]
set high = "$&high"

* DAC parked: the DC path carries all that reaches WE from leakage and from
* the cell's 100 MOhm at the electrode's own error
op
let value = -i(vhold_meter)
set leak = "$&value"

alter vsrc dc = $high
op
let value = i(vwe_meter)
set src_we = "$&value"

alter vsrc dc = 0
alter vsnk dc = $high
op
let value = -i(vwe_meter)
set snk_we = "$&value"

* Input-referred current at zero input: positive pushes the code up
let zero = ($leak + ($src_we - $snk_we) / 2) * 1e12
let leak_pa = $leak * 1e12
let imbalance_pa = ($src_we - $snk_we) / 2 * 1e12
echo "leakage_pa = $&leak_pa"
echo "imbalance_pa = $&imbalance_pa"
echo "zero_error_pa = $&zero"
.endc
.end
