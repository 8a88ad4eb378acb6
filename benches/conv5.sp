Roustat conversions at +5 nA and -5 nA, 256 cycles
.param iin1=5n iin2=-5n tswap=2607u
.include $ROOT/benches/include/converter.spice
.options method=gear
.control
set num_threads=1
save v(clk) v(rst) v(src) v(snk) v(valid) v(c9) v(c8) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) v(vout) v(we) i(vsupply)
tran 0.2u 5.18m
meas tran supply_a avg i(vsupply) from=45u to=5.17m
let power = -supply_a * 1e6 * v(vdd)[0]
echo "power_uw = $&power"
linearize v(clk) v(rst) v(src) v(snk) v(valid) v(c9) v(c8) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) v(vout) v(we)
set wr_singlescale
set wr_vecnames
wrdata conv.dat v(clk) v(rst) v(src) v(snk) v(valid) v(c9) v(c8) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) v(vout) v(we)
.endc
.end
