# Roustat datasheet

Roustat converts the redox current of an amperometric electrode, over +-10 nA, into a 10-bit code
while it holds the working electrode (WE) at 0.6 V. It is a first-order incremental delta-sigma
loop. A folded-cascode OTA integrates the electrode current on 2 pF, a StrongARM comparator decides
once a clock period, and a 10 nA steering DAC returns the charge. One code takes N + 1 periods of a
100 kHz clock, with N = 1024 for the 10-bit code (97.6 codes a second) or N = 256 for a short
conversion.

The ideal code is N (I_in + I_ref) / (2 I_ref) with I_ref = 10 nA, saturated at 1023. One LSB of the
1024-cycle code is 19.53 pA, and one count of a 256-cycle code is 78 pA (0.39% of the 20 nA full
scale).

Every figure below is from the schematic (transistors with junction areas and estimated wire loads).
None is from an extracted layout yet, because no block is drawn. Each names the run that made it.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 V to 1.98 V |
| vref | input | 0.6 V electrode potential, set from the bench. The core loads it with 2 pF (comparator balance capacitor) |
| we | analog | working electrode, held at VREF |
| dump | analog | return of the DAC half that is not on WE, tied to VREF |
| iref | input | 100 nA reference current into an NMOS diode at 0.62 V to 0.68 V |
| phi1, rst, src, snk | input | sequencer outputs, each through a kit buffer inside the core |
| comp | output | comparator decision, through a kit buffer |
| vout | analog | integrator output, for observation |

The sequencer (rtl/roustat_seq.sv) has the ports clk, rst_n, osr (0 for 256 cycles, 1 for 1024),
comp, phi1, rst, src, snk, code[9:0], valid and bitstream. The plan calls the last port bit, which
is a SystemVerilog keyword.

## Operation

PHI1 follows the high half of CLK, when the comparator evaluates. RST, SRC and SNK change only at
falling edges, half a period after the decision. Period 0 of a frame is the reset period, in which
the first decision is taken on the reset integrator. Periods 1 to N each apply the decision of the
period before, so exactly N DAC periods fill the integration window. VALID is high for the reset
period after a frame, and CODE holds its count until the next frame ends.

RST_N low closes the reset and parks the DAC at once, with no clock edge. Its release is taken
through two falling edges. The clock must run whenever RST_N is high, because a stopped loop drives
VOUT to its limit within about 50 us.

## Results

All row figures come from one run of `make test` (`signoff run`) on a clean clone at commit
f24d341, on the schematic. The mismatch rows give the range of 30 fixed-seed samples at each corner.
The noise is an estimate from .noise with the DAC held in each state, because ngspice has no
periodic noise analysis and its devices are silent in transient.

| Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Codes at +5 nA / -5 nA, 256 cycles (ideal 192 / 64) | +-6 counts | 192 / 64 | 192 / 64 | 192 / 64 |
| Codes at +9 nA / -9 nA, 256 cycles (ideal 243.2 / 12.8) | | 243 / 13 | 243 / 13 | 242 / 13 |
| Gain error (%FS) | +-2 | -0.17 | -0.17 | -0.61 |
| Offset error (%FS) | +-2 | 0.00 | 0.00 | -0.20 |
| Input current noise, 0.1 Hz to 100 Hz, source / sink half on WE (pA rms) | 10 (stretch 4) | 0.43 / 0.53 | 0.42 / 0.52 | 0.44 / 0.54 |
| Electrode potential error under mismatch (mV) | +-10 | -1.70 to 0.99 | -1.77 to 0.95 | -1.64 to 1.04 |
| Offset error under mismatch (%FS) | +-2 | -0.15 to 0.07 | -0.14 to 0.09 | -0.17 to 0.04 |
| Gain error under mismatch (%FS) | +-2 | -0.43 to 0.13 | -0.25 to 0.34 | -0.60 to -0.08 |
| Loop phase margin with Cint, cell and real loads (deg) | 55 min | 124.7 | 126.4 | 122.1 |
| Zero-input error at 70 C (pA) | +-20 (stretch) | -11.4 | -7.5 | -16.7 |
| Analog core power during conversion (uW) | | 19.6 | 17.3 | 22.1 |

The power row of the specification (30 uW at tt and 1.8 V) is open, because the sequencer draws no
current under d_cosim and its synthesized netlist does not run in the bench yet. The analog core and
its kit cells take 19.6 uW at tt.

Two runs outside CI at the same commit, both at tt: `make typ` gave code 192 at +5 nA (ideal 192),
and the reset_mid bench, which holds RST_N low from 1.3033 ms to 1.3233 ms in mid-conversion, gave
code 192 in the next whole frame. The figure below shows a later run of the typ bench at tt, after
the DAC's parallel units were merged into kit devices with m and mult (code 192 again). It is drawn by
`python3 scripts/plot_conversion.py` from the trace that the bench writes (conv.dat) and the decisions
that `tclsh scripts/conv_post.tcl -decisions` reads from it.

![256-cycle conversion at +5 nA, tt](plots/typ_conversion.png)

## Blocks

Block figures from the block benches, each run as
`signoff sim signoff/roustat.toml BENCH --corner CORNER` on the schematic when the block was first
committed. The pm plateau is from the pm bench before it took the real bias, DAC and comparator
loads, which moved it by less than 0.1 dB at tt.

| Bench | Figure | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| ota_block | gm (uS) | 66.8 | 69.9 | 62.0 |
| ota_block | DC gain at VOUT = 0.6 V (dB) | 72.4 | 72.8 | 72.0 |
| ota_block | supply current (uA) | 10.58 | 10.51 | 10.64 |
| integrator_block | double-layer time constant (us) | 2.74 | 2.64 | 2.89 |
| integrator_block | charge released at reset opening (fC) | -1.10 | -0.69 | -1.62 |
| pm | loop gain plateau above 1 MHz (dB) | -4.9 | -4.4 | -5.7 |
| dac_block | source half (nA) | 10.002 | 9.985 | 10.017 |
| dac_block | sink half (nA) | 10.021 | 9.999 | 10.044 |
| dac_block | net charge per transition, pair average (fC) | 0.041 | 0.022 | 0.058 |
| dac_block | noise of the half on WE, 0.1 Hz to 100 Hz (pA rms) | 0.37 to 0.47 | 0.36 to 0.46 | 0.38 to 0.48 |
| bias_block | power, reference and OTA bias (uW) | 1.08 | 0.96 | 1.20 |
| comparator_block | wrong decisions at 1 mV and more | 0 | 0 | 0 |
| comparator_block | decision delay at 1 mV (ns) | 11.2 | 135.8 | 4.3 |
| comparator_block | power with its clock and output buffers (uW) | 0.051 | 0.038 | 0.080 |

Mismatch at the block level (fixed seeds, `--samples`): the OTA's VOUT offset in the pm bench has a
sigma of 0.52 mV (30 samples at each corner), the DAC halves 0.20% (source) and 0.15% (sink) against
the reference (10 samples at tt), and the comparator's offset 2.5 mV (30 samples at tt) to 3.2 mV
(10 samples at ss_cold).

Each transition of a DAC half carries 0.19 fC to 0.51 fC, and the two directions cancel in pairs to
the averages above. Only the transitions that park and unpark the DAC at a frame's ends stay
uncancelled. The budget for the net charge is 0.2 fC a transition.

## Runs outside CI

These runs are on the schematic and are not part of `make test`. They were made between commits
f49bdb6 and f24d341, which have the same circuits, sequencer and conversion bench.

| Run | Command or deck | Result |
|---|---|---|
| Overload at tt, +10.5 nA frame then 0 nA frame | `signoff sim signoff/roustat.toml overload --corner tt` | the overloaded frame read 255 with VOUT down to 0.110 V and WE 4.2 mV off VREF, and the next frame read 128 (ideal 128) |
| RST_N low in mid-conversion at tt | `signoff sim signoff/roustat.toml reset_mid --corner tt` | the next whole frame read 192 at +5 nA (ideal 192) |
| conv9 at ff, 70 C, 1.62 V | `signoff sim signoff/roustat.toml conv9 --corner ff_hot --at vdd=1.62` | codes 242 and 13, gain -0.61 %FS, offset -0.20 %FS |
| pm, noise and integrator_block at ff, 70 C, 1.62 V | `--corner ff_hot --at vdd=1.62` | phase margin 121.7 deg, noise 0.44 / 0.54 pA, tau 2.90 us |
| dac_block at ff, 70 C, 1.62 V | `--corner ff_hot --at vdd=1.62` | halves 9.998 nA and 10.027 nA, noise 0.38 / 0.48 pA |
| comparator_block and ota_block at ff, 70 C, 1.62 V | `--corner ff_hot --at vdd=1.62` | no wrong decision, 19.2 ns decision delay, gm 61.7 uS |
| conv9 at ss, 0 C, 1.62 V with low passives | the ss_cold decks of the CI run with the kit's res-low and cap-low files in place of the high ones, run by ngspice with signoff's own .spiceinit | codes 243 and 13, gain -0.17 %FS, offset 0.00 %FS, VOUT 110 mV below VREF at most (plan: about 220 mV of 300 mV) |
| pm and noise at the same crossing | as above | phase margin 125.8 deg, noise 0.42 / 0.52 pA |

The ss crossing with low passives cannot be named through `signoff sim`, whose corners pair the
passives with the process corner, so those three decks were edited by hand outside the project.
ota_block, comparator_block, bias_block and mismatch were not run at that crossing, bias_block and
mismatch were not run at the ff crossing, and conv5 was not run at either.

## Reference current source

The bench reference must have an output impedance of 100 GOhm or more. The iref diode sits at 0.62 V
to 0.68 V, so a source impedance returned to VDD adds current to both DAC halves. In the dac_block
bench at ff_hot (`--at rshunt=1g` against the default 100 GOhm), a 1 GOhm shunt raised the source
half from 10.017 nA to 10.151 nA and the sink half from 10.044 nA to 10.179 nA, both by 1.34%. This
moved the gain estimate from -0.30 %FS to -1.62 %FS.

## Error budget

The plan's shares against what the benches measured. Offset and gain are in % of full scale for a
256-cycle code, taken at the worst corner or sample.

| Offset source | Share (%FS) | Measured (%FS) | Run |
|---|---|---|---|
| DAC imbalance, with the electrode error driving 100 MOhm, under mismatch | 0.65 | 0.17 | mismatch, 90 samples |
| Electrode error alone (1.77 mV into 100 MOhm is 17.7 pA) | 0.25 | 0.09 | mismatch, 90 samples |
| Leakage into WE at 70 C | 0.1 | 0.005 (0.9 pA) | zero at ff_hot |
| Steering charge (0.06 fC pair average, 26 transitions) and reset release (1.6 fC) | 0.05 | 0.006 | dac_block, integrator_block at ff_hot |
| Whole offset error, quantization included | 2.0 | 0.20 | conv9 at ff_hot |

| Gain source | Share (%FS) | Measured (%FS) | Run |
|---|---|---|---|
| DAC average against the reference, under mismatch | 0.6 | 0.60 | mismatch at ff_hot, 30 samples |
| Bench reference through 100 GOhm | 0.02 | 0.013 (from 1.34% at 1 GOhm) | dac_block at ff_hot |
| DAC output resistance, WE against DUMP | 0.1 | 0.001 per 20 mV | dac_block |
| Whole gain error, quantization included | 2.0 | 0.61 | conv9 at ff_hot |

| Noise source, 0.1 Hz to 100 Hz | Share (pA rms) | Measured (pA rms) | Run |
|---|---|---|---|
| DAC half on WE with its reference and bias mirrors | 5.8 | 0.37 to 0.48 | dac_block |
| Whole input current noise, OTA and cell included | 5.9 | 0.54 | noise at ff_hot |

| Power at tt, 1.8 V | Budget (uW) | Measured (uW) | Run |
|---|---|---|---|
| OTA | 14.4 | 19.0 (10.58 uA) | ota_block |
| Bias mirror, reference included | 1.5 | 1.08 | bias_block |
| DAC with its reference | 0.5 | 0.31 | dac_block |
| Comparator, latch and kit buffers | 0.5 | 0.05 | comparator_block |
| Sequencer | 2 | not measured | |
| Analog core as a whole | 16.9 | 19.6 | conv5 |

The OTA is 4.6 uW over its share, because the lvt PMOS pair reaches a gm/Id of only 19 to 21 per
volt and the cascode branches need 1 uA each to keep the gm above 60 uS at ff and 70 C. With the
sequencer's planned 2 uW the total would stay under the limit of 30 uW, but that sum is a plan, not
a measurement.

The mismatch gain figure at ff_hot uses the whole gain share. The systematic part (-0.30 %FS at
ff_hot in dac_block) comes from the ib_dac mirror of the bias block and the DAC's own mirrors.

## Not measured yet

- Nothing is drawn or extracted. The gain and offset rows of the specification are judged on the
  extracted core, and here they hold only for the schematic.
- The real-number model, its INL sweep and its agreement with the transistors do not exist yet.
- The sequencer has its Icarus reset test but not its self-checking bench or its OpenROAD flow.
- The power figure lacks the sequencer, which draws no current under d_cosim.
- The crossings are run only in part (see the runs outside CI above).
- The code of the incremental loop is not strictly monotonic, which the plan's behavioural sweep
  showed. No sweep of this design has been run yet.
