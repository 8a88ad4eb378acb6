# Comparator testbench and the time step

The comparator testbench steps inp in 0.5 mV and then 50 uV steps across the trip point and reads q once a cycle. A decision near the trip point is decided by microvolts, so the simulator's own error shows up as wrong decisions.

## What failed

- With the project's reltol of 1e-4 the decisions on the staircase were not monotonic. Between 599 mV and 604.5 mV q changed seven times at tt. With reltol 1e-5, abstol 1e-14 and vntol 1e-7 it changes once.
- At ss_cold, with a maximum step of 50 ns, the SR latch flipped to q = 0 during a held 1 while both StrongARM outputs were still at ground, on a step of 26 ns, and the decision then set it back 77 ns later. The same deck run for 90 us in place of 950 us did not flip, which marks the flip as numerical. It would have counted as a glitch of q.

## Fix

The testbench sets reltol 1e-5, abstol 1e-14 and vntol 1e-7 in its control block and limits the step to 10 ns. A run takes about 35 s at each corner.
