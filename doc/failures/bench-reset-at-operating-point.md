# Integrator open at the operating point of the conversion benches

## Symptom
The first transistor-level typ conversion started with WE 0.50 V above VREF and VOUT at 0.03 V.
The loop recovered within about 20 us, before the first frame opened at 45 us, and the code was
right. Every whole-circuit bench must still start from an operating point with the
reset closed and no charge on the double layer.

## Cause
ngspice does not evaluate the d_cosim sequencer at the operating point, so its outputs read 0
there. RST was therefore low at DC although RST_N was low, the integrator had no DC feedback and
the OTA railed.

## Fix
The conversion benches pass the sequencer's RST through a kit or2b gate with RST_N as its inverted
input. RST_N low now closes the reset at the operating point too, which then has WE and VOUT at
0.600 V at tt. Once the transient starts, the sequencer holds RST high by itself until the first
frame.
