# Phase-margin bench read a second crossover near 18 MHz

## Symptom
The first pm deck broke the loop with a single AC voltage source between WE and the OTA inverting
input. At ff_hot it gave a margin of 123.8 degrees at 116 kHz, but the loop gain rose again above
4 MHz and reached +14 dB near 180 MHz, which would mean a second crossover near 18 MHz.

## Cause
Voltage injection measures the loop gain only while the impedance into the forward path is much
higher than the impedance of the node it is fed from. The input pair has about 1.6 pF of gate
capacitance, which falls below the 10 kOhm at WE above a few MHz, and the reading then follows
the impedance ratio instead of the loop.

## Fix
The deck injects a voltage and then a current at the same break and combines the two
(Middlebrook's method), which is exact at every frequency. Above 1 MHz the loop gain now stays
between -4.4 and -5.7 dB, close to gm R Cint / (Cint + C_VOUT), and the margin at the crossover
moved by about 1.5 degrees. The deck prints this plateau as high_frequency_gain_db.
