# Randles cell resistor read as 100 milliohm

## Symptom
The first noise run, on stand-in blocks, gave an input current noise of 1.8e8 pA. An AC sweep of the
same bench showed a transfer of 4.6 ohm from the test current to VOUT, where about 8e11 ohm at
0.1 Hz is expected from Cint alone.

## Cause
The cell's charge-transfer resistor was written `100M`. SPICE reads the suffix M as milli, so the
double-layer node was tied to the 0.6 V source through 0.1 ohm and the test current never reached
the electrode.

## Fix
Every bench writes the cell as `100Meg`. The noise deck now also refuses its operating point when
VOUT lies more than 50 mV from VREF, so that a railed loop cannot print a figure.
