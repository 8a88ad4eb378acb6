Roustat conversions at +9 nA and -9 nA, 256 cycles
.param iin1=9n iin2=-9n tswap=2607u tstop=5.18m tabort=10 tresume=11 conv_reltol=1e-3 osr_long=0
.include $ROOT/benches/include/converter.spice
.end
