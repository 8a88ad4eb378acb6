# Sequencer: testbench and flow

## Testbench

benches/seq/seq_tb.sv runs the sequencer inside the real-number model in Verilator (--timing, 1 ns
time unit, CLK at 100 kHz). It holds eleven whole frames: 256-cycle frames at +9, +5, 0, -5 and
-9 nA, 1,024-cycle frames at +9, -5, +10.5 and 0 nA, and two 256-cycle frames that follow an RST_N
pulse asserted in mid-frame, once with the clock low and once with it high. The current is set in
the reset period, and OSR is moved inside a frame, so that it takes effect from the next one.

Every falling edge is judged 1 ns after it. We count one failure for each of these:

- a frame that does not hold exactly N DAC periods (256 or 1,024, from OSR at the edge that opens the reset period) between the reset's release and its entry
- a normal reset period longer or shorter than one clock period
- RST, SRC or SNK moving at any time other than a falling clock edge or the falling edge of RST_N
- SRC and SNK not following the decision latched at the rising edge before, the one in the reset period included
- DAC not parked at the reset's entry
- CODE not equal to the ones of the frame just ended, clamped at 1023, or more than two counts from the ideal code N (I_in + 10 nA) / 20 nA, clamped at 1023
- VALID not rising exactly once in a frame, or still high after the reset's release
- RST high, SRC and SNK low and VALID low not reached 1 ns after RST_N falls
- a count of whole frames other than eleven, or of frames after an RST_N release other than three, or a frame that does not end within 1,100 periods

The testbench is built twice. The first lane takes the model's nominal parameters. The second takes
the same set with the comparator tripping 1 mV above VREF. With no offset the decision on the reset
integrator is a tie read as zero, so a frame never holds more than 1,023 ones and the clamp of CODE
is never used. In the second lane the +10.5 nA frame holds 1,024 ones.

`make seq` builds both lanes and the Icarus reset test, and prints failures_nominal, failures_offset,
their sum as failures, and unknown_outputs. It stops with an error when a bench does not build, does
not run to its end or does not print its figure.

The planted fault tests/faults/seq_extra_dac_period.patch makes every frame one DAC period longer.
On a patched copy, `make seq` printed failures = 22 (eleven in each lane, one for each frame's
length). The codes stayed within the two-count tolerance, so only the period count catches it.

## Flow

flow/run.sh runs OpenROAD-flow-scripts from $FLOW_HOME on the platform sky130hd, with every file
under build/flow. The settings are in flow/config.mk:

| Setting | Value |
|---|---|
| Corners | slow (ss_100C_1v60) and fast (ff_n40C_1v95) |
| Synthesis | SYNTH_ARGS = -noabc |
| Floorplan | 30% core utilization, placement density 0.55 |
| Hold repair | HOLD_SLACK_MARGIN = 0.1 ns, after the clock tree only |
| After the tree | SKIP_CTS_REPAIR_TIMING = 1, flow/post_cts.tcl sources the SDC again and repairs |
| Tie cells | conb_1 padded by one site on each side before every legalisation |

The SDC (flow/roustat_seq.sdc) has a 10 us clock, a 5% derate on early and late paths, COMP valid
1 us after the rising edge, RST_N and OSR within 2 us of it, and 2 us of output delay. Every register
loads on the falling edge, so the setup slack is set by these port budgets, not by the logic.

`make flow` runs the flow from scratch and prints the worst slack of each corner, read from a report
that flow/corner_slack.tcl writes after the final extraction, and the routing DRC and antenna counts
from the router's report and log. The DRC report must agree with the router's own count.

`make seq-netlist` runs synthesis alone into build/seq_netlist, so that a flow run never removes the
netlist that the power bench reads.

## Results

| Run | Figure | Value |
|---|---|---|
| `signoff sim signoff/roustat.toml seq --corner tt` | failures (nominal, offset) | 0 (0, 0) |
| | unknown_outputs | 0 |
| `signoff sim signoff/roustat.toml flow --corner tt` | setup slack, slow / fast | 2997.19 ns / 2998.91 ns |
| | hold slack, slow / fast | 0.518 ns / 0.121 ns |
| | routing DRC, antenna nets | 0, 0 |
| `make seq-netlist` | cells after synthesis | 180, of which 39 flip-flops |

The seq run took 17 s of wall time from a clean build folder, and the flow run 78 s with the flow on 2 cores. The
sequencer's routed layout was not checked by Magic or KLayout DRC, because the converter's
configuration is of kind models and runs no layout check on the logic.
