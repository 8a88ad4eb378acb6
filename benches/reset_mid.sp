Roustat RST_N asserted in mid-conversion, then a whole conversion at +5 nA
.param iin1=5n iin2=5n tswap=2607u tstop=3.95m tabort=1.3033m tresume=1.3233m conv_reltol=1e-3 osr_long=0
.include $ROOT/benches/include/converter.spice
.end
