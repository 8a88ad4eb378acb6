# Real-number model

The model (model/roustat_model.sv) is the converter's loop written as its equations in
SystemVerilog reals, around the sequencer itself (rtl/roustat_seq.sv, instance `seq`). Model
and circuit therefore share one frame: the model takes RST, SRC and SNK from the sequencer and
feeds it COMP. It runs in Verilator 5.046 with `--timing`, on a 1ns/1ps timescale, with CLK
from the testbench.

## Ports

| Port | Direction | Function |
|---|---|---|
| clk, rst_n, osr | input | as on the sequencer |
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

## Parameters

scripts/characterise.tcl writes four short decks that include SIGNOFF_HEADER and
SIGNOFF_NETLIST, so that the drawn OTA, Cint and DAC are simulated from their extraction, and
runs them in SIGNOFF_DIR. It fails on a deck that exits non-zero, prints an error, leaves out a
figure or prints one that is not a number, and on a figure far outside any physical range.

| Deck | Figures | Method |
|---|---|---|
| dac | I_SRC, I_SNK, G_SRC, G_SNK, Q_TO_SRC, Q_TO_SNK | DAC with the bias block, WE and DUMP held at VREF. Operating points and a +-10 mV sweep of WE in each state, then a 19 us transient that turns the DAC to the source and back, each charge integrated from 1 us before to 4 us after its edge less the settled currents |
| ota | OTA_OFFSET, OTA_GAIN, OTA_GM, VOUT_MIN, VOUT_MAX | OTA with the bias block and a DC-only feedback path (offset, gain at 1 Hz), the same with 1 uF on the output (gm at 1 kHz), and open loop with WE 10 mV either side of its balance point (output range) |
| integrator | C_INT, I_LEAK, G_LEAK, Q_RESET | Cint alone at 1 kHz, WE to VOUT. Leakage probes with WE at VREF and VOUT at 0.30 V, VREF and 1.27 V. The reset opening in the loop with the cell's 10 kOhm and 100 pF, VOUT read 30 us later |
| comparator | CMP_OFFSET | Staircases of 1 mV and then 0.1 mV steps, behind 100 kOhm and 2 pF |

The characterisation takes about a minute of one core at each corner with the extracted DAC.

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
| `make model` | characterisation at tt through `signoff sim` (bench model_params) and 1,024-cycle codes at seven currents |
| `make sweep` | the same at tt, ss_cold and ff_hot over +-10.5 nA in eighth-LSB steps, doc/sweep.md and doc/plots/inl.png |

The planted fault tests/faults/bias_dac_mirror_source.patch puts the source of the bias
block's DAC reference mirror on the wrong net. It lowers both DAC halves, the code saturates
inside +-9 nA and the inl row must fail at both of its corners.

The testbench (model/conv_tb.sv) converts a list of currents in 16 lanes side by side, one
frame after another in each lane, and changes a lane's current 2 us after its reset closes, as
the conversion decks do. A 1,024-cycle sweep of 8,600 currents takes about 3 seconds.
