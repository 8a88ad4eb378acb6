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
The bench first set the hold empty by the third set of initial conditions, and its post script
fails the run unless the reset opens at the third falling edge after RST_N rises. Those initial
conditions made the bench slow (below), so it now holds the same two latch nodes of each
flip-flop, the slave at 0 and the master at VDD, through switches that open 2 ns into the run.
The run of the whole bench is in the datasheet's Results.

## Cost
With the hold set empty the bench ran (191 us, RST_N released at 22 us, `signoff sim
signoff/roustat.toml power --corner tt`) and printed 19.793 uW converting and 0.880 uW in
power-down, but took 29 CPU-minutes, against 8.5 for the bench with the sequencer before the modes.
Releasing RST_N at 2 us and shortening the power-down window to two clock periods (156 us in all)
did not help: 28.3 CPU-minutes, 19.793 uW and 1.035 uW.

Slices of 70 us of the same bench, each run by `signoff sim` at tt through a scratch configuration
under build/ that includes signoff/roustat.toml (not kept), placed the cost:

| Slice | Frame opens | Time points | CPU minutes | s a point |
|---|---|---|---|---|
| sequencer before the modes, no initial conditions | yes | 2,107 | 4.5 | 0.13 |
| sequencer of the modes, initial conditions on the hold | yes | 2,092 | 16.3 | 0.47 |
| sequencer of the modes, initial conditions, RST_N held low | no | 1,948 | 15.6 | 0.48 |
| sequencer of the modes, .nodeset in place of the initial conditions | no, the hold stayed set | 2,020 | 7.6 | 0.23 |

The gate netlist of the modes costs about twice the earlier one a point (0.146 s against 0.075 s
over 60 us without the core), and the initial conditions double the cost of every point of the whole
bench again, whether the frame runs or not. Without the core they cost nothing measurable (152 s
with them, 160 s with .nodeset). We have not found why.

## Switches in place of the initial conditions
A 40 us slice with the switches opened the reset at 25.004 us and took 5.0 CPU-minutes for 1,258
time points, 0.24 s a point, against 0.47 s with the initial conditions. The whole bench with the switches
(`signoff sim signoff/roustat.toml power --corner tt`) opened the reset at 25.004 us and printed
19.793 uW and 1.035 uW, as with the initial conditions, in 14.9 CPU-minutes against 28.3.
