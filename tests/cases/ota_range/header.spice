* Stand-in for the corner header: the supply parameter alone
.param vdd=1.8
.option reltol=1e-4
