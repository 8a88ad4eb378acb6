Roustat conversion at +5 nA, 256 cycles
.param iin1=5n iin2=5n tswap=2607u tstop=2.612m tabort=10 tresume=11 conv_reltol=1e-3 osr_long=0
.include $ROOT/benches/include/converter.spice
.end
