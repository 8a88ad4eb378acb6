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

The OTA, the DAC and the integrating capacitor with its reset are drawn in Magic from the kit's
device generators. Every whole-circuit figure in the results below simulates their extracted
netlists, with the bias mirror, the comparator and the kit's logic cells as schematics (transistors
with junction areas and estimated wire loads). Block and crossing figures say which they come from,
and each figure names the run that made it.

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
comp, phi1, rst, src, snk, code[9:0], valid and bitstream. The bitstream port is not called bit,
because that is a SystemVerilog keyword.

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

All row figures come from one clean-clone run of `.ci/run` (`make test`, four `signoff run`s) at
commit 30ba2fb. The whole-circuit rows simulate the extracted OTA, DAC and Cint with the bias,
the comparator and the kit cells as schematics. The mismatch rows give the range of 30 fixed-seed
samples at each corner. The noise is an estimate from .noise with the DAC held in each state,
because ngspice has no periodic noise analysis and its devices are silent in transient.

| Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Codes at +5 nA / -5 nA, 256 cycles (ideal 192 / 64) | +-6 counts | 192 / 64 | 191 / 65 | 192 / 64 |
| Codes at +9 nA / -9 nA, 256 cycles (ideal 243.2 / 12.8) | | 243 / 13 | 243 / 13 | 242 / 13 |
| Gain error (%FS) | +-2 | -0.17 | -0.17 | -0.61 |
| Offset error (%FS) | +-2 | 0.00 | 0.00 | -0.20 |
| Input current noise, 0.1 Hz to 100 Hz, source / sink half on WE (pA rms) | 10 (stretch 4) | 0.43 / 0.53 | 0.42 / 0.52 | 0.44 / 0.54 |
| Electrode potential error under mismatch (mV) | +-10 | -0.96 to 1.47 | -1.02 to 1.42 | -0.89 to 1.52 |
| Offset error under mismatch (%FS) | +-2 | -0.20 to 0.10 | -0.19 to 0.13 | -0.21 to 0.07 |
| Gain error under mismatch (%FS) | +-2 | -0.34 to 0.15 | -0.16 to 0.36 | -0.51 to -0.06 |
| Loop phase margin with Cint, cell and real loads (deg) | 55 min | 124.4 | 126.1 | 121.9 |
| Zero-input error at 70 C (pA) | +-20 (stretch) | -11.4 | -7.5 | -16.8 |
| Analog core power during conversion (uW) | | 19.7 | 17.4 | 22.1 |

The power row of the specification (30 uW at tt and 1.8 V) is open, because the sequencer draws no
current under d_cosim and the power bench with its synthesized netlist does not exist yet. The
analog core and its kit cells take 19.7 uW at tt (conv5's core_power_uw).

The same run planted two faults in copies of the project, and both were caught. With the bias
block's DAC mirror drawn as a second diode (tests/faults/bias_dac_mirror_diode.patch) the gain row
under mismatch failed. With one top-plate strap of Cint starting a row too high
(tests/faults/cint_strap_short.patch) LVS of the cint configuration failed.

## Drawn blocks

Each drawn block is one Magic Tcl script in layout/, built by `make gds`, and has a configuration of
its own with one row on that block, judged on its extracted netlist with the other blocks as
schematics. Figures are from the same CI run at commit 30ba2fb.

| Block | Area (um2) | DRC | LVS | Row | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| ota | 9,435 (55 x 171 um) | 0 errors | match | phase margin (deg), 55 min | 124.9 | 126.5 | 122.4 |
| dac | 94,152 (about 900 x 105 um) | 0 errors | match | gain error of its halves (%FS), +-2 | -0.12 | 0.08 | -0.30 |
| cint | 2,349 (57 x 42 um) | 0 errors | match | swing margin at 1.62 V (mV), 0 min | 191.0 | 204.5 | 173.9 |

- The OTA's input pair is two rows of lvt fingers in one n-well tied to the tail, with its 16 units
  in ABBA order and dummy fingers at both ends. The bias and sink banks place the foldp and foldn
  units in shared rows, so both sinks have one centroid.
- The DAC's PMOS units (ten reference, four sink reference, the source half and the cascode bias)
  form one common-centroid array, and its NMOS units another, each with dummy rows at both ends.
  Each unit is split between two mirrored rows, and the series nodes of units of one group are tied
  by one metal-2 track each.
- Cint is a 3 x 3 array of 0.25 pF MIM units, eight used and one dummy whose plates are both on VSS.
  The extraction adds 98 fF from WE to VOUT, about 5% of Cint, in parallel with it.
- In the integrator_swing bench VOUT stays between 0.474 V and 0.613 V at 1.62 V. The first decision
  of a frame is taken on the reset integrator and can steer the wrong way for one period, which
  gives the larger excursion of about 110 mV below VREF at +10 nA.

![OTA layout](plots/ota_layout.png)
![DAC layout](plots/dac_layout.png)
![Cint layout](plots/cint_layout.png)

The plots are drawn by `$PYTHON_EXE scripts/layout_png.py` from the GDS that `make gds` writes.

The drawn DAC has two open items. Its net charge into WE is 0.42 fC a transition at tt, 0.32 fC at
ss_cold and 0.52 fC at ff_hot (dac_block q_fc in the dac configuration), against 0.2 fC in the INL
budget and 0.02 fC to 0.06 fC on the schematic. Moving the WE bus next to the switches cut the
drive coupling from about 1 fF to 0.25 fF, and the rest is not traced yet. Its extracted netlist
holds 727 devices where the merged schematic has 247, which makes each conversion on the extracted
core take up to 29 minutes.

## Conversion plot

The figure below shows a run of the typ bench at tt on the schematic, with the circuits of commit
5a7f42a, after the DAC's parallel units were merged into kit devices with m and mult (code 192). It is drawn by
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

These runs are not part of `make test`. The first two are on the schematic, between commits f49bdb6
and f24d341, which have the same circuits, sequencer and conversion bench.

| Run | Command | Result |
|---|---|---|
| Overload at tt, +10.5 nA frame then 0 nA frame | `signoff sim signoff/roustat.toml overload --corner tt` | the overloaded frame read 255 with VOUT down to 0.110 V and WE 4.2 mV off VREF, and the next frame read 128 (ideal 128) |
| RST_N low in mid-conversion at tt | `signoff sim signoff/roustat.toml reset_mid --corner tt` | the next whole frame read 192 at +5 nA (ideal 192) |

### Crossings

`make crossings` runs every block bench, pm, noise, mismatch (30 samples), zero and conv9 through
benches/crossings.toml at four corners that pair the supply, the temperature and the passives apart
from the process. It was run once, with the circuits of commit f9304fe (merged DAC stacks, every
block as schematic with its wire estimates, before any block was drawn). doc/crossings.md holds
every figure it printed. Every row held at every crossing.

| Figure | ss, 0 C, 1.62 V, res and cap low | ff, 70 C, 1.62 V, res and cap high | sf, 0 C, 1.62 V | fs, 70 C, 1.62 V |
|---|---|---|---|---|
| conv9 codes at +9 nA / -9 nA (ideal 243.2 / 12.8) | 243 / 13 | 242 / 13 | 243 / 13 | 243 / 13 |
| Gain / offset error (%FS) | -0.17 / 0.00 | -0.61 / -0.20 | -0.17 / 0.00 | -0.17 / 0.00 |
| VOUT range over both frames (V) | 0.490 to 0.700 | 0.514 to 0.675 | 0.514 to 0.687 | 0.502 to 0.686 |
| Phase margin (deg) | 125.8 | 122.1 | 126.3 | 121.7 |
| Input noise, source / sink half on WE (pA rms) | 0.42 / 0.52 | 0.44 / 0.54 | 0.42 / 0.52 | 0.44 / 0.54 |
| Electrode error under mismatch (mV) | -1.04 to 1.18 | -0.99 to 1.18 | -1.06 to 1.16 | -0.99 to 1.19 |
| Gain error under mismatch (%FS) | -0.31 to 0.35 | -0.47 to 0.10 | -0.41 to 0.25 | -0.38 to 0.19 |
| Zero-input error at 70 C (pA) | -7.5 | -15.9 | -15.0 | -8.1 |
| OTA gm (uS) | 69.9 | 61.7 | 69.8 | 61.7 |
| Double-layer time constant (us) | 2.71 | 2.83 | 2.70 | 2.85 |
| Comparator wrong decisions, decision delay at 1 mV (ns) | 0, 115 | 0, 23 | 0, 199 | 0, 17 |

The VOUT range comes from the conv9 traces of that run, read with the Tcl frame reader
(scripts/convcode.tcl). VOUT fell at most 110 mV below VREF, at the first crossing, which is the one
that the excursion budget of about 220 mV of the 300 mV available is drawn up for.

The conversion decks run at reltol 1e-3, while every other bench runs at 1e-4. conv9 at ss_cold and
ff_hot with `--at conv_reltol=1e-4` (the second half of `make crossings`, same circuits) gave codes
243 / 13 and 242 / 13, gain -0.17 and -0.61 %FS and offset 0.00 and -0.20 %FS, the same codes as the
CI run of commit f24d341 at 1e-3.

### Simulation time

Merging each group of parallel DAC and bias units into one stack of kit devices with m and mult
took the simulated device count of the five blocks from 794 to 394, and a 256-cycle conversion at tt
on the schematic from 11 min 34 s to 4 min 52 s of one core, with the same code (the failure note on
conversion simulation time has both runs). The drawn DAC's extraction keeps every finger and dummy
(727 devices), so the conversions of the CI run, which simulate the extracted core, cost more again.
doc/ci_time.md records the CI run's wall and CPU time and the estimate for a 2-core machine.

## Reference current source

The bench reference must have an output impedance of 100 GOhm or more. The iref diode sits at 0.62 V
to 0.68 V, so a source impedance returned to VDD adds current to both DAC halves. In the dac_block
bench at ff_hot (`--at rshunt=1g` against the default 100 GOhm), a 1 GOhm shunt raised the source
half from 10.017 nA to 10.151 nA and the sink half from 10.044 nA to 10.179 nA, both by 1.34%. This
moved the gain estimate from -0.30 %FS to -1.62 %FS.

## Error budget

The budget's shares against what the benches measured. Offset and gain are in % of full scale for a
256-cycle code, taken at the worst corner or sample. Mismatch, conv9 and dac_block figures are from
the CI run at commit 30ba2fb on the extracted core, the others from the block benches on the
schematic.

| Offset source | Share (%FS) | Measured (%FS) | Run |
|---|---|---|---|
| DAC imbalance, with the electrode error driving 100 MOhm, under mismatch | 0.65 | 0.21 | mismatch, 90 samples |
| Electrode error alone (1.52 mV into 100 MOhm is 15.2 pA) | 0.25 | 0.08 | mismatch, 90 samples |
| Leakage into WE at 70 C | 0.1 | 0.005 (0.9 pA) | zero at ff_hot |
| Steering charge (0.52 fC a transition on the drawn DAC, 26 transitions) and reset release (1.6 fC) | 0.05 | 0.03 | dac_block in the dac configuration, integrator_block at ff_hot |
| Whole offset error, quantization included | 2.0 | 0.20 | conv9 at ff_hot |

| Gain source | Share (%FS) | Measured (%FS) | Run |
|---|---|---|---|
| DAC average against the reference, under mismatch | 0.6 | 0.51 | mismatch at ff_hot, 30 samples |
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
| Analog core as a whole | 16.9 | 19.7 | conv5 |

The OTA is 4.6 uW over its share, because the lvt PMOS pair reaches a gm/Id of only 19 to 21 per
volt and the cascode branches need 1 uA each to keep the gm above 60 uS at ff and 70 C. With the
sequencer's budgeted 2 uW the total would stay under the limit of 30 uW, but that sum is a budget,
not a measurement.

The mismatch gain figure at ff_hot uses most of the gain share. The systematic part (-0.30 %FS at
ff_hot in dac_block) comes from the ib_dac mirror of the bias block and the DAC's own mirrors.

The steering charge of the drawn DAC fits the offset share of a 256-cycle code, but at 0.52 fC a
transition it is 2.6 times the 0.2 fC that the INL budget of the 1,024-cycle code allows, where
about 1,000 transitions near mid-scale would move the code by about 2.6 LSB. The inl row waits for the model,
and the charge stands in signoff/pending.

## Not measured yet

- The bias mirror and the comparator are not drawn, so the whole-circuit rows simulate them as
  schematics with estimated wire loads.
- The real-number model, its INL sweep and its agreement with the transistors do not exist yet.
- The sequencer has its Icarus reset test but not its self-checking bench or its OpenROAD flow.
- The power figure lacks the sequencer, which draws no current under d_cosim.
- The crossings were run on the schematic before the blocks were drawn, not on the extracted core.
- The mismatch samples of the drawn blocks' own configurations were not run.
- The code of the incremental loop is not strictly monotonic, which an ideal behavioural sweep of
  this frame showed. No sweep of this design has been run yet.
