# Characterisation: the output range read 5 mV off on a known OTA

## What we saw
The OTA deck run on stand-in blocks with a tanh output stage, whose gain is 6 dB below its value at VREF at 0.2964 V, read the low end at 0.2913 V (tcltest case range-1 in its first form, at ngspice's default reltol of 1e-3). The gain that the search read at its last point was 0.2 dB above what the stand-in's equation gives at the VOUT read there.

## Cause
The search reads the gain from one analysis and VOUT from the operating point at the same shift. The open-loop gain of several thousand multiplies whatever error the Newton iterations leave at WE, so VOUT and the gain came from slightly different points within the tolerance.

## Fix
The range search sets reltol to 1e-6, and the stand-in's header sets the 1e-4 that signoff's corner header sets. The case then reads 0.2965 V and 1.5027 V against 0.2964 V and 1.5036 V, within the search's resolution. On the OTA at tt the range read the same to six digits at 1e-4 and at 1e-6, and the deck still takes about 3 s.
