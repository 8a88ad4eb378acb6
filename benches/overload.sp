Roustat overload: a +10.5 nA frame, then a 0 nA frame, 256 cycles
.param iin1=10.5n iin2=0 tswap=2607u tstop=5.18m tabort=10 tresume=11 conv_reltol=1e-3 osr_long=0
.include $ROOT/benches/include/converter.spice
.end
