# Sequencer counted one falling clock edge twice

## Symptom
In the whole-circuit run of conv5 at ss_cold the second frame held 255 DAC periods, not 256, and the
code extraction refused it. Every change of RST, SRC and SNK in the trace lay on a falling clock
edge, and the first frame and every other corner were right.

## Cause
The analog clock reached the sequencer through an adc_bridge with in_low at 0.4 VDD and in_high at
0.6 VDD. Between the two thresholds the bridge outputs an unknown level. When a timepoint fell
inside the 5 ns clock edge, the sequencer saw 1, then X, then 0, and Verilog counts both 1 to X and
X to 0 as a falling edge. The frame counter therefore advanced twice on that edge.

## Fix
Every bridge into the sequencer has one threshold at VDD/2, so an input never passes through X.
The code extraction keeps refusing any frame that does not hold exactly N DAC periods.
