# run falling in the reset period opened the integrator for one period

## Symptom
The sequencer testbench ends a counted frame with run high, then drops run before the next falling
edge. On the first cut of the modes the reset opened at that edge, SRC or SNK steered the DAC for one
period, and the reset closed again at the edge after it. VALID also fell one period early.

## Cause
run is taken at the edge that starts a reset period, so that frame was a free-running one. Its reset
period ended as usual, and only then did the frame logic see run low and close the reset.

## Fix
In period 0 a free-running frame whose run has fallen is held in reset, and osr and run are taken
again at that edge, so the reset period of a counted frame starts there. The integrator stays reset,
the DAC stays parked and VALID stays high for the extra period.
