# Power bench: the gate-level sequencer never opened the reset

## What we saw
The first run of the power bench with the sequencer of the modes (`signoff sim
signoff/roustat.toml power --corner tt`, 191 us, pd raised at 150 us) printed no power: the measure
of the reset's opening found nothing, and the post script refused the run. The reset stayed closed
from start to end. The run cost about 12 CPU-minutes.

## Cause
The wake-up hold (18 flip-flops, WAKE_PERIODS + 2, kit dfstp_1) has no reset of its own. The
operating point put every one of them in the set state, so the hold needed 18 falling edges to
empty, and the bench released RST_N after two. The first frame would have opened near 190 us,
and pd rose at 150 us and filled the hold again. The RTL simulations do not see this, because
Icarus and Verilator start the hold unknown or empty. The sequencer's rule of use (RST_N low for 18
falling edges with the clock running after power-up, doc/sequencer.md) covers the part; the bench
broke it.

## Attempts
1. Initial conditions on the hold's outputs (`.ic v(xseq.asleep_K)=0`). The flip-flops' output
   drivers held them between 1.1 V and 1.4 V at the operating point, and the first time step set
   them again. A second run of the bench (about 23 CPU-minutes) again found no opening.
2. A 1 MHz clock for the first 20 us, so that 20 falling edges empty the hold before RST_N rises.
   A 60 us slice of that bench had not finished after 14.6 CPU-minutes, against about 4 for the same
   slice at 100 kHz, and was stopped.
3. Initial conditions on the latch nodes inside each dfstp_1: the slave node that carries Q at 0,
   its inverse at VDD, and the master node at the value that drives the slave to 0 (the master
   feeds the slave inverted, so a first try with both at 0 left the flip-flops set). A deck of the
   gate netlist alone (60 us, 2.5 CPU-minutes) then opened the reset at 45.004 us.

## Fix
The power bench sets the hold empty by the third set of initial conditions, with a comment that
names the rule of use it stands for, and its post script still fails the run unless the reset
opens at the third falling edge after RST_N rises. The run of the whole bench is in the datasheet's
Results.

## Cost
With the hold set empty the bench ran (191 us, RST_N released at 22 us, `signoff sim
signoff/roustat.toml power --corner tt`) and printed 19.793 uW converting and 0.880 uW in
power-down, but took 29 CPU-minutes, against 8.5 for the bench with the sequencer before the modes.
Two 70 us slices of the bench, side by side, found the cause in the gate netlist: 2,092 time points
in 16.3 CPU-minutes with the sequencer of the modes (274 cells, 59 flip-flops) against 2,107 points
in 4.5 CPU-minutes with the one before it (180 cells, 39 flip-flops), the analog core the same. The
points are as many, so each costs more Newton work. We did not find which cells take it. The bench
now releases RST_N at 2 us instead of 22 us, so that the frame opens 20 us earlier, and keeps its
power-down window to two clock periods, which shortens the run to 156 us.
