# Roustat datasheet

Roustat converts the redox current of an amperometric electrode, over +-10 nA, into a 10-bit code
while it holds the working electrode (WE) at 0.6 V. It is a first-order incremental delta-sigma
loop. A folded-cascode OTA integrates the electrode current on 2 pF, a StrongARM comparator decides
once a clock period, and a 10 nA steering DAC returns the charge. One code takes N + 1 periods of a
100 kHz clock, with N = 1024 for the 10-bit code (97.6 codes a second), N = 256 or N = 64 for
shorter conversions. The loop can also run free and hand out its bitstream, and pd powers the OTA
down while the clock runs on (see Modes).

The ideal code is N (I_in + I_ref) / (2 I_ref) with I_ref = 10 nA, saturated at N - 1: 1023, 255 or
63. A 256-cycle code now saturates at 255; a full-scale 256-cycle frame no longer wraps past it. One
LSB of the 1024-cycle code is 19.53 pA, and one count of a 256-cycle code is 78 pA (0.39% of the
20 nA full scale).

Every analog block (the OTA, the DAC, the integrating capacitor with its reset, the comparator and
the bias mirror) is drawn in Magic from the kit's device generators, and the analog core is drawn
as one macro that places them with the kit's logic cells of the boundary (see The analog core as one
macro). The whole-circuit decks that include roustat_core simulate the macro's merged extraction,
and the decks that need a meter between the DAC and WE simulate the five blocks' own extractions
with ideal wires between them. The results table names the netlist of every row. The extractions of the DAC (743 devices) and the bias
mirror (122 devices) keep every drawn finger and dummy, and `make dac-merged` and `make bias-merged`
drop the dummies whose every terminal is on a supply and join parallel fingers with m and mult
before simulation. That leaves the schematics' 248 and 42 devices with every extracted capacitor.
Block and crossing figures say which netlist they come from, and each figure names the run that
made it.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 V to 1.98 V |
| vref | input | 0.6 V electrode potential, set from the bench. The core loads it with about 2.1 pF (the comparator's 2 pF balance capacitor and its wiring) |
| we | analog | working electrode, held at VREF |
| dump | analog | return of the DAC half that is not on WE, tied to VREF |
| iref | input | 100 nA reference current into an NMOS diode at 0.62 V to 0.68 V |
| phi1, rst, src, snk | input | sequencer outputs, each through a kit buffer inside the core |
| comp | output | comparator decision, through a kit buffer |
| vout | analog | integrator output, for observation |
| pd | input | power-down, high cuts the OTA's bias current. Through a kit buffer to the bias block, straight from the IP's pin, not through the sequencer |

The sequencer (rtl/roustat_seq.sv) has these ports:

| Port | Direction | Function |
|---|---|---|
| clk | input | 100 kHz clock; every register loads on its falling edge |
| rst_n | input | low closes the reset and parks the DAC at once; CODE is cleared |
| osr[1:0] | input | frame length: 00 for 256 cycles, 01 for 1024, 10 for 64, 11 for 1024; taken at the next frame |
| run | input | high makes the loop free-running from the next frame |
| pd | input | power-down, asynchronous: parks the DAC, closes the reset, VALID low, CODE held. The same pin as the core's pd |
| comp | input | the comparator's decision |
| phi1, rst, src, snk | output | drives of the analog core |
| code[9:0] | output | count of the last counted frame, clamped at N - 1 |
| valid | output | high for the reset period after a counted frame |
| bitstream | output | the decision the DAC applies in each period, in every mode |

The bitstream port is not called bit, because that is a SystemVerilog keyword.

## Operation

PHI1 follows the high half of CLK, when the comparator evaluates. RST, SRC and SNK change only at
falling edges, half a period after the decision. Period 0 of a frame is the reset period, in which
the first decision is taken on the reset integrator. Periods 1 to N each apply the decision of the
period before, so exactly N DAC periods fill the integration window. VALID is high for the reset
period after a frame, and CODE holds its count until the next frame ends.

RST_N low closes the reset and parks the DAC at once, with no clock edge. Its release is taken
through two falling edges. The clock must run whenever RST_N is high, because a stopped loop drives
VOUT to its limit within about 50 us.

## Modes

| Mode | Set by | Frame | Outputs |
|---|---|---|---|
| Counted, 1,024 cycles | osr 01 or 11, run low | 1,025 periods, 97.6 codes a second | CODE clamped at 1023, VALID for one period |
| Counted, 256 cycles | osr 00, run low | 257 periods, 389 codes a second | CODE clamped at 255 |
| Counted, 64 cycles | osr 10, run low | 65 periods, 1,538 codes a second | CODE clamped at 63 |
| Free-running | run high | the reset stays open | BITSTREAM carries every decision; VALID low; CODE holds the last counted frame |
| Power-down | pd high | none | the reset closed, the DAC parked, the OTA without bias; VALID low; CODE held |

A change of osr, or a rise of run, takes effect at the next frame. When run falls, the reset closes
at the next falling edge and a counted frame begins. RST_N and pd act at once, with no clock edge,
and each release is taken through two falling edges. After RST_N rises the reset opens at the third
falling edge. After pd falls it stays closed for the wake-up hold of 16 periods more, and opens at
the 19th falling edge, 180 us after the release, so that WE is back at VREF before a frame
integrates (see Power-down). The ones density of the free-running bitstream is
(I_in + 10 nA) / 20 nA.

The modes bench (benches/modes.sp) runs them on transistors at tt in one deck. It starts from an
operating point with pd high at +5 nA, lowers pd, converts the first 64-cycle frame after the
wake-up hold, and then runs 200 free-running decisions at the same current. Run with `signoff sim
signoff/roustat.toml modes --corner tt` on the extracted blocks of commit 47a0f25 before it was
committed (7.1 CPU-minutes); the CI run at 47a0f25 printed the same:

| Figure | Limit | tt |
|---|---|---|
| First 64-cycle code after power-down at +5 nA (ideal 48), error (counts) | +-1 | 48, 0 |
| Ones density of 200 free-running decisions at +5 nA (ideal 0.75), error | +-0.01 | 0.7500, 0 |

![Free-running ones density against input current, model at tt with the transistor point](plots/density.png)

The model's curve comes from `make sweep` (200 decisions a current in 0.05 nA steps, at the tt
characterisation) and the point from the modes bench.

## Power-down

pd cuts the OTA's bias current alone: a switch in the bias block opens the OTA's bias stack and a
pull-up holds the OTA's bias line at VDD. The bias diode and the DAC's reference chain run on,
because the DAC's cascode loop takes up to about 126 ms to restart at ss_cold once its reference has
stopped. The sequencer parks both DAC halves on DUMP and closes the reset. In power-down WE's only
path is the cell, so it drifts towards VREF + I x 100 MOhm with a 10 ms time constant: 1.6 V at
+10 nA, and to the junction clamp near 0 V at -10 nA. On waking the OTA must move up to 100 pC back
through the double layer.

The wake bench (benches/wake.sp) starts from an operating point with pd high at +10 nA and at
-10 nA, with the reset closed and no clock, lowers pd at 100 us and prints the time until WE is
back within 1 mV of VREF; the wake-up time is the larger of the two. It also prints the analog
core's supply current with pd high, averaged over the transient before pd falls. That is the analog
core's current with the clock stopped. Each figure is from `signoff sim signoff/roustat.toml wake
--corner X` on the extracted blocks of commit 47a0f25 before it was committed (about 0.3
CPU-minutes a corner); the CI run at 47a0f25 printed the same wake_time and pd_current figures:

| Corner | Wake-up at +10 / -10 nA (us) | Wake-up time (us), limit 120 | WE at the start, +10 / -10 nA (V) | Analog core current, pd high, clock stopped (nA), limit 500 |
|---|---|---|---|---|
| tt | 53.2 / 34.3 | 53.2 | 1.596 / -0.127 | 270.7 |
| ss_cold | 45.8 / 34.7 | 45.8 | 1.598 / -0.132 | 269.3 |
| ff_hot | 53.8 / 33.8 | 53.8 | 1.490 / 0.001 | 318.7 |

The sequencer's wake-up hold of 180 us covers the wake_time row's limit of 120 us with 60 us to
spare, and the slowest corner's 53.8 us more than three times over. The current includes
the 100 nA that the bench's reference source draws from the supply into the iref pin.

The power bench adds a window with pd high, the clock running and the sequencer's gate netlist on
transistors, for the whole IP's power-down power (see Results).

## Start-up

The DAC's cascode bias is a loop: vcp is pulled down by a stack whose gate is nmidd, and nmidd is
fed through a cascode that vcp drives. Without help the DAC stays at zero current after power-up at
every corner (doc/failures/dac-startup-stuck.md). A start-up device (xmstart, an NMOS of w=0.42 l=1
from pmid to nmidd with its gate on vcp) carries the sink reference's current around its cascode
while vcp sits near VDD, and is off once the loop runs. It draws nothing from the supply.

The startup bench ramps the supply from 0 V in 10 us with the bench reference applied and no
clock, holds the reset closed and steers the source half to WE and the sink half to DUMP, each on
its own meter. Before the transient an operating point of the same deck at full supply gives each
half's reference. The bench prints the time after the ramp until each half is within 0.1 % of its
reference and WE within 1 mV of VREF. A half whose reference is not within 1 % of 10 nA, or whose
current spreads by more than 0.02 % of its reference over 20 ms to 25 ms, counts as never settled,
and the spread is a row of its own (startup_drift). Both decks that use this arithmetic include one
fragment, benches/include/startup_settling.spice. Fed a source half of 10 nA (1 - 0.009 exp(-t / 100
ms)), the arithmetic reads settle_ms = 24.99 and a spread of 0.036 % (tests/startup.test); the
arithmetic used before read 9.55 ms for the same tail. At tt the bench read references of 9.9986
and 9.9952 nA, a spread of 3.4e-7 %, and 1.76 ms (`signoff sim signoff/roustat.toml startup
--corner tt`, 1.4 CPU-minutes, before the macro's commit).

| Corner | Start-up time (ms) | Run |
|---|---|---|
| tt / ss_cold / ff_hot | 1.76 / 1.96 / 1.81 | startup row of the CI run |
| ss, 0 C, 1.62 V, res and cap low | 1.96 | make crossings |
| ff, 70 C, 1.62 V, res and cap high | 1.90 | make crossings |
| sf, 0 C, 1.62 V | 1.86 | make crossings |
| fs, 70 C, 1.62 V | 1.96 | make crossings |

The sink half settles last at every corner. With the bench reference off the bench reads the
whole run, 24.99 ms (doc/failures/startup-reference-off.md). RST_N should be released only after
the start-up time, 2 ms at most, which is a fifth of one 1,024-cycle frame.

## Results

The figures below come from the clean-clone run of `.ci/run` at commit 0a0db50, pinned to two cores,
which met every row of every configuration (see README for its verdicts). In the Netlist column,
macro is the merged extraction of roustat_core with its top-level wiring, and leaves are the five
blocks' own extractions (the DAC and the bias merged) with ideal wires between them, for the decks
that need a meter between the DAC and WE or the loop break at the OTA's inverting input. The
roustat configuration's table marks most rows "on the schematic" because its locked rows name no
cell, while the cells.spice of each whole-circuit run holds the macro's extraction alone (read in
the conv9 run folders of that run). The inl and agreement rows take the model, which is
characterised at each corner from the same netlists. The mismatch rows give the range of 30
fixed-seed samples at each corner. The noise is an estimate from .noise with the DAC held in each
state, because ngspice has no periodic noise analysis and its devices are silent in transient.

| Figure | Limit | tt | ss_cold | ff_hot | Netlist |
|---|---|---|---|---|---|
| Codes at +5 nA / -5 nA, 256 cycles (ideal 192 / 64) | +-6 counts | 192 / 64 | 192 / 64 | 192 / 65 | macro (conv5) |
| Codes at +9 nA / -9 nA, 256 cycles (ideal 243.2 / 12.8) | | 243 / 13 | 243 / 13 | 243 / 13 | macro (conv9) |
| Gain error (%FS) | +-2 | -0.17 | -0.17 | -0.17 | macro (conv9) |
| Offset error (%FS) | +-2 | 0.00 | 0.00 | 0.00 | macro (conv9) |
| Input current noise, 0.1 Hz to 100 Hz, source / sink half on WE (pA rms) | 10 (stretch 4) | 0.43 / 0.53 | 0.42 / 0.52 | 0.44 / 0.54 | macro (noise) |
| Electrode potential error under mismatch (mV) | +-10 | -1.22 to 1.41 | -1.28 to 1.37 | -1.16 to 1.47 | leaves (mismatch, with the meter between the DAC and WE) |
| Offset error under mismatch (%FS) | +-2 | -0.16 to 0.17 | -0.16 to 0.18 | -0.15 to 0.16 | leaves (mismatch) |
| Gain error under mismatch (%FS) | +-2 | -0.24 to 0.40 | -0.09 to 0.58 | -0.36 to 0.22 | leaves (mismatch) |
| Loop phase margin with Cint, cell and real loads (deg) | 55 min | 124.1 | 125.9 | 121.6 | leaves (pm, loop break at the OTA's inverting input) |
| Start-up time after a supply ramp (ms) | 10 max | 1.76 | 1.96 | 1.81 | leaves (startup, a meter on each DAC half) |
| Zero-input error at 70 C (pA) | +-20 (stretch) | -0.51 | -0.07 | -1.02 | leaves (zero) |
| Supply power of the whole IP, sequencer included (uW) | 30 max | 19.82 | | | macro and the sequencer's gate netlist (power) |
| Analog core power during conversion (uW) | | 19.64 | 17.36 | 22.07 | macro (conv5) |
| INL of the 1,024-cycle code over -9 nA to +9 nA (LSB) | 2 max | | 0.60 | 0.73 | model, characterised on the leaves and the macro's steering deck |
| Model minus transistors at +5 nA / -5 nA, 256 cycles (counts) | +-2 | 0 / +1 | 0 / 0 | 0 / 0 | model and macro (conv5) |
| Sequencer testbench failures (Verilator), outputs unknown after reset (Icarus) | 0, 0 | 0, 0 | | | RTL |
| Routed sequencer: setup / hold slack, slow and fast corners, 5% derate (ns) | 0 min | 2996.1 / 0.123 | | | flow |
| Routed sequencer: routing and antenna violations | 0 | 0 | | | flow |
| Wake-up time after pd falls, +-10 nA (us) | 120 max (project) | 53.1 | 46.1 | 53.9 | macro (wake) |
| Analog core current, pd high, clock stopped (nA) | 500 max (project) | 270.7 | 269.3 | 318.7 | macro (wake) |
| Whole-IP power, pd high, clock running (uW) | 1.5 max (project) | 1.04 | | | macro and the sequencer's gate netlist (power) |
| First 64-cycle code after power-down at +5 nA, error (counts) | +-1 (project) | 0 | | | macro (modes) |
| Free-running density error over 200 decisions at +5 nA | +-0.01 (project) | -0.005 | | | macro (modes) |
| Spread of either DAC half over 20 to 25 ms after the ramp (%) | 0.02 max (project) | 3.4e-7 | 3.3e-7 | 4.5e-7 | leaves (startup) |
| Macro: loop phase margin from the VREF response (deg) | 55 min | 125.1 | 126.9 | 122.5 | macro (pm of roustat_core) |
| Macro: net charge per DAC transition at WE (fC) | +-0.2 (project) | 0.109 | 0.089 | 0.134 | macro (core_steering) |
| Comparator: trip point under mismatch, 30 samples (mV) | +-20 (project) | -11.36 to 5.76 | | | the comparator's extraction (comparator_mismatch) |

Against the run of commit 53f0879, with three blocks drawn and the DAC's cascodes unscaled, the
gain error at ff_hot went from -0.61 to -0.17 %FS, the offset error at ff_hot from -0.20 to 0.00
%FS and the zero-input error at ff_hot from -16.8 to -1.0 pA, because the sink half no longer runs
0.3 % strong. The ideal codes at +-5 nA are whole numbers, so a small error can move a code by one
either way. On the leaves at +5 nA and ss_cold the transistors read 191 (VOUT 60 mV below VREF at
the frame's last rising edge, 0.6 count of residue) and the model 192. On the macro the transistors
read 192 there, and 65 at -5 nA and ff_hot, where the model reads 65 as well.

The power bench runs the whole IP at tt and 1.8 V with the flow's synthesized netlist of the
sequencer (274 kit cells, 59 of them flip-flops) on transistors in place of d_cosim, driven by the
bench clock through one kit clock buffer, with osr 00 and run low. It averages the supply current
over the reset period and the first 10 DAC periods of a frame at +5 nA (15 us to 125 us). The
analog core and its boundary cells took 19.62 uW and the sequencer with its clock buffer 0.175 uW.
The window was 40 DAC periods until commit 2240ad4, and the shorter one read 19.792 uW against
19.80 uW at the same circuits. It leaves out the rest of the frame, whose counter activity is the
same as in the window, and the frame's end, where the code register loads once a frame. Its post
script fails the run unless the gate-level sequencer opens the reset at the third falling edge after
RST_N rises (25 us), as the RTL does, and SNK is high for about three quarters of the window.

The same deck then raises pd at 130 us, in the 11th DAC period, with the clock and the gate netlist
running, and averages the supply over the two clock periods from 135 us to 155 us: 1.035 uW for the
whole IP, of which PD19.62 uW in the analog core and PD0.175 uW in the sequencer and its clock
buffer (pd_power row, limit 1.5 uW). The post script fails the run unless the reset stays closed and
both DAC halves parked there. The window begins 5 us after pd rises, while the comparator's
decisions on the stopped loop still settle. A run whose window lay 10 to 40 us after pd read 0.880
uW (the failure note on the power bench's wake-up hold), so the figure is on the high side of the
steady state. The analog core alone draws 270 nA with the clock stopped (see Power-down).

The gate netlist's wake-up hold has no reset of its own, and the operating point leaves it set. The
deck starts it empty through initial conditions on its latches, in place of the 18 clock periods
with RST_N low that the sequencer's rule of use asks for after power-up. Those initial conditions
doubled the simulation's cost, to about 28 CPU-minutes, and switches that hold the same latch nodes
and open 2 ns into the run now start it empty at about 15 CPU-minutes with the same figures
(doc/failures/power-bench-wake-hold.md). The figures are from the power row of the CI run at
47a0f25, and the switches' run is `signoff sim signoff/roustat.toml power --corner tt` after it.

The clean-clone runs planted eight faults in copies of the project. In the run of 0a0db50 seven were caught and the build of bias_dac_mirror_source failed. That fault now stands in the bias configuration, where `signoff run signoff/bias.toml --only faults` caught it (doc/failures/bias-fault-macro-build.md):

| Fault | Patch | Caught by |
|---|---|---|
| The bias mirror's DAC reference drawn as a second diode, in the schematic and the layout | tests/faults/bias_dac_mirror_diode.patch | dac_reference row of the bias configuration, at every corner |
| The source of the bias mirror's DAC reference on a wrong net, in the schematic and the layout | tests/faults/bias_dac_mirror_source.patch | dac_reference row of the bias configuration, at every corner (-52.7 %) |
| One DAC period too many in every frame | tests/faults/seq_extra_dac_period.patch | sequencer testbench |
| osr not loaded while the sequencer is held in reset | tests/faults/seq_osr_not_loaded.patch | sequencer testbench |
| CODE cleared where the reset opens | tests/faults/seq_code_cleared_at_open.patch | sequencer testbench |
| RST_N released through one falling edge instead of two | tests/faults/seq_release_second_edge.patch | sequencer testbench |
| One top-plate strap of Cint starting a row too high | tests/faults/cint_strap_short.patch | LVS of the cint configuration |
| The SRC drive line of the macro drawn across the DAC's pcom strap | tests/faults/core_src_over_pcom.patch | steering_charge row of the roustat_core configuration, at every corner |

Each bias fault patches circuits/bias.spice and layout/bias.tcl together, and its build remakes the
bias GDS and its merged netlist in the copy, and both are judged in the bias configuration. Inside
the macro the patched source is a well piece joined to vdd by its label alone, which the macro's LVS
refuses (doc/failures/bias-fault-macro-build.md). The macro's fault patches
layout/roustat_core.tcl, and its build remakes the macro and its merged netlist. LVS of
each faulty copy still matches its own schematic.

## Drawn blocks

Every analog block is drawn. Each is one Magic Tcl script in layout/ on the kit's device
generators, wired with straight metal and no router, built by `make gds`, and has a configuration of
its own with its row judged on its extracted netlist, with the other blocks as schematics. The
schematics of drawn blocks carry no wire estimates, which the extraction replaces, so in these
configurations the other blocks are simulated without wiring. The whole-circuit rows of the
roustat configuration simulate the macro or the five extractions, as the results table names. The
DAC's and the bias's extractions are merged before simulation (dummies dropped, parallel fingers
joined with m and mult), and LVS matches the merged netlists against the schematics device for
device. Figures are from the CI run at commit 0a0db50 that the results name.

| Block | Layout script | Area (um2) | DRC errors | LVS | Row of its configuration | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|---|---|
| OTA | layout/ota.tcl | 9,435 | 0 | match | phase margin (deg), 55 min | 124.7 | 126.5 | 122.2 |
| DAC | layout/dac.tcl | 96,426 | 0 | match, merged | gain error of its halves (%FS), +-2 | +0.03 | +0.20 | -0.12 |
| DAC | | | | | sink half less source half (nA), +-0.01 | -0.0034 | -0.0026 | -0.0038 |
| Cint | layout/cint.tcl | 2,349 | 0 | match | swing margin at 1.62 V (mV), 0 min | 188.7 | 201.8 | 172.2 |
| Comparator | layout/comparator.tcl | 1,468 | 0 | match | trip point against VREF (mV), +-20 | -0.53 | -0.53 | +0.48 |
| Bias mirror | layout/bias.tcl | 36,660 | 0 | match, merged | DAC reference against the bench reference (%), +-0.3 | -0.06 | -0.18 | +0.04 |

Each of these configurations read SIGNOFF PASS in that run. The cells.spice of every run on the
leaves holds the OTA, Cint and the comparator as Magic extracted them and the DAC and the bias as
merged from their extractions.

- The OTA's input pair is two rows of lvt fingers in one n-well tied to the tail, with its 16 units
  in ABBA order and dummy fingers at both ends. The bias and sink banks place the foldp and foldn
  units in shared rows, so both sinks have one centroid.
- The DAC's PMOS units (ten reference, four sink reference, the source half and the cascode bias)
  form one common-centroid array, and its NMOS units another, each with dummy rows at both ends.
  Each unit is split between two mirrored rows, and the series nodes of units of one group are tied
  by one metal-2 track each. The reference cascode is ten fingers and the sink reference's cascodes
  four each, beside their own branches, so that every stack runs at the halves' drain voltage
  (doc/failures/dac-cascode-scaling.md). The extraction holds 743 devices, 248 after the merge.
- Cint is a 3 x 3 array of 0.25 pF MIM units, eight used and one dummy whose plates are both on VSS.
  The extraction adds 98 fF from WE to VOUT, about 5% of Cint, in parallel with it.
- The comparator's input pair is two units a side in ABBA order with a dummy at each end, and its
  latch and reset devices are mirror-symmetric about the same axis as the pair, so that da and db
  see the same wiring. The transistors sit under the 2 pF balance capacitor (four 15.8 um MIM
  units), whose bottom plate on VSS shields them. The drain capacitors and the kickback dummies keep
  their schematic values. The first drawing tripped at -2.5 mV at tt from uneven couplings of the
  two sides (doc/failures/comparator-layout-offset.md). The extraction adds about 105 fF from inn
  to VSS, so VREF carries about 2.1 pF.
- The bias mirror's diode and DAC reference units share one array in the order dummy, A, tap, B,
  B, tap, A, dummy, and the OTA bias stack sits beside it. The extraction holds 122 devices, 42
  after the merge.
- In the integrator_swing bench VOUT stays between 0.474 V and 0.613 V at 1.62 V. The first decision
  of a frame is taken on the reset integrator and can steer the wrong way for one period, which
  gives the larger excursion of about 110 mV below VREF at +10 nA.

![OTA layout](plots/ota_layout.png)
![DAC layout](plots/dac_layout.png)
![Cint layout](plots/cint_layout.png)
![Comparator layout, MIM plates shown as outlines](plots/comparator_layout.png)
![Bias mirror layout](plots/bias_layout.png)

The plots are drawn by `$PYTHON_EXE scripts/layout_png.py` from the GDS that `make gds` writes.

The drawn DAC puts a net charge of 0.096 fC a transition into WE at tt, 0.083 fC at ss_cold and
0.125 fC at ff_hot (dac_block q_fc in the dac configuration), against 0.2 fC in the INL budget. WE
and the common nodes of the steering pairs are wired on metal-3 straps above the device rows, away
from the switch drives. The figure was 0.055 fC to 0.075 fC before the start-up device was drawn,
because an accidental 0.3 fF from the snk drive bus to the vcn bus used to cancel about 0.04 fC. We
did not redraw that coupling on purpose (doc/failures/dac-cascode-scaling.md). The first drawing of
the DAC read 0.32 fC to 0.52 fC (the failure note on the DAC's drive coupling has every attempt).

## The analog core as one macro

roustat_core is drawn as one cell by layout/roustat_core.tcl, which places the five drawn blocks as
they are drawn and the kit's logic cells of the boundary in one short row with the kit's tap cells,
and wires them with straight metal and no router. Magic writes the macro's GDS and its LEF
(build/layout/roustat_core.lef, every pin on its metal and the rest as obstructions), and `make
layout` builds both with the blocks. The configuration signoff/roustat_core.toml signs it off on
its own extraction, merged as the DAC's is.

Floorplan:
- The DAC lies along the bottom edge. Above it sit the bias mirror, the OTA turned by 90 degrees,
  Cint upside down and the comparator turned by 90 degrees above Cint.
- The kit row (six buf_2, one inv_2 and a tap cell at each end) sits above the DAC's output end, so
  that SRC and SNK enter the DAC's switch buses there. Every other way into the DAC's channel
  crosses its bias drops or its pcom, WE and ncom straps.
- WE runs on one layer from the DAC's WE strap past the OTA's inverting input and Cint's top plate
  to its pin on the top edge, with VSS shield lines on both sides. VOUT runs the same way from the
  OTA to Cint and the comparator.
- VDD and VSS form a ring that every block taps. The ring is open at the top edge, where WE and VOUT
  leave with their shields.

| Figure | Value | Run |
|---|---|---|
| Box | 941.0 x 197.0 um, 185,377 um2 | `signoff run signoff/roustat_core.toml --only drc,lvs,pex,lef`, and the CI run of 0a0db50 |
| Five blocks' sum, from their GDS boxes | 146,337 um2 (1.27 times, against 1.3 at most) | same |
| DRC (the kit's KLayout deck and Magic's full rules) | 0 errors | same |
| LVS against circuits/roustat_core.spice with the leaves' schematics | match | same |
| LEF check | pass | same |
| Devices, flat extraction / merged | 1,115 / 385 (15 / 14 of them MIM units) | `make core-merged` |
| Extracted wiring capacitance | 9,666 fF | same signoff run |
| Build: Magic / extraction / the drawn checks | 147 s / 24 s / 128 s of CPU | same |

| Pin | Side | Notes |
|---|---|---|
| vdd, vss | ring | vss is drawn in two labelled pieces, one each side of WE, which the level above joins |
| vref | top | two labelled pieces, one each side of WE, which the level above joins |
| we, vout | top | each between VSS shield lines |
| dump, iref | edge | |
| phi1, rst, src, snk, pd | kit row | each into its kit buffer |
| comp | kit row | the comparator's decision through its buffer |

![Analog core macro](plots/roustat_core.png)

The plot is drawn by `$PYTHON_EXE scripts/layout_png.py` from build/layout/roustat_core.gds.

### Coupling of the drive nets

`make coupling` reads the flat extraction and writes doc/coupling.md, the capacitance from every
drive net to WE, VOUT, pcom and ncom. Summed over every drive net it is 0.078 fF to WE, 0.407 fF to
VOUT, 0.075 fF to pcom and 0.076 fF to ncom. These are the blocks' own couplings: the DAC alone
gives 0.025 fF from SRC to pcom and Cint alone 0.224 fF from RST to VOUT, so the top-level wiring
adds at most 0.0003 fF to WE, none to pcom and ncom and about 0.01 fF to VOUT. The pd buffer's line
runs 0.024 fF from ib_dac behind a VSS line (4.4 fF without it). The two drive lines SRC and SNK
run side by side into the DAC with 17.6 fF between them, which reaches no quiet net.

### Rows on the macro

| Row | Limit | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|---|
| phase_margin, from H = v(we) / v(vref) (deg) | 55 min | 125.11 | 126.93 | 122.47 | CI run of 0a0db50 |
| steering_charge, net charge per DAC transition at WE (fC) | +-0.2 (project) | 0.109 | 0.089 | 0.134 | same |

The pm bench drives the vref pin with an AC source through the reference's 1 kOhm and reads the
closed-loop response H = v(we) / v(vref), with the DC-only inductor between the vout and we pins.
The loop gain is T = H / (1 - H), read where |T| = 1. On the leaves the same method reads 1.33 to
1.46 degrees above their Middlebrook loop break at every corner (doc/pm_methods.md, from `make
pm-methods`). Above a few MHz |T| read this way rises through 1 again, so only its first fall is
read.

The steering bench holds WE and DUMP at VREF through meters, leaves the reset open and PHI1 idle,
and steps SRC and SNK through their kit buffers twice each way. The DAC alone reads 0.095 fC at tt
(dac_block). Split by direction, the macro's charge at tt is -0.202 fC to the source and 0.420 fC to
the sink (model_params at tt before the commit), and the model takes both (see Model and INL). A
run of the same bench before the commit, on the macro then drawn, read 0.113 / 0.092 / 0.138 fC.

The planted fault core_src_over_pcom (tests/faults/core_src_over_pcom.patch) redraws the SRC drive
line across the DAC's pcom strap. It raises the SRC to pcom coupling from 0.025 fF to 0.564 fF, and
the steering bench on the faulty copy read 0.410 / 0.401 / 0.406 fC at tt / ss_cold / ff_hot in the
CI run of 0a0db50, so the row fails at all three corners and the faults check passed.

### Departures from the floorplan's routing rules

The drive topology forced by the DAC's switch end leaves four departures, each drawn on purpose and
each in doc/failures/core-drive-topology.md and the notes beside it:
- pd crosses iref once, on metal4 over the metal2 pin line. pd switches only at power-down, not
  during a conversion.
- VREF is in two pieces, and so is VSS. The east piece of VREF crosses the RSTB, comparator decision
  and PHI1 lines once each, at right angles.
- WE under the OTA and VOUT over it both end on Cint, which closes the OTA's VSS end off from the
  ring, so one VSS bridge on metal3 crosses under VOUT's drop into Cint.
- Both rings are open at the top edge.

## Model and INL

The real-number model (model/roustat_model.sv, doc/model.md) is the loop written as its equations
around the sequencer's own RTL, so model and circuit share one frame. Its parameters come from four
short decks per corner on the same netlists as the transistor rows (scripts/characterise.tcl): the
DAC halves and their slope against WE, the charge of each transition, the OTA's offset, gain, gm and
output range, Cint, the leakage into WE, the charge of a reset opening and the comparator's offset.
The characterisation takes about a minute of one core at each corner.

| Parameter, from the inl bench of the CI run | ss_cold | ff_hot |
|---|---|---|
| Source / sink half (nA) | 9.982 / 9.979 | 10.014 / 10.010 |
| Charge into WE towards the source / the sink (fC) | -0.074 / +0.239 | -0.337 / +0.579 |
| OTA gm (uS), DC gain (dB), offset (mV) | 68.9, 72.5, -0.04 | 62.6, 70.7, +0.08 |
| Cint (pF) | 2.37 | 1.85 |
| Leakage into WE (fA) | -0.6 | -133 |
| Charge of a reset opening (fC) | -0.71 | -2.22 |
| INL with the steering charge / without it (LSB) | 0.60 / 0.61 | 0.72 / 0.53 |

`make sweep` records the code against current over +-10.5 nA in eighth-LSB steps at the three
corners (doc/sweep.md, made at commit 47a0f25 with the circuits of that commit, before it was committed). The worst endpoint INL over +-9 nA was 0.73 LSB at
tt, 0.68 at ss_cold and 0.69 at ff_hot, against 0.53 to 0.61 LSB with the steering charge set to
zero. No code was missing. The code is not strictly monotonic: about 500 steps of each corner's
sweep read one code less than the step before, which is the residue pattern of the incremental loop
with the double layer's lag. The code reaches 1023 from about +9.96 to +9.99 nA, and VOUT reaches the
OTA's output limit (where its gain has fallen 6 dB) from about +10.04 nA and below about -10.19 nA,
where WE moves by up to 40 mV at +10.5 nA. The same record holds the model's 64-cycle and 256-cycle
codes at tt, which clamp at 63 and 255, and the free-running density plotted under Modes.

![INL against code, 1,024 cycles](plots/inl.png)
![Code error against current, 1,024 cycles](plots/sweep.png)

Both plots are drawn from the sweep's tables in build/sweep/ by scripts/plot_inl.py and
scripts/plot_sweep.py, which `make sweep` runs. The second shows each code against the ideal
N (I_in + 10 nA) / 20 nA, clamped at 0 and 1023, so its slope is the gain error at the corner.
The ticks at the bottom mark the currents where VOUT sat
at its limit in the frame, and the shaded band is the inl row's range.

The INL budget's steering line assumed about 1,000 transitions in a mid-scale 1,024-cycle code.
The loop settles into the pattern 0110 there, about 400 transitions, so the charge costs about half
of what the budget assumed.

## 1,024-cycle frames against the model

The 10-bit code's frame is converted on transistors outside CI by `make frame1024`: one frame at
+9 nA and one at -9 nA on the extracted core at ff_hot, side by side with the characterisation of
that corner, then the model at the same currents with the characterised and with the nominal
parameters (doc/frame1024.md). The transistor frames and the characterisation ran at commit
38721a7, in 28 min 53 s beside `make crossings`. The residues were read again from the same traces
and the model was run at commit 2389f51, whose circuits are the same.

| Current | Ideal code | Extracted transistors | Model, ff_hot parameters | Model, nominal parameters |
|---|---|---|---|---|
| +9 nA | 972.8 | 972 | 972 | 972 |
| -9 nA | 51.2 | 52 | 52 | 52 |
| +9 nA, residue against the transistors' 0.5614 V (mV) | | | +1.2 | -38.6 |
| -9 nA, residue against the transistors' 0.6275 V (mV) | | | -12.0 | +49.7 |

With the DAC's halves balanced, the gain error at ff_hot is -0.17 %FS over these two codes, under
one count at each end, so both parameter sets give the transistors' codes and the codes alone cannot
tell them apart. The residue (VOUT at the frame's last rising edge, 100 mV a count on 2 pF) can. The
characterised model lies 13.2 mV from the transistors over both currents (0.13 count) and the
nominal one 88.3 mV, so the characterised parameters are the closer set. We did not split the
nominal set's error among its parameters.

## Sequencer

The sequencer's testbench (benches/seq/seq_tb.sv, doc/sequencer.md) runs the sequencer around the
model in Verilator: 30 counted frames of every length (osr 00, 01, 10 and 11) and three
free-running stretches, with RST_N and pd pulled in mid-frame, together and apart, and osr changed
in mid-frame. It counts a failure for every frame that does not hold exactly N DAC periods, every
move of RST, SRC or SNK off a falling edge, every DAC state that does not follow the decision of the
rising edge before, every CODE that is not the frame's count of ones clamped at N - 1 or that moves
outside the frame's end, every VALID outside the reset period, and every reset that does not open at
the third falling edge after RST_N rises or the 19th after pd falls. It is built twice, the second
time with the comparator tripping 1 mV above VREF, so that frames reach the clamps at 63, 255 and
1023. An Icarus reset test runs the sequencer alone from the simulator's unknown state and checks
every output. Four sequencer faults are planted as patches on copies: osr not loaded while held in
reset, CODE cleared where the reset opens, RST_N released through one edge, and one DAC period too
many. Each is caught by the sequencer bench (doc/sequencer.md has the failures each printed).

The flow (flow/) runs the kit's OpenROAD-flow-scripts on sky130_fd_sc_hd with the slow
(ss_100C_1v60) and fast (ff_n40C_1v95) Liberty corners and a 5% derate. Every register loads on a
falling edge of the 10 us clock, so the setup slack of 2996.1 ns is set by the port budgets of the
SDC (2 us of output delay), and the hold slack of 0.123 ns is at the fast corner. Synthesis gives
274 cells, 59 of them flip-flops, and the routed block has 1,397 instances (935 fill and 129 tap
cells) on 3,810 um2 (`make flow` on the tree of commit 47a0f25 before it was committed). No Magic
or KLayout DRC was run on its GDS. The flow's own routing DRC and antenna checks found nothing.

## Conversion plot

The figure below shows a run of the typ bench at tt on the schematic, with the circuits of commit
5a7f42a, after the DAC's parallel units were merged into kit devices with m and mult (code 192). It is drawn by
`python3 scripts/plot_conversion.py` from the trace that the bench writes (conv.dat) and the decisions
that `tclsh scripts/conv_post.tcl -decisions` reads from it.

![256-cycle conversion at +5 nA, tt](plots/typ_conversion.png)

## Blocks

Block figures from the block benches. The OTA, integrator and pm rows were run as
`signoff sim signoff/roustat.toml BENCH --corner CORNER` on the schematic when the block was first
committed. The dac_block, comparator_block and bias_block rows are from the drawn blocks' own
configurations in the CI run at commit f2e8b37. The pm plateau is from the pm bench before it took
the real bias, DAC and comparator loads, which moved it by less than 0.1 dB at tt.

| Bench | Figure | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| ota_block | gm (uS) | 66.8 | 69.9 | 62.0 |
| ota_block | DC gain at VOUT = 0.6 V (dB) | 72.4 | 72.8 | 72.0 |
| ota_block | supply current (uA) | 10.58 | 10.51 | 10.64 |
| integrator_block | double-layer time constant (us) | 2.74 | 2.64 | 2.89 |
| integrator_block | charge released at reset opening (fC) | -1.10 | -0.69 | -1.62 |
| pm | loop gain plateau above 1 MHz (dB) | -4.9 | -4.4 | -5.7 |
| dac_block, drawn | source half (nA) | 9.9986 | 9.9815 | 10.0135 |
| dac_block, drawn | sink half (nA) | 9.9952 | 9.9789 | 10.0097 |
| dac_block, drawn | net charge per transition, pair average (fC) | 0.096 | 0.083 | 0.125 |
| dac_block, drawn | noise of the half on WE, 0.1 Hz to 100 Hz (pA rms) | 0.37 to 0.47 | 0.36 to 0.46 | 0.38 to 0.48 |
| dac_block, drawn | power of the DAC with its reference (uW) | 0.32 | 0.28 | 0.44 |
| bias_block, drawn | power, reference and OTA bias (uW) | 1.08 | 0.96 | 1.20 |
| comparator_block, drawn | wrong decisions at 1 mV and more | 0 | 0 | 0 |
| comparator_block, drawn | decision delay at 1 mV (ns) | 14.9 | 181.0 | 6.1 |
| comparator_block, drawn | power with its clock and output buffers (uW) | 0.070 | 0.054 | 0.103 |

Mismatch at the block level, with fixed seeds on the drawn blocks' extractions at tt, run before
the macro's commit:

| Block | Figure | Samples | Range | Sigma | Run |
|---|---|---|---|---|---|
| OTA | VOUT offset in the loop of the pm bench (mV) | 30 | -1.22 to 1.41 | 0.68 | `signoff sim signoff/ota.toml ota_pm --corner tt --samples 30` |
| DAC | source half (nA) | 10 | 9.976 to 10.024 | 0.014 (0.14 %) | `signoff sim signoff/dac.toml dac_block --corner tt --samples 10` |
| DAC | sink half (nA) | 10 | 9.969 to 10.019 | 0.015 (0.15 %) | same |
| DAC | sink half less source half (nA) | 10 | -0.045 to 0.031 | 0.024 | same |
| Comparator | trip point against VREF (mV), row mismatch_offset, +-20 | 30 | -11.36 to 5.76, mean -1.11 | 4.06 | `signoff sim signoff/comparator.toml comparator_mismatch --corner tt --samples 30` |

The comparator's mismatch bench bisects the input in 12 fixed steps between 570 mV and 630 mV,
each step one decision after a priming decision at 0.5 V, and its 30 samples take 3.6 CPU-minutes.
Its trip point depends on the previous decision by about 1.6 mV at tt with no mismatch (-0.87 mV
after 0.5 V, -0.11 mV after 0.7 V), so the bench keeps one priming level. The DAC's halves differ by
up to 0.045 nA under mismatch, against 0.01 nA in the nominal half_difference row, and the offset and
gain rows under mismatch of the whole converter hold that spread.

Each transition of a DAC half carries 0.19 fC to 0.51 fC, and the two directions cancel in pairs to
the averages above. Only the transitions that park and unpark the DAC at a frame's ends stay
uncancelled. The budget for the net charge is 0.2 fC a transition.

## Runs outside CI

These runs are not part of `make test`. The first two are on the schematic, between commits f49bdb6
and f24d341, which have the same circuits, sequencer and conversion bench. The 1,024-cycle frames
and the crossings have sections of their own.

| Run | Command | Result |
|---|---|---|
| Overload at tt, +10.5 nA frame then 0 nA frame | `signoff sim signoff/roustat.toml overload --corner tt` | the overloaded frame read 255 with VOUT down to 0.110 V and WE 4.2 mV off VREF, and the next frame read 128 (ideal 128) |
| RST_N low in mid-conversion at tt | `signoff sim signoff/roustat.toml reset_mid --corner tt` | the next whole frame read 192 at +5 nA (ideal 192) |
| One 256-cycle conversion at +5 nA, tt, all five blocks extracted (commit 38721a7) | `make typ` | code 192 (ideal 192), core power 19.68 uW, 8 min 30 s wall and 506 s of CPU beside make crossings |

### Crossings

`make crossings` runs every block bench, pm, noise, mismatch (30 samples), zero, startup and conv9
through benches/crossings.toml at four corners that pair the supply, the temperature and the
passives apart from the process. It was last run on the circuits of commit 38721a7, with all five
analog blocks extracted (the DAC and the bias merged), and doc/crossings.md holds every figure it
printed. Every row held at every crossing.

| Figure | ss, 0 C, 1.62 V, res and cap low | ff, 70 C, 1.62 V, res and cap high | sf, 0 C, 1.62 V | fs, 70 C, 1.62 V |
|---|---|---|---|---|
| conv9 codes at +9 nA / -9 nA (ideal 243.2 / 12.8) | 243 / 13 | 243 / 13 | 243 / 13 | 243 / 13 |
| Gain / offset error (%FS) | -0.17 / 0.00 | -0.17 / 0.00 | -0.17 / 0.00 | -0.17 / 0.00 |
| VOUT range over both frames (V) | 0.496 to 0.697 | 0.517 to 0.673 | 0.508 to 0.692 | 0.506 to 0.683 |
| Phase margin (deg) | 125.5 | 121.6 | 125.8 | 121.4 |
| Input noise, source / sink half on WE (pA rms) | 0.42 / 0.52 | 0.44 / 0.54 | 0.42 / 0.52 | 0.44 / 0.53 |
| Electrode error under mismatch (mV) | -1.02 to 1.42 | -0.98 to 1.43 | -1.04 to 1.41 | -0.97 to 1.44 |
| Gain error under mismatch (%FS) | -0.07 to 0.51 | -0.17 to 0.34 | -0.07 to 0.51 | -0.16 to 0.34 |
| Zero-input error at 70 C (pA) | -0.07 | -0.08 | 0.02 | -0.17 |
| DAC halves, i_snk - i_src (nA) | -0.0026 | -0.0023 | -0.0025 | -0.0023 |
| DAC reference of the drawn bias against the bench reference (%) | -0.18 | -0.13 | -0.16 | -0.15 |
| Start-up time (ms) | 1.96 | 1.90 | 1.86 | 1.96 |
| OTA gm (uS) | 69.6 | 61.4 | 69.5 | 61.5 |
| Double-layer time constant (us) | 2.71 | 2.83 | 2.70 | 2.85 |
| Comparator offset (mV), wrong decisions, decision delay at 1 mV (ns) | -0.43, 0, 159 | -0.53, 0, 29 | -0.33, 0, 273 | -0.43, 0, 23 |

The VOUT range comes from the conv9 traces of that run, read with the Tcl frame reader
(scripts/convcode.tcl). VOUT fell at most 104 mV below VREF, at the first crossing, which is the one
that the excursion budget of about 220 mV of the 300 mV available is drawn up for.

The conversion decks run at reltol 1e-3, while every other bench runs at 1e-4. conv9 at ss_cold and
ff_hot with `--at conv_reltol=1e-4` (the second half of `make crossings`, same circuits) gave codes
243 / 13 at both corners, the same as the CI run at 1e-3.

### Simulation time

Merging each group of parallel DAC and bias units into one stack of kit devices with m and mult
took the simulated device count of the five blocks from 794 to 394, and a 256-cycle conversion at tt
on the schematic from 11 min 34 s to 4 min 52 s of one core, with the same code (the failure note on
conversion simulation time has both runs). The drawn DAC's extraction keeps every finger and dummy
(now 743 devices), and `make dac-merged` merges it back to the schematic's count (now 248) before
simulation. That cut a 300 us slice of the typ bench at tt from 198 s to 67 s of ngspice with the
same core power to five digits (the failure note on the DAC's extracted device count). The drawn
comparator and bias added no measurable time. doc/ci_time.md holds a profile of one conversion
frame, the order in which signoff starts its runs, and the CI run pinned to two cores.

## Reference current source

The bench reference must have an output impedance of 100 GOhm or more. The iref diode sits at 0.62 V
to 0.68 V, so a source impedance returned to VDD adds current to both DAC halves. In the dac_block
bench at ff_hot (`--at rshunt=1g` against the default 100 GOhm), a 1 GOhm shunt raised the source
half from 10.017 nA to 10.151 nA and the sink half from 10.044 nA to 10.179 nA, both by 1.34%. This
moved the gain estimate from -0.30 %FS to -1.62 %FS.

## Error budget

The budget's shares against what the benches measured. Offset and gain are in % of full scale for a
256-cycle code, taken at the worst corner or sample. Mismatch, zero, noise, conv9, power and the
drawn blocks' figures are from the CI run at commit f2e8b37 on the fully extracted core, the others
from the block benches on the schematic.

| Offset source | Share (%FS) | Measured (%FS) | Run |
|---|---|---|---|
| DAC imbalance, with the electrode error driving 100 MOhm, under mismatch | 0.65 | 0.14 | mismatch, 90 samples |
| Electrode error alone (1.52 mV into 100 MOhm is 15.2 pA) | 0.25 | 0.08 | mismatch, 90 samples |
| Leakage into WE at 70 C | 0.1 | 0.005 (about 1 pA) | zero at ff_hot |
| Steering charge (0.125 fC a transition on the drawn DAC, 26 transitions) and reset release (2.2 fC) | 0.05 | 0.011 | dac_block in the dac configuration, inl characterisation at ff_hot |
| Whole offset error, quantization included | 2.0 | 0.00 | conv9 at every corner |

| Gain source | Share (%FS) | Measured (%FS) | Run |
|---|---|---|---|
| DAC average against the reference, under mismatch | 0.6 | 0.51 | mismatch at ss_cold, 30 samples |
| Bench reference through 100 GOhm | 0.02 | 0.013 (from 1.34% at 1 GOhm) | dac_block at ff_hot |
| DAC output resistance, WE against DUMP | 0.1 | 0.001 per 20 mV | dac_block |
| Whole gain error, quantization included | 2.0 | 0.17 | conv9 at every corner |

| Noise source, 0.1 Hz to 100 Hz | Share (pA rms) | Measured (pA rms) | Run |
|---|---|---|---|
| DAC half on WE with its reference and bias mirrors | 5.8 | 0.36 to 0.48 | dac_block, drawn DAC |
| Whole input current noise, OTA and cell included | 5.9 | 0.54 | noise at ff_hot |

| Power at tt, 1.8 V | Budget (uW) | Measured (uW) | Run |
|---|---|---|---|
| OTA | 14.4 | 19.0 (10.58 uA) | ota_block |
| Bias mirror, reference included | 1.5 | 1.08 | bias_block, drawn bias |
| DAC with its reference | 0.5 | 0.32 | dac_block, drawn DAC |
| Comparator, latch and kit buffers | 0.5 | 0.07 | comparator_block, drawn comparator |
| Sequencer with its clock buffer | 2 | 0.13 | power bench |
| Analog core as a whole | 16.9 | 19.68 | power bench |
| Whole IP | 18.9 | 19.81 | power bench |

The OTA is 4.6 uW over its share, because the lvt PMOS pair reaches a gm/Id of only 19 to 21 per
volt and the cascode branches need 1 uA each to keep the gm above 60 uS at ff and 70 C. The
sequencer takes far less than its share, so the whole IP stays 10 uW under the limit of 30 uW.

The gain under mismatch at ss_cold uses most of the gain share (0.51 of 0.6 %FS). Its systematic
part is +0.20 %FS at ss_cold in the drawn DAC's dac_block, where the bias mirror's DAC reference
(-0.18 % at that corner, the same on its schematic and its extraction) adds to the DAC's own
mirrors. The bias row holds the reference to
half of the share.

| INL source, 1,024-cycle code over +-9 nA | Share (LSB) | Measured (LSB) | Run |
|---|---|---|---|
| Residue pattern of the loop with the double layer's lag | 0.65 | 0.53 to 0.61 | inl, steering charge set to zero |
| Steering charge, 0.2 fC a transition | 1.0 | -0.02 to 0.19 (difference of the two INL figures) | inl |
| Whole INL | 2.0 | 0.72 | inl at ff_hot |

## Not measured yet

- The macro departs from its floorplan's routing rules in four places, each drawn on purpose (see
  The analog core as one macro). pd crosses iref once, and a VSS bridge crosses under VOUT.
- The tree after b58d54d has had no clean-clone run. b58d54d had one on eight cores, not pinned to two.
- scripts/coupling.tcl has no test of its own.
- In the five block configurations the other blocks are schematics, which carry no wire estimates
  once their block is drawn. The whole-circuit rows simulate every block's extraction.
- Of the drawn blocks' own configurations only the comparator has a mismatch row. The OTA's and
  the DAC's block mismatch was run once outside CI (see Blocks).
- The modes are checked on transistors at tt alone (the modes bench); the other corners of the
  modes rest on the sequencer bench and the model. The wake bench runs at every corner.
- The power-down power with the clock running was run at tt only, as the power row is.
- The overload and reset_mid runs were not rerun on the drawn core.
- The routed sequencer's GDS had no Magic or KLayout DRC. The power bench uses its synthesized
  netlist, without the clock tree and the wires of the routed block.
- The power window covers the reset period and ten DAC periods, and leaves out the rest of the
  frame and its end, where the code register loads.
