# Roustat

Roustat is a current-input, first-order incremental delta-sigma converter for amperometric
neurotransmitter sensing, as one analog IP block on SKY130. It holds a working electrode (WE) at
0.6 V and converts the electrode's redox current, over +-10 nA, into a 10-bit code. Each code takes
1,024 cycles of a 100 kHz clock, which gives 19.5 pA per LSB and 98 conversions a second. Low noise
drives every choice in the design.

A folded-cascode OTA with a weak-inversion PMOS input pair holds WE at VREF and integrates the
electrode current on a 2 pF MIM capacitor. A StrongARM comparator decides at every rising clock edge
whether the integrator output lies below VREF, and the decision steers a 10 nA current DAC for one
clock period. The DAC sinks charge from WE after a 1 and sources charge after a 0. Its unused half
is steered to a dump node at VREF, never switched off. A SystemVerilog sequencer resets the
integrator, times the DAC and counts the ones of each frame into the code.

Three modes are set at the pins: the conversion length (64, 256 or 1,024 cycles, codes clamped at
63, 255 and 1023), a free-running loop whose bitstream carries every decision, and power-down, which
cuts the OTA's bias while the DAC's reference runs on and holds the first frame until WE is back at
VREF.

## Block diagram

```
               Randles cell (bench)                    +------ Cint (cap_mim_m3_1) ------+
  VREF 0.6 V --[100M || 100p || I_test]--[10k]-- WE ---+--- reset T-switch (RST) --------+
                                                 |     |                                  |
                                                 |     +--(-) OTA ------------------------+-- VOUT
                                                 |   VREF--(+)                                |
                                                 |                                            |
                                   SRC/SNK ---> DAC (10 nA source, 10 nA sink)   VOUT --(+) StrongARM --> SR latch --> COMP
                                                 |  unused half -> DUMP = VREF   VREF --(-)   ^ PHI1
  IREF 100 nA --> bias mirror --> OTA bias, DAC reference (100 nA)                            |
                      ^ PD (kit buffer, cuts the OTA bias alone)                              |
  CLK 100 kHz, RST_N,                                                                         |
  OSR[1:0], RUN, PD --> sequencer (SystemVerilog) --> PHI1, RST, SRC, SNK (kit buffers) ------+
                                                  --> CODE[9:0], VALID, BITSTREAM
```

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 V to 1.98 V |
| vref | input | 0.6 V electrode potential |
| we | analog | working electrode, held at VREF |
| dump | analog | return of the DAC half that is not on WE, tied to VREF |
| iref | input | 100 nA reference current |
| clk | input | 100 kHz clock |
| rst_n | input | low closes the integrator's reset and parks the DAC at once, and clears CODE |
| osr[1:0] | input | 00: 256 cycles, 01: 1,024, 10: 64, 11: 1,024; taken at the next frame |
| run | input | high: free-running loop from the next frame, VALID low, CODE held |
| pd | input | high: power-down, asynchronous; the OTA loses its bias, the DAC is parked, the reset closed. After pd falls the first frame opens 180 us later |
| code[9:0] | output | count of the last counted frame |
| valid | output | high for one clock period after a counted frame |
| bitstream | output | the decision applied in each DAC period |
| vout | analog | integrator output, for observation |

## Results

Every analog block is drawn, and the analog core is drawn as one macro (roustat_core) that places
them with the kit's logic cells of the boundary. The whole-circuit rows whose decks include
roustat_core simulate the macro's merged extraction, with its top-level wiring. The rows that need
a meter between the DAC and WE (mismatch, zero, startup) and the locked phase-margin row simulate the
five blocks' own extractions with ideal wires between them. The Netlist column of the datasheet's
results table names the netlist of every row. The figures come from the clean-clone run of
`.ci/run` (`make test`) at commit 0a0db50, pinned to two cores. The mismatch rows give the range of
30 fixed-seed samples at each corner.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| Code error at +5 nA / -5 nA, 256 cycles (counts) | +-6 | 0 / 0 | 0 / 0 | 0 / +1 | met (function_typ, function) |
| Codes at +9 nA / -9 nA, 256 cycles (ideal 243.2 / 12.8) | | 243 / 13 | 243 / 13 | 243 / 13 | |
| Gain error (%FS) | +-2 | -0.17 | -0.17 | -0.17 | met |
| Offset error (%FS) | +-2 | 0.00 | 0.00 | 0.00 | met |
| Input current noise 0.1 Hz to 100 Hz, .noise estimate, worse DAC state (pA rms) | 10 (stretch 4) | 0.53 | 0.52 | 0.54 | met, stretch met |
| Electrode potential error under mismatch (mV) | +-10 | -1.22 to 1.41 | -1.28 to 1.37 | -1.16 to 1.47 | met |
| Offset error under mismatch (%FS) | +-2 | -0.16 to 0.17 | -0.16 to 0.18 | -0.15 to 0.16 | met |
| Gain error under mismatch (%FS) | +-2 | -0.24 to 0.40 | -0.09 to 0.58 | -0.36 to 0.22 | met |
| Loop phase margin, leaves (deg) | 55 min | 124.1 | 125.9 | 121.6 | met |
| Start-up time after a supply ramp (ms) | 10 max | 1.76 | 1.96 | 1.81 | met |
| Spread of a DAC half over 20 to 25 ms after the ramp (%) | 0.02 max (project) | 3.4e-7 | 3.3e-7 | 4.5e-7 | met |
| Zero-input error at 70 C (pA) | +-20 (stretch) | -0.51 | -0.07 | -1.02 | stretch met |
| Supply power at 1.8 V, sequencer's gate netlist included (uW) | 30 max | 19.82 | | | met |
| INL of the model, 1,024 cycles, -9 nA to +9 nA (LSB) | 2 max | | 0.60 | 0.73 | met |
| Model minus extracted transistors at +5 nA / -5 nA, 256 cycles (counts) | +-2 | 0 / +1 | 0 / 0 | 0 / 0 | met (agreement) |
| Sequencer self-checking bench, failures (Verilator) | 0 | 0 | | | met |
| Sequencer outputs unknown after reset (Icarus) | 0 | 0 | | | met |
| Routed sequencer, setup / hold slack over slow and fast corners, 5% derate (ns) | 0 min | 2996.1 / 0.123 | | | met |
| Routed sequencer, routing and antenna violations | 0 | 0 | | | met |
| Wake-up time after pd falls, +-10 nA, WE within 1 mV (us) | 120 max (project) | 53.1 | 46.1 | 53.9 | met |
| Analog core current with pd high, clock stopped (nA) | 500 max (project) | 270.7 | 269.3 | 318.7 | met |
| Whole-IP power with pd high, clock and gate netlist running (uW) | 1.5 max (project) | 1.04 | | | met |
| First 64-cycle code after power-down at +5 nA, error (counts) | +-1 (project) | 0 | | | met |
| Ones density of 200 free-running decisions at +5 nA, error | +-0.01 (project) | -0.005 | | | met |
| Macro: loop phase margin from the VREF response (deg), roustat_core configuration | 55 min | 125.1 | 126.9 | 122.5 | met, DRC 0, LVS match, LEF pass, 185,377 um2 |
| Macro: net charge per DAC transition at WE (fC), roustat_core configuration | +-0.2 (project) | 0.109 | 0.089 | 0.134 | met |
| OTA drawn: phase margin (deg), ota configuration | 55 min | 124.7 | 126.5 | 122.2 | met, DRC 0, LVS match, 9,435 um2 |
| DAC drawn: gain error of its halves (%FS), dac configuration | +-2 | +0.03 | +0.20 | -0.12 | met, DRC 0, LVS match, 96,426 um2 |
| DAC drawn: sink half less source half (nA), dac configuration | +-0.01 | -0.0034 | -0.0026 | -0.0038 | met |
| Cint drawn: swing margin at 1.62 V (mV), cint configuration | 0 min | 188.7 | 201.8 | 172.2 | met, DRC 0, LVS match, 2,349 um2 |
| Comparator drawn: trip point against VREF (mV), comparator configuration | +-20 | -0.53 | -0.53 | +0.48 | met, DRC 0, LVS match, 1,468 um2 |
| Comparator drawn: trip point under mismatch, 30 samples (mV) | +-20 (project) | -11.36 to 5.76 | | | met |
| Bias drawn: DAC reference against the bench reference (%), bias configuration | +-0.3 | -0.06 | -0.18 | +0.04 | met, DRC 0, LVS match, 36,660 um2 |
| Planted faults: bias DAC mirror as a diode, broken Cint strap, SRC drawn across the DAC's pcom strap, four sequencer faults | caught | | | | caught |
| Planted fault: bias DAC mirror source on a wrong net | caught | | | | its build failed in that run as an inl fault; moved to the bias configuration since, where its dac_reference row caught it (-52.7 %, `signoff run signoff/bias.toml --only faults`) |

That run met every row of every configuration and read SIGNOFF PASS for ota, cint, dac, comparator,
bias and roustat_core in 82 min 46 s on two cores. It read SIGNOFF FAIL for roustat, because the
build of one fault also remade the macro, whose extraction stopped on LVS
(doc/failures/bias-fault-macro-build.md). A clean-clone run of the next commit on all eight cores
(30 min 38 s) met every row again and read SIGNOFF PASS on the six other configurations, and that
fault gave no value there either, so it now stands in the bias configuration, which catches it. The
tree as it is now has not had a clean-clone run, pinned or not. Only `SIGNOFF PASS` is signed off.

## Set-up and use

Two commands do all the set-up and work on a fresh machine of this kind:

```
make typ     # one 256-cycle conversion at +5 nA, tt corner, on the macro's extraction; prints the code and the ideal 192
make test    # the Tcl tests, the layouts, the sequencer's netlist, then signoff run on every configuration in signoff/; what CI runs
```

Other targets, with their run times on this 8-core machine:

| Target | What it does | Time |
|---|---|---|
| `make layout` | draws the OTA, the DAC, Cint, the comparator and the bias mirror with Magic (build/layout/), then the analog core as one macro with its LEF, merges the DAC's, the bias's and the macro's extractions, and runs signoff on the six configurations: DRC, LVS, extraction, LEF and each one's own rows | about 15 minutes (not timed whole) |
| `make coupling`, `make pm-methods` | the macro's drive-net coupling table (doc/coupling.md); both phase-margin methods on the leaves at three corners (doc/pm_methods.md) | seconds; 51 s on two cores |
| `make model` | characterises the blocks at tt through `signoff sim` and prints the real-number model's 1,024-, 256- and 64-cycle codes at seven currents from -10.5 nA to +10.5 nA, and the ones of 200 free-running decisions | about 1.5 minutes (not timed again with the modes) |
| `make sweep` | the model's code against current at tt, ss_cold and ff_hot over +-10.5 nA in eighth-LSB steps, with the characterisation at each corner, the 64- and 256-cycle codes and the free-running density at tt, and the modes bench at tt when its run is missing; writes doc/sweep.md and the plots inl.png, sweep.png and density.png | 6 min 20 s with matplotlib's install and the modes bench's run already made; the modes bench adds about 7 minutes |
| `make crossings` | every block bench, the short whole-circuit benches and startup at four crossings of supply, temperature and passives, then conv9 at reltol 1e-4; writes doc/crossings.md | 42 min 54 s, beside make frame1024 |
| `make frame1024` | 1,024-cycle frames at +9 nA and -9 nA on the extracted core at ff_hot with the characterisation of that corner, then the model at the same currents with the characterised and the nominal parameters; writes doc/frame1024.md | 28 min 53 s, beside make crossings |
| `make seq`, `make flow` | the sequencer's Verilator testbench with the Icarus reset test, and its OpenROAD flow | 16 s, 136 s |
| `make gds`, `make core`, `make dac-merged`, `make bias-merged`, `make core-merged`, `make power-netlist` | the five layouts, the macro's GDS and LEF (147 s of Magic), the merged DAC, bias and macro netlists, the sequencer's gate netlist as kit subcircuits | seconds each, except the macro |

`make test` took 82 min 46 s (155 CPU-minutes) at commit 0a0db50, with the macro, in a clean clone pinned to two cores (doc/ci_time.md, with every
bench's run time). `make typ` simulates one frame on the macro's merged extraction and took 6.5 CPU-minutes
(387 s, `signoff sim` of typ at tt with the macro listed, beside other runs). CI runs `.ci/run`, which installs the Debian packages it uses (make, tcl), checks
the tools of the image and then calls `make test`.

The project needs these tools, which the machine image provides:

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off command. It runs every bench at every corner, DRC, LVS and extraction of the drawn blocks, and the planted faults, and holds each figure to the specification. Only its last line `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending` |
| ngspice 45 with XSPICE d_cosim | transistor-level simulation, with the sequencer running in Icarus inside the same run |
| Icarus Verilog 13 | the sequencer under d_cosim and its reset test |
| Verilator 5.046 | the real-number model, its sweep, and the sequencer's self-checking testbench |
| OpenROAD-flow-scripts in `$FLOW_HOME` (Yosys, OpenROAD) | the sequencer's flow on sky130_fd_sc_hd and its synthesized netlist for the power bench |
| Magic 8.3 with the sky130A tech files | the layout scripts in layout/ and the extractions of the DAC and the bias mirror |
| Tcl 8.6 with tcltest | code extraction, characterisation, INL, netlist conversion, the crossings table and their tests |
| sky130A under `$PDK_ROOT` | device models, device generators and the sky130_fd_sc_hd standard cells (simulated as transistors) |
| Python 3 with matplotlib (from PyPI) | scripts/plot_conversion.py and scripts/plot_inl.py, the datasheet's plots (`make sweep` installs it in a venv under build/). CI does not use it |
| KLayout's Python module (`$PYTHON_EXE`) | only scripts/layout_png.py, which draws the layout plots. CI does not use it |

## Project layout

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block (ota, cint, dac, comparator, bias) and roustat_core.spice, which wires them with kit cells at the logic boundary |
| layout/ | one Magic Tcl script a drawn block (ota, dac, cint, comparator, bias), roustat_core.tcl for the analog core as one macro with its LEF, and draw.tcl with the shared drawing helpers |
| rtl/ | roustat_seq.sv, the sequencer |
| model/ | the real-number model, its nominal parameters and its conversion testbench |
| flow/ | the sequencer's OpenROAD configuration, SDC and run script |
| benches/ | ngspice decks for the specification's rows, blocks/ for block characterisation, seq/ for the sequencer's Verilator testbench and Icarus reset test, crossings.toml for the crossings, frame1024.toml for the 1,024-cycle frames |
| scripts/ | Tcl code extraction, characterisation, INL, the model's runs and the frame1024 record, the merge of the extracted DAC, bias and macro, the macro's coupling table, the phase-margin method comparison, the gate netlist conversion, the crossings table, the plot scripts |
| signoff/ | roustat.toml (the whole converter), roustat_core.toml (the analog core as one macro), ota.toml, dac.toml, cint.toml, comparator.toml and bias.toml (the drawn blocks), the copied limits and the pending list |
| tests/ | tcltest files, cases/ with their inputs, faults/ with the planted faults |
| doc/ | datasheet, design review table, model and sequencer notes, sweep, crossings, frame1024, CI time, failure notes, plots |

## Status

The datasheet (doc/datasheet.md) sets each measured error against its share of the budget, and
doc/design_review.rst keeps every review finding with the test or run that covers it.

Every row of the converter's configuration was met in the last CI run. The whole converter runs on transistors with the sequencer in the loop, on the extracted
netlists of all five analog blocks. The DAC's cascodes are scaled with their branch currents, which
brings its halves within 0.004 nA of each other, and a start-up device takes the DAC out of the
zero-current state that its cascode bias has after a supply ramp. The real-number model is
characterised from the same netlists at each corner, and `make frame1024` holds it to 1,024-cycle
frames of the transistors at ff_hot. Four faults are planted, and each is caught: the bias mirror's
DAC reference drawn as a diode (the bias configuration's dac_reference row), its source on a wrong
net (the same row, judged on the bias alone), a sequencer frame one DAC period too long (the sequencer's testbench)
and a broken top-plate strap in the Cint layout (LVS). Three more sequencer faults (osr not loaded
in reset, CODE cleared where the reset opens, RST_N released through one edge) are caught by the
sequencer's testbench. The crossings were run on the fully extracted core. The three modes
(conversion length, free-running bitstream and power-down) are built: the sequencer and its bench,
power-down in the bias block with its redrawn layout, the wake bench at every corner, the modes
bench at tt, a power-down window in the power bench, and the model's lengths and free-running
mode. The analog core is drawn as one macro
(layout/roustat_core.tcl, 185,377 um2 with its LEF), signed off in its own configuration with its
phase margin, its steering charge and a planted layout fault, and every whole-circuit deck that
includes roustat_core simulates its merged extraction. `signoff/pending` is empty.
