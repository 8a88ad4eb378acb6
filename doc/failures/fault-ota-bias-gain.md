# Planted model fault: an over-biased OTA keeps its gain at ss_cold

## What we saw
The first planted fault for the inl row gave the OTA bias mirror of the bias block m and mult of 100. The OTA deck of the characterisation read 21.9 dB of DC gain, 1.36 mS and an output range of 0.51 V to 0.78 V at ff_hot, and the model's INL over +-9 nA rose to 17.3 LSB. At ss_cold the OTA kept 34.8 dB, 0.63 mS and 0.36 V to 1.53 V, and the INL was 1.40 LSB, within the limit, so the fault was not caught there. The same mirror with m of 300 and 1000 gave the same figures at ss_cold to within 0.7 dB.

## Cause
At ss_cold and 1.62 V the OTA's own low-Vt diode, not the bias mirror, sets its current once the mirror is strong enough, so the output devices stay in saturation and the gain stays near 35 dB. The model's INL from finite gain grows as C_dl / (A C_int), which needs a gain of about 30 V/V or less to cost 1 LSB. A lower OTA current did not serve either. With only gm changed in the ss_cold parameters, the double layer's lag moved the INL from 0.93 LSB to 1.29 LSB at 7 uS and to 2.07 LSB at 2 uS, while at ff_hot 3.3 uS gave 1.29 LSB against 1.37 LSB. A minimum-width mirror gave 3.3 uS at ff_hot, and at ss_cold the OTA deck's operating point failed.

## Fix
The planted fault is now a mistyped source net of the DAC reference mirror (tests/faults/bias_dac_mirror_source.patch), which lowers both DAC halves at every corner. The INL script counts a code that saturates inside +-9 nA by its distance from the endpoint line, because the transitions alone had given 1.37 LSB for a model whose halves were 8.5 nA.
