Start-up settling arithmetic on a slow source tail and a sink half that settles at once
.param vdd=1.8 tail_tau=100m

* HALVES
* The source half starts 0.9 % low and rises with a 100 ms time constant, the sink half
* is 10 nA throughout. The operating point takes the DC values, so both references are
* 10 nA.
isrc_half 0 dac_we dc 10n exp(9.91n 10n 0 {tail_tau} 1 1)
vwe_meter dac_we 0 0
isnk_half dac_dump 0 10n
vdump_meter dac_dump 0 0

* WE AT VREF
vwe we 0 0.6
vvref vref 0 0.6

.control
set num_threads=1
let ramp = 10u
let tstop = 25m
let tfinal = 20m
save i(vwe_meter) i(vdump_meter) v(we) v(vref)
.include $ROOT/benches/include/startup_settling.spice
.endc
.end
