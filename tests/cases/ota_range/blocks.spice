* Stand-ins for the OTA and the bias block with a known output range

* VOUT = 0.9 + 0.8 tanh(u), with u set so that VOUT is 0.6 V with both inputs equal, and
* 60.6 MOhm behind it, so that the 1 uF load reads 57 uS. The incremental gain
* 4000 (1 - tanh(u)^2) is 3437.5 at VREF and 6 dB lower at VOUT = 0.29639 V and 1.50361 V.
.subckt ota vdd vss inp inn out ib
bcore core vss v = 0.9 + 0.8 * tanh(5000 * (v(inp) - v(inn)) - 0.394229)
rout core out 60.6meg
rib ib vss 1meg
.ends ota

.subckt bias vdd vss iref ib_ota ib_dac pd
riref iref vss 1meg
rota ib_ota vss 1meg
.ends bias
