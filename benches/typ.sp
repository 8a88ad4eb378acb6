Roustat conversion at +5 nA, 256 cycles
.param iin1=5n iin2=5n tswap=2607u
.include $ROOT/benches/include/converter.spice
.options method=gear
.control
set num_threads=1
save v(clk) v(rst) v(src) v(snk) v(valid) v(c9) v(c8) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) v(vout) v(we)
tran 0.2u 2.612m
linearize v(clk) v(rst) v(src) v(snk) v(valid) v(c9) v(c8) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) v(vout) v(we)
set wr_singlescale
set wr_vecnames
wrdata conv.dat v(clk) v(rst) v(src) v(snk) v(valid) v(c9) v(c8) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) v(vout) v(we)
.endc
.end
