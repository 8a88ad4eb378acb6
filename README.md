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
                                                                                              |
  CLK 100 kHz, RST_N, OSR --> sequencer (SystemVerilog) --> PHI1, RST, SRC, SNK (kit buffers) +
                                                        --> CODE[9:0], VALID, BITSTREAM
```

## Results

The OTA, the DAC and Cint are drawn, and every whole-circuit row below simulates their extracted
netlists with the bias mirror, the comparator and the kit's logic cells as schematics. The figures
come from one clean-clone run of `.ci/run` (`make test`) at commit 30ba2fb, except the last line,
from the typ bench at tt on the schematic with the circuits of commit 5a7f42a, before the blocks
were drawn. The mismatch rows give the range of
30 fixed-seed samples at each corner. A second clean-clone run at commit 415a622, after changes to
the Makefile, the frame reader and the DAC layout script that leave every circuit and layout
geometry as it was, printed the same row figures and verdicts in 35 minutes. doc/datasheet.md names
the run of every other figure.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| Code error at +5 nA / -5 nA, 256 cycles (counts) | +-6 | 0 / 0 | -1 / +1 | 0 / 0 | met (function_typ, function) |
| Codes at +9 nA / -9 nA, 256 cycles (ideal 243.2 / 12.8) | | 243 / 13 | 243 / 13 | 242 / 13 | |
| Gain error (%FS) | +-2 | -0.17 | -0.17 | -0.61 | met on the extracted core |
| Offset error (%FS) | +-2 | 0.00 | 0.00 | -0.20 | met on the extracted core |
| Input current noise 0.1 Hz to 100 Hz, .noise estimate, worse DAC state (pA rms) | 10 (stretch 4) | 0.53 | 0.52 | 0.54 | met, stretch met |
| Electrode potential error under mismatch (mV) | +-10 | -0.96 to 1.47 | -1.02 to 1.42 | -0.89 to 1.52 | met |
| Offset error under mismatch (%FS) | +-2 | -0.20 to 0.10 | -0.19 to 0.13 | -0.21 to 0.07 | met |
| Gain error under mismatch (%FS) | +-2 | -0.34 to 0.15 | -0.16 to 0.36 | -0.51 to -0.06 | met |
| Loop phase margin (deg) | 55 min | 124.4 | 126.1 | 121.9 | met |
| Zero-input error at 70 C (pA) | +-20 (stretch) | -11.4 | -7.5 | -16.8 | stretch met |
| Supply power at 1.8 V (uW) | 30 max | 19.7 (analog core only) | | | open: no power bench with the synthesized sequencer |
| INL of the model, 1,024 cycles (LSB) | 2 max | | | | open: no model yet |
| Model against extracted transistors (counts) | +-2 | | | | open: no model yet |
| Sequencer outputs unknown after reset, Icarus | 0 | 0 | | | met |
| Sequencer self-checking bench, OpenROAD slack and routing | | | | | open: not built yet |
| OTA drawn: phase margin (deg), ota configuration | 55 min | 124.9 | 126.5 | 122.4 | met, DRC 0, LVS match, 9,435 um2 |
| DAC drawn: gain error of its halves (%FS), dac configuration | +-2 | -0.12 | +0.08 | -0.30 | met, DRC 0, LVS match, 94,152 um2 |
| Cint drawn: swing margin at 1.62 V (mV), cint configuration | 0 min | 191.0 | 204.5 | 173.9 | met, DRC 0, LVS match, 2,349 um2 |
| Planted faults: bias mirror as a diode (gain under mismatch), broken Cint strap (LVS) | caught | | | | both caught |
| typ bench on the schematic: code at +5 nA, ideal 192 | | 192 | | | |

The last lines of the four `signoff run`s were `SIGNOFF OPEN` for roustat and `SIGNOFF PASS` for ota, cint and dac. Only `SIGNOFF PASS` is signed off.

## Set-up and use

Two commands do all the set-up and work on a fresh machine of this kind:

```
make typ     # one 256-cycle conversion at +5 nA, tt corner, on the extracted core; prints the code and the ideal 192
make test    # the Tcl tests, the layouts, then signoff run on every configuration in signoff/; what CI runs
```

Other targets:

| Target | What it does | Time on 8 cores |
|---|---|---|
| `make layout` | draws the OTA, the DAC and Cint with Magic (build/layout/) and runs signoff on their three configurations: DRC, LVS, extraction and each block's own row | about 3 minutes |
| `make crossings` | every block bench and the short whole-circuit benches at four crossings of supply, temperature and passives, then conv9 at reltol 1e-4; writes doc/crossings.md | about 25 minutes (on the schematic) |
| `make gds` | the three layouts alone | seconds |

`make test` took 36 minutes on 8 cores (doc/ci_time.md, with the estimate for 2 cores). `make typ`
simulates one frame of the extracted core, and the CI run's two-frame conversions took up to
29 minutes of one core, so it takes about a quarter of an hour. CI runs
`.ci/run`, which installs the Debian packages it uses (make, tcl), checks the tools of the image and
then calls `make test`. `make model` and `make sweep` do not exist yet (see below).

The project needs these tools, which the machine image provides:

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off command. It runs every bench at every corner, DRC, LVS and extraction of the drawn blocks, and the planted faults, and holds each figure to the specification. Only its last line `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending` |
| ngspice 45 with XSPICE d_cosim | transistor-level simulation, with the sequencer running in Icarus inside the same run |
| Icarus Verilog 13 | the sequencer under d_cosim and its reset test |
| Magic 8.3 with the sky130A tech files | the layout scripts in layout/ |
| Tcl 8.6 with tcltest | code extraction from the conversion traces, the crossings table and their tests |
| sky130A under `$PDK_ROOT` | device models, device generators and the sky130_fd_sc_hd standard cells (simulated as transistors) |
| Python 3 with matplotlib (from PyPI) | only scripts/plot_conversion.py, which draws the datasheet's conversion plot. CI does not use it |
| KLayout's Python module (`$PYTHON_EXE`) | only scripts/layout_png.py, which draws the layout plots. CI does not use it |

## Project layout

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block (ota, cint, dac, comparator, bias) and roustat_core.spice, which wires them with kit cells at the logic boundary |
| layout/ | one Magic Tcl script a drawn block (ota, dac, cint) |
| rtl/ | roustat_seq.sv, the sequencer |
| benches/ | ngspice decks for the specification's rows, blocks/ for block characterisation, seq/ for the Icarus reset test, crossings.toml for the crossings |
| scripts/ | Tcl code extraction and crossings table, the plot scripts |
| signoff/ | roustat.toml (the whole converter), ota.toml, dac.toml and cint.toml (the drawn blocks), the copied limits and the pending list |
| tests/ | tcltest files, cases/ with the synthetic trace generator, faults/ with the planted faults |
| doc/ | datasheet, design review table, crossings, CI time, failure notes, plots |

## Status

The datasheet (doc/datasheet.md) sets each measured error against its share of the budget, and
doc/design_review.rst keeps every review finding with the test or run that covers it.

The whole converter runs on transistors with the sequencer in the loop, on the extracted OTA, DAC and
Cint. Two faults are planted: a bias-mirror slip in the circuit, which the gain row under mismatch
catches, and a broken top-plate strap in the Cint layout, which LVS catches. Not built yet: the
real-number model with make model and make sweep (so the inl and agreement rows are open), the
sequencer's self-checking bench and its OpenROAD flow, the power bench with the synthesized
sequencer, and the planted faults of the model and the logic. The drawn DAC puts more charge into
WE per transition than the INL budget allows, and its extraction keeps every drawn device. Each of
these stands in `signoff/pending` with its reason, the one list of what is not met or not built,
and `make test` prints it.
