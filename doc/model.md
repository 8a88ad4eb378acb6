# Real-number model

The model (model/roustat_model.sv) is the converter's loop written as its equations in
SystemVerilog reals, around the sequencer itself (rtl/roustat_seq.sv, instance `seq`). Model
and circuit therefore share one frame: the model takes RST, SRC and SNK from the sequencer and
feeds it COMP. It runs in Verilator 5.046 with `--timing`, on a 1ns/1ps timescale, with CLK
from the testbench.

## Ports

| Port | Direction | Function |
|---|---|---|
| clk, rst_n, osr[1:0], run, pd | input | as on the sequencer |
| iin | input, real | test current into WE (A), positive into WE |
| phi1, rst, src, snk, code, valid, bitstream | output | the sequencer's outputs |
| comp | output | comparator decision, 1 when VOUT is below VREF plus its offset at the rising edge |
| vout, we | output, real | integrator output and working electrode (V) |

The parameters come from `include "roustat_params.svh"`, found through `-I`. It holds one
`localparam real` a line. model/nominal_params.svh is a hand-written nominal set (10 nA halves,
2 pF, 60 uS, 72 dB, no offsets, no charge). scripts/characterise.tcl writes a measured set at a
corner. The Randles cell (10 kOhm, 100 pF, 100 MOhm) is a module parameter with the benches'
values.

## Equations

The state is the double-layer voltage v_dl and the charge q on Cint's WE plate, both against
VREF. Between two events (a clock edge, a change of RST, SRC, SNK or RST_N, a change of iin)
every input is constant, and the state is advanced in closed form over the interval.

- The OTA moves gm (v_we - w0) into Cint, where w0 = V_os - (VOUT - VREF)/A is the input at
  which its output current is zero.
- WE's node law, (v_dl - v_we)/R + i_dac + i_leak = gm (v_we - w0), gives v_we. The DAC
  current is i0 - g v_we, with i0 = +I_SRC or -I_SNK and g the half's slope against WE. The
  leakage is I_LEAK + G_LEAK (VOUT - VREF).
- The double layer then obeys C_dl dv_dl/dt = i_in - v_dl/R_ct - (v_dl - v_we)/R, a single
  exponential with the time constant C_dl (1 + gm R)/gm when g and 1/R_ct are small.
- VOUT = VREF + V_os - q/C_int. Beyond the OTA's output range the charge that Cint cannot take
  is put back on the double layer, and WE follows it.
- The reset makes the OTA a follower: q is zero, WE and VOUT sit at the offset, and the double
  layer drains through R towards i_in R. The charge left on it at a frame's end is lost.
- Each change of the DAC into the source or the sink state puts Q_TO_SRC or Q_TO_SNK onto the
  double layer, and each reset opening puts Q_RESET there.

The DAC current enters WE, as on the circuit, so a share gm R/(1 + gm R) of a DAC step reaches
Cint at once and the rest goes through the double layer. Putting the whole step on the double
layer instead raises the ideal loop's INL from 0.63 LSB to 0.71 LSB.

## Modes

The model takes every mode from the sequencer itself, so lengths, the free-running mode and
power-down follow the RTL with no code of their own in the loop equations.

| Mode | Pins | In the model |
|---|---|---|
| Conversion length | osr[1:0] | 64, 256 or 1,024 DAC periods a frame, and the sequencer's clamp at 63, 255 or 1023 |
| Free-running | run = 1 | the reset stays open and the loop runs on, as the equations above describe. VALID stays low and CODE holds |
| Power-down | pd = 1 | the OTA is off, Cint holds no charge, and WE is left to the cell, so the double layer relaxes towards I R_ct with its 10 ms time constant |

When pd falls the model's OTA restarts at once as the follower of the closed reset, with no
limit on its output current. The model's wake-up is therefore shorter than the transistors', and
the sequencer's hold is sized from the wake bench, not from the model.

The testbench (model/conv_tb.sv) selects the length with +cycles=64, 256 or 1024. With +free=N it
raises run before the first frame, so that every lane runs free from its first reset opening,
converts one current alone and counts the ones of its first N decisions, each read at the rising
edge in the middle of its DAC period. `model.tcl table ... -free N` runs the currents in groups of
16 lanes and writes the ones, the density and the ideal density (I + 10 nA)/(20 nA) of each.

On transistors the modes share one deck at tt (benches/modes.sp, bench modes). It starts from an
operating point with pd high and RST_N low, releases RST_N at 22 us and pd at 32 us, converts the
first 64-cycle frame after the wake-up hold at +5 nA, and raises run in that frame so that the next
one runs free for 200 decisions. scripts/modes_post.tcl reads the trace with the frame reader of
the conversion benches. It prints code_64 and code_error_64 against 48, and density and
density_error against 0.75, and fails when the free-running window is short, does not follow the
frame, raises VALID, moves CODE, or has a bitstream that differs from SNK. The project's rows
first_frame_after_pd (code_error_64 within one count) and free_running_density (density_error
within 0.01, two counts of 200) hold it at tt alone, because the transistor checks of the modes
share this deck and the rest of their coverage comes from the sequencer bench and the model.

| Run | Netlist | code_64 | density | CPU minutes |
|---|---|---|---|---|
| `signoff sim signoff/roustat.toml modes --corner tt --schematic --out build/modes/sch1` | schematic, wake-up hold of 30 periods | 48 | 0.7500 | 5.2 |
| the same from `make sweep SIM_FLAGS=--schematic` (build/modes/run) | schematic, wake-up hold of 30 periods | 48 | 0.7500 | 6.1 |
| `signoff sim signoff/roustat.toml modes --corner tt --out build/modes/run`, which `make sweep` then read | extracted blocks, hold of 16 periods | 48 | 0.7500 | 7.1 |

The model's density over 200 decisions at tt lies within one count of the ideal from -9 nA to
+9 nA, and reads 0.7500 at +5 nA (doc/sweep.md and its density plot).

## Parameters

scripts/characterise.tcl writes five short decks that include SIGNOFF_HEADER and
SIGNOFF_NETLIST, so that every drawn block is simulated from its extraction, and runs them in
SIGNOFF_DIR. It fails on a deck that exits non-zero, prints an error, leaves out a figure or prints
one that is not a number, and on a figure far outside any physical range.

| Deck | Figures | Method |
|---|---|---|
| dac | I_SRC, I_SNK, G_SRC, G_SNK | DAC with the bias block, WE and DUMP held at VREF. Operating points and a +-10 mV sweep of WE in each state |
| steering | Q_TO_SRC, Q_TO_SNK | the macro's steering bench (benches/core_steering.sp) on roustat_core, WE and DUMP held at VREF through meters, the reset open and PHI1 idle. Each charge is integrated from 1 us before to 4 us after its edge less the settled currents, averaged over two transitions each way |
| ota | OTA_OFFSET, OTA_GAIN, OTA_GM, VOUT_MIN, VOUT_MAX | OTA with the bias block and a DC-only feedback path (offset, gain at 1 Hz), and the same with 1 uF on the output (gm at 1 kHz). The output range is bisected with VOUT moved by a source in the feedback path, below |
| integrator | C_INT, I_LEAK, G_LEAK, Q_RESET | Cint alone at 1 kHz, WE to VOUT. Leakage probes with WE at VREF and VOUT at 0.30 V, VREF and 1.27 V. The reset opening in the loop with the cell's 10 kOhm and 100 pF, VOUT read 30 us later |
| comparator | CMP_OFFSET | Staircases of 1 mV and then 0.1 mV steps, behind 100 kOhm and 2 pF |

The steering deck is the macro's bench file itself, with its title line and its include of the
core's schematic replaced by the corner's header and netlist. The net charge per transition thus
carries the charge that the top-level wiring couples into WE, and reaches the inl row.

## Netlists

Read from the netlists that `signoff sim signoff/roustat.toml BENCH --corner tt` wrote for conv5
and model_params in the working tree of the macro's commit (cells.spice and the written decks of
each run folder):

| Bench | roustat_core | Leaves |
|---|---|---|
| conv5, inl, model_params (the conversion deck and the steering deck) | the macro's merged extraction, roustat_core_merged.spice, with every wire that Magic extracted | none of the leaves' subcircuits is instantiated |
| inl, model_params, conv5 (the dac, ota, integrator and comparator decks) | not instantiated | OTA, Cint and the comparator as Magic extracted them alone, the DAC and the bias as merged from their own extractions |

The conversion deck that scripts/model.tcl writes leaves out its own include of the core's
schematic, as signoff does for plain decks, and includes the kit's logic cells for the power-on
gate of the bench.

The characterisation of model_params took 1.9 CPU-minutes at tt on the macro (`signoff sim signoff/roustat.toml model_params --corner tt`, with the .lib load).

## Output range

The model clamps VOUT at VOUT_MIN and VOUT_MAX and keeps the OTA's full gain between them. We take
each end where the OTA's gain at 1 Hz has fallen 6 dB below its value at VREF, with VOUT held by the
DC-only feedback path and moved by a source in series with it, as the ota_block bench holds it. Ten
bisection steps find each end within about 1 mV, with reltol at 1e-6 for the search (the failure
note on the range's tolerance). The range used to be read open loop with WE 10 mV off balance,
which put it within 0.1 V of the rails.

| Corner (schematics) | VOUT_MIN, VOUT_MAX at 6 dB (V) | Open loop at the rails, as before (V) |
|---|---|---|
| tt | 0.315, 1.517 | 0.081, 1.753 |
| ss_cold | 0.301, 1.351 | 0.074, 1.577 |
| ff_hot | 0.340, 1.674 | 0.094, 1.926 |

The 6 dB figures come from the characterisation of `make sweep SIM_FLAGS=--schematic`, and the
open-loop ones from the deck as it was, run on the same headers and netlists. On the extracted blocks
(`make sweep`, with the circuits of the modes) the 6 dB range is 0.311 to 1.502 V at tt, 0.299 to
1.336 V at ss_cold and 0.352 to 1.665 V at ff_hot. Note that at ff_hot
the gain at 0.30 V, the low end that the conversion scripts and the cint row use, is already more
than 6 dB down.

To see what the range moves, we converted the sweep again with each corner's parameters and the
open-loop range put back, everything else the same. Not one code of the 8,602 moved at any corner,
so INL, DNL and the currents where the code reaches 0 and 1023 are the same. Beyond full scale the
clamp is reached earlier and WE moves further.

| Figure (1,024 cycles) | tt | ss_cold | ff_hot |
|---|---|---|---|
| VOUT at a limit from, positive currents (nA), open loop / 6 dB | +10.081 / +10.035 | +10.079 / +10.030 | +10.081 / +10.037 |
| VOUT at a limit up to, negative currents (nA) | -10.229 / -10.183 | -10.205 / -10.153 | -10.227 / -10.183 |
| Largest WE excursion at +10.5 nA (mV) | 35.9 / 39.1 | 36.3 / 39.8 | 34.3 / 37.2 |

The overload record (a +10.5 nA frame of 256 cycles, then a 0 nA frame) was run again on the
schematics at tt (`signoff sim signoff/roustat.toml overload --corner tt --schematic`, 8.5 CPU
minutes) and converted by the model with both ranges.

| Overload at tt, 256 cycles | Overloaded code | VOUT low (V) | WE excursion (mV) | Next code (ideal 128) |
|---|---|---|---|---|
| Transistors, schematics | 255 | 0.106 | 4.74 | 128 |
| Model, open-loop range | 255 | 0.081 | 4.42 | 128 |
| Model, 6 dB range | 255 | 0.316 | 8.84 | 128 |

The transistors take VOUT down to 0.106 V, and at 0.11 V the OTA's gain is already 54 dB below its
value at VREF, so the folded cascode keeps integrating far below its 6 dB point. With the open-loop range the
model's WE excursion was 7 % below the transistors'. With the 6 dB range it is about twice the
transistors', so the model's overload figures are now pessimistic rather than optimistic. The
next frame's code is the same in all three. A model that lowers the gain gradually towards the
rails would follow the transistors more closely, and has not been written.

## Check against the ideal loop

With the nominal set, infinite gain and no 100 MOhm path, the model's codes equal those of an
independent Python loop at every one of the 7,373 currents of the eighth-LSB sweep from -9 nA,
with and without the double layer's lag. The endpoint INL from the code transitions is 0.46 LSB
without the lag (the double layer at 1 fF) and 0.63 LSB with it, against 0.44 LSB and 0.63 LSB
in the architecture's INL budget. The 100 MOhm path moves every transition by about an eighth
of an LSB, and with it the nominal model gives 0.42 LSB and 0.57 LSB.

## INL figure

scripts/inl.tcl takes the transition into each code as the midpoint of the first sweep step
that reaches it, draws the endpoint line through the transitions of the lowest and highest
codes in the range, and gives each code's distance from that line in fitted code widths. The
inl row reads the worst magnitude over -9 nA to +9 nA. A code held at 0 or 1023 at an end of
the range counts by its distance from the line there, because a loop that saturates inside
the range would otherwise show only the linear part of its transfer. DNL, missing codes and
steps where the code falls come from the same transitions.

## Steering charge and the transition count

Near mid-scale the loop settles into the pattern 0110 rather than 0101, because the decision
steers the DAC half a period after the strobe and the double layer lags. A 1,024-cycle code
there holds about 400 transitions, not 1,000, so the steering charge costs about half of what
the INL budget assumes (the failure note on the transition count).

## Benches and targets

| Command | Runs |
|---|---|
| `tclsh scripts/model.tcl inl` | inl bench: characterisation, the 1,024-cycle sweep over +-9 nA, inl_lsb, and the same sweep without the steering charge (inl_no_charge_lsb) |
| `tclsh scripts/model.tcl conv5` | conv5 bench: the conversion deck of benches/conv5.sp on the corner's header and netlist, scripts/conv_post.tcl on its trace, then the model's 256-cycle codes at +5 nA and -5 nA and code_difference for each |
| `make model` | characterisation at tt through `signoff sim` (bench model_params), then the 1,024-, 256- and 64-cycle codes and the ones of 200 free-running decisions at seven currents |
| `make sweep` | the characterisation at tt, ss_cold and ff_hot and the 1,024-cycle sweep over +-10.5 nA in eighth-LSB steps at each, the 64- and 256-cycle codes and the free-running density (0.05 nA steps) at tt, doc/sweep.md and the plots inl.png, sweep.png and density.png. The density plot carries the modes bench's point from MODES_RUN (default build/modes/run), which the target simulates when its post log is missing |

Both targets pass SIM_FLAGS to every `signoff sim`. Until the bias block is drawn with its pd pin,
the whole-circuit decks and the characterisation run on the schematics with
`SIM_FLAGS=--schematic`, and doc/sweep.md names the netlist it was made from.

The planted fault tests/faults/bias_dac_mirror_source.patch was the inl row's until the macro. It is
judged in the bias configuration now, because inside the macro its patched well piece is open
(doc/failures/bias-fault-macro-build.md).

The testbench (model/conv_tb.sv) converts a list of currents in 16 lanes side by side, one
frame after another in each lane, and changes a lane's current 2 us after its reset closes, as
the conversion decks do. A 1,024-cycle sweep of 8,600 currents takes about 3 seconds, and the
free-running sweep of 421 currents under a second.
