Roustat DAC half currents and electrode potential, integrator in reset
.param rst_level={vdd}
.include $ROOT/benches/include/leaves.spice
.control
set num_threads=1
let high = @vsupply[dc]
set high = "$&high"

* DAC parked
op
let value = v(we) - v(ref0)
set electrode = "$&value"

* source half on WE, sink half on DUMP
alter vsrc dc = $high
op
let value = i(vwe_meter)
set src_we = "$&value"
let value = -i(vdump_meter)
set snk_dump = "$&value"

* sink half on WE, source half on DUMP
alter vsrc dc = 0
alter vsnk dc = $high
op
let value = -i(vwe_meter)
set snk_we = "$&value"
let value = i(vdump_meter)
set src_dump = "$&value"

* Code fraction at zero input: d = (I_src - Ve / 100 MOhm) / (I_src + I_snk)
let electrode_mv = $electrode * 1e3
let offset = 100 * (($src_we - $electrode / 100e6) / ($src_we + $snk_we) - 0.5)
let gain = 100 * (20e-9 / ($src_we + $snk_we) - 1)
let src_na = $src_we * 1e9
let snk_na = $snk_we * 1e9
let src_dump_na = $src_dump * 1e9
let snk_dump_na = $snk_dump * 1e9
echo "electrode_error_mv = $&electrode_mv"
echo "i_src_na = $&src_na"
echo "i_snk_na = $&snk_na"
echo "i_src_dump_na = $&src_dump_na"
echo "i_snk_dump_na = $&snk_dump_na"
echo "offset_error_pct = $&offset"
echo "gain_error_pct = $&gain"
.endc
.end
