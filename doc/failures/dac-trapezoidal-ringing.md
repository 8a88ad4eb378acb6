# DAC charge bench: trapezoidal integration corrupts the WE current

## What we saw
The first transient of the DAC block testbench alternated the source and sink halves on WE every 10 us and integrated the WE ammeter current. After each edge the WE current was several nA away from the half current of the operating point (for example +5.7 nA in place of +10.0 nA at tt), and it drifted slowly for the whole 10 us state. The current into WE and DUMP together no longer summed to zero, although no internal node of the DAC moved by more than a few uV. The charge per transition read hundreds of fC.

## Cause
The unit stacks give the reference gate nets about 100 pF of gate capacitance, driven only by the 1/gm of a 100 nA diode. With the default trapezoidal method and time steps of a few hundred ns this stiff network rings numerically, and the ringing appears as a false branch current in the ammeters. Tightening reltol and abstol moved the error but did not remove it.

## Fix
The charge transient runs with `method=gear` (and reltol=1e-5). With Gear the WE current steps cleanly between +10.00 nA and -10.02 nA at tt and agrees with the operating point to better than 1 pA. The charge per transition is taken in windows around each edge, with the charge of the steady currents just outside each window removed, so the figure does not depend on how closely the transient's currents agree with the operating point.

Any deck that integrates a DAC current over a transient (conversions, the model's characterisation) should use Gear for the same reason.
