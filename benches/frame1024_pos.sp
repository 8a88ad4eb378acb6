Roustat 1,024-cycle conversion at +9 nA
.param iin1=9n iin2=9n tswap=20m tstop=10.292m tabort=20m tresume=21m conv_reltol=1e-3 osr_long=1
.include $ROOT/benches/include/converter.spice
.end
