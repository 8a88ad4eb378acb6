# DAC source switches: Vt mismatch leaves charge in WE

## What we saw
With minimum standard-Vt PMOS switches (W = 0.42 um, L = 0.15 um) on the source half, the net charge per transition at tt was 0.04 fC on the nominal circuit but spread from -0.02 fC to 0.16 fC over 10 fixed-seed mismatch samples. Almost all of the spread was in the transition that steers the source onto WE (-0.38 fC to -0.12 fC), while the sink-side transition stayed within 0.02 fC of nominal. A rerun of one sample at reltol = 1e-6 confirmed that the spread is not numerical.

## Cause
At 10 nA a standard-Vt PMOS switch with its gate at 0 V and its drain at 0.6 V runs in weak inversion (Vsg near 0.66 V), so the common node pcom sits at a voltage set by the Vt of whichever switch is on. The two switches are minimum devices with a Vt sigma of about 30 mV, so pcom steps by tens of mV at every transition. The charge on pcom moves into WE on one transition and into DUMP on the next, which leaves a net charge in WE for each pair of transitions. The NMOS switches have 1.2 V of gate drive, stay in triode and do not show the effect.

## Fix
The source switches are now pfet_01v8_lvt (W = 0.42 um, L = 0.35 um, the shortest low-Vt length). They sit in triode, pcom stays a few mV above WE, and the same sample that read 0.136 fC at reltol = 1e-6 reads 0.035 fC.
