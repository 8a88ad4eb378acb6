# Comparator kickback on the VREF input

The comparator is a PMOS-input StrongARM whose tail switch turns on at the rising edge of PHI1. The pair's channels form as the tail rises, and they take their charge from the gates. Two dummy PMOS devices, gate on the input and source and drain on the inverted clock, give most of that charge back.

## What failed

In the first cut inn saw only the 1 kOhm of VREF. At tt the comparator decided 1 for inp = 601 mV, and the trip point sat 1.75 mV above VREF, so both 1 mV cases of the block testbench could fail.

The waveforms showed why. The dummies act on the fall of clkb, a fraction of a ns before the tail rises. On inp, a node of about 2 pF, the two steps nearly cancel and the input moved by less than 5 mV. On inn the 1 kOhm lets each step through as a fast spike (70 mV down, then 35 mV up), and the pair compared its currents while inn was still ringing. The result was a systematic offset that moved with the corner.

## Fix

- A 2 pF MIM capacitor on inn inside the comparator gives both inputs the same impedance during the decision, so what is left of the kickback is common mode. VREF therefore carries 2 pF more.
- The tail switch is wider and shorter (2/0.5 um), so the tail settles near vdd and the pair's charge tracks the dummies over the corners.
- 20 fF MIM on each drain of the pair slows the integration to several ns, so the inputs have settled before the currents are compared.
- The dummy length was swept for the least systematic offset over the three corners (0.75 um).

The systematic offset is now -0.43 mV at tt, -0.38 mV at ss_cold and +0.38 mV at ff_hot, and every decision of the block testbench is right at all three corners.
