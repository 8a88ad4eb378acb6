# Sequencer: modes, testbench and flow

## Modes

rtl/roustat_seq.sv moves RST, SRC, SNK, CODE, VALID and BIT only at falling clock edges, except that
RST_N and pd park the outputs at once. A counted frame is one reset period followed by N DAC periods.
The reset closes at the falling edge where the last DAC period ends, and CODE and VALID are published
at that edge.

| Input | Effect |
|---|---|
| osr[1:0] | 00: 256 cycles, 01: 1,024, 10: 64, 11: 1,024. Taken at the edge that starts a reset period |
| run | 1 makes the next frame free-running. Taken at the edge that starts a reset period |
| rst_n | low parks the DAC, closes the reset, drops VALID and clears CODE at once |
| pd | high parks the DAC, closes the reset and drops VALID at once. CODE holds |

CODE holds the count of the last counted frame, clamped at 2^b - 1 (63, 255 or 1023), until the next
counted frame ends. VALID is high only in the reset period that follows a counted frame.

In a free-running frame the reset stays open, SRC, SNK and BIT follow every decision, VALID stays low
and CODE holds. When run falls, the reset closes at the next falling edge and the reset period of a
counted frame starts there. If run falls in the reset period of a free-running frame, that frame never
opens.

After RST_N rises the reset opens at the third falling edge. After pd falls it opens at the
(WAKE_PERIODS + 3)th falling edge, with WAKE_PERIODS = 16. The release of RST_N and pd goes through
two flip-flops, and the wake-up hold is an 18-bit shift register that pd fills with ones and that every
falling edge empties by one bit. WAKE_PERIODS follows the wake bench: its longest wake-up over the three
corners is 53.8 us (ff_hot), and the wake_time row allows 120 us, which the hold of 18 periods
(180 us at 100 kHz) covers with 60 us to spare. The earlier cut held 30 periods, before the wake
bench had a figure. RST_N does not touch the hold, so a wake-up runs its course when
RST_N is low during it or is released with pd. When both apply, the later of the two edges opens the
reset.

### Power-up

The hold has no reset of its own, so its power-up state is unknown. It is flushed within
WAKE_PERIODS + 2 falling edges, and the frame logic waits for the whole register to be empty. An
unknown state can therefore delay the first frame after power-up by up to 18 periods (180 us), but
never corrupts a frame (doc/failures/seq-wake-hold-power-up.md). The third-edge
rule after RST_N holds once RST_N has been low for 18 falling edges with the clock running, or once pd
has been high. No frame is usable before the DAC has started, which the startup row allows up to
10 ms after the supply ramps, so we keep this as a rule of use rather than add a second asynchronous
control to 18 flip-flops. If the clock only starts when RST_N rises, the first frame can come up to
18 periods late.

A 5-bit down-counter, loaded through a two-flip-flop synchroniser of pd, would keep every rule above
with 7 flip-flops instead of 18 and flush an unknown state within 18 edges in silicon. An unknown
count never resolves in four-state simulation, though. Every conversion deck runs the sequencer in
Icarus with pd tied low and RST_N released after about two periods. The shift register loses its
unknown bits as zeros shift in, and until then Icarus takes the unknown ready as ready and opens the
first frame at the third edge. We tried the counter in the reset test's opening (RST_N released after
three edges, pd low): ready stayed unknown, no frame ended in 6 ms and the period count passed 594
in a 256-cycle frame. We therefore kept the shift register.

## Testbench

benches/seq/seq_tb.sv runs the sequencer inside the real-number model in Verilator (--timing, 1 ns
time unit, CLK at 100 kHz). It holds 30 counted frames and three free-running stretches:

- 256 cycles at +9, +5, 0, -5 and -9 nA, with osr moved inside the last one
- 1,024 cycles at +9, -5, +10.5 and 0 nA
- 64 cycles at +9, -9, +10.5, -10.5 and +5 nA, then 256 cycles at +10.5 nA, then osr 11 at +10.5 and -9 nA
- RST_N pulsed in mid-frame with the clock low, and with the clock high and osr changed to 01 while RST_N is low, so that the first frame after the release holds 1,024 periods
- run raised inside a frame, 200 free-running periods at +5 nA with osr moved, run dropped between edges, then the same at -5 nA, where pd rises after 80 periods and the wake-up opens a free-running frame again
- run dropped in the reset period of a free-running frame
- pd for 20 periods in mid-frame, with osr moved while pd is high
- RST_N and pd asserted together, then released together, RST_N released inside the wake-up hold, RST_N released after it, and RST_N released while pd is still high

Every falling edge is judged 1 ns after it. We count one failure for each of these:

- RST, SRC, SNK, VALID, CODE or BIT moving at any time other than a falling clock edge, the falling edge of RST_N or the rising edge of pd
- parking not reached 1 ns after RST_N falls or pd rises (RST high, SRC, SNK, BIT and VALID low), or CODE not cleared by RST_N or not held through pd
- the reset opening one edge before or after the later of the third falling edge after the release and the 33rd after pd falls
- a counted frame that does not hold exactly N DAC periods, N from osr at the edge that starts its reset period
- a reset period between frames other than one clock period, except when run falls in it
- SRC, SNK and BIT not following the decision latched at the rising edge before, in every DAC period and free-running period
- DAC not parked at the reset's entry
- at every falling edge, CODE other than the last counted frame's published count, or 0 after RST_N
- VALID high outside the reset period after a counted frame, low in it, or rising other than once in a frame
- CODE not equal to the frame's ones clamped at N - 1, more than two counts from the ideal code N (I_in + 10 nA) / 20 nA clamped at N - 1, or other than N - 1 beyond full scale
- in a free-running stretch, the reset closing while run is high, not closing at the first edge after run falls, or a count of ones more than three from the ideal density
- counts other than 30 counted frames, 4 first frames set by the RST_N release, 5 set by the wake-up hold, 3 free-running frames opened and 2 ended by run, or a frame that does not end within 1,200 periods

The testbench is built twice. The first lane takes the model's nominal parameters. The second takes
the same set with the comparator tripping 1 mV above VREF. With no offset the decision on the reset
integrator is a tie read as zero, so a frame never holds more than N - 1 ones and the clamp is never
used. In the second lane each frame beyond full scale holds N ones, which the testbench requires, and
it counts exactly four frames at the clamp (64, 256 and 1,024 cycles, and osr 11).

benches/seq/reset_tb.sv runs the sequencer alone in Icarus with a pseudo-random decision pattern. It
counts unknown output bits at every falling edge, and state errors: the reset state not reached at
once and held while RST_N or pd is high, CODE cleared by RST_N and held through pd and free-running,
the reset opening at the third edge after RST_N and the 19th after pd, frames of 1,024 periods with
osr 01 after a release and with osr 11, frames of 64 periods after pd and after run falls, and 300 free-running edges
with the reset open, VALID low and the DAC on the bitstream. It also loads ones into the wake-up hold
and releases RST_N early, and expects the reset to open at the 16th edge and the frame to run whole.
The test starts from the simulator's unknown state with RST_N released after three edges, as the
conversion decks do. State errors are counted, not fatal, so that they fail the sequencer_bench row with a count (doc/failures/seq-reset-test-fatal.md).

`make seq` builds both lanes and the reset test, and prints failures_nominal, failures_offset,
reset_state_errors, unknown_outputs, and failures, the sum of the lanes' failures and the reset
test's state errors. It stops with an error when a bench does not build, does not
run to its end or does not print its figure.

## Planted faults

Each patch in tests/faults/ applies to rtl/roustat_seq.sv. We applied each to a copy of the project
under /tmp (cp -r, then `make seq` from an empty build/seq), and then through `signoff run
signoff/roustat.toml --only faults`, whose faulty copies printed the figures below. That run was
stopped before its clean copy's rows ended, so it printed no verdict.

| Patch | Fault | Printed by `make seq` |
|---|---|---|
| seq_osr_not_loaded | osr not loaded while held in reset | failures = 10 (4 a lane and 2 reset state errors): "frame of 256 DAC periods, expected 1024" with the code far from the ideal, after the RST_N release with osr 01 and after pd with osr 01 |
| seq_code_cleared_at_open | CODE cleared where the reset opens | failures = 22523 (11229 and 11293, and 1 reset state error): "code 0, expected 243 held" from the first frame on, at every edge |
| seq_release_second_edge | RST_N release through one edge | failures = 11 (5 a lane and 1 reset state error): "reset opened 2 edges after the release" at the four releases, and 0 first frames set by the release |
| seq_extra_dac_period | one DAC period more in every counted frame | failures = 65 (30 a lane and 5 reset state errors): "frame of 257 DAC periods, expected 256", and 65 and 1025 likewise |

The first three are the bugs that the earlier testbench passed: osr held low at every release, CODE
compared only at the reset's entry, and no check of the reset period after a release.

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

The SDC (flow/roustat_seq.sdc) has a 10 us clock, a 5% derate on early and late paths, COMP valid 1 us
after the rising edge, osr[1:0], run, RST_N and pd within 2 us of it, and 2 us of output delay.
RST_N and pd reach only asynchronous pins, so their budget is timed as recovery and removal. Every
register loads on the falling edge, so the setup slack is set by these port budgets, not by the logic.

`make flow` runs the flow from scratch and prints the worst slack of each corner, read from a report
that flow/corner_slack.tcl writes after the final extraction, and the routing DRC and antenna counts
from the router's report and log. The DRC report must agree with the router's own count.

`make seq-netlist` runs synthesis alone into build/seq_netlist, so that a flow run never removes the
netlist that the power bench reads.

## Results

| Run | Figure | Value |
|---|---|---|
| `signoff sim signoff/roustat.toml seq --corner tt` | failures (nominal, offset) | 0 (0, 0) |
| | unknown_outputs, reset state errors | 0, 0 |
| `make flow` | setup slack, slow / fast | 2996.11 ns / 2998.81 ns |
| | hold slack, slow / fast | 0.523 ns / 0.123 ns |
| | routing DRC, antenna nets and pins | 0, 0, 0 |
| | instances after routing | 1,397, of which 935 fill and 129 tap cells, 3,810 um2 at 41% utilization |
| `make seq-netlist` | cells after synthesis | 274, of which 59 flip-flops (40 dfrtn_1, 19 dfstp_1), 2,935 um2 |

The seq run took 16 s of wall time and 0.42 CPU-minutes from an empty build/seq. The flow run took
136 s of wall time and 2.7 CPU-minutes with the flow on 2 cores, and the synthesis alone 6 s. The 18
flip-flops of the wake-up hold take about 470 um2 of the 2,935. The sequencer's routed layout was not
checked by Magic or KLayout DRC, because the converter's configuration is of kind models and runs no
layout check on the logic.
