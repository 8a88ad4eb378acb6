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

Every figure is from the schematic: transistors with junction areas and estimated wire loads, no
extracted layout yet. All come from one run of `make test` (`signoff run`) on a clean clone at
commit f24d341, except the last three lines, which come from `make typ`, the reset_mid bench and
the overload bench, run between commits f49bdb6 and f24d341 with the same circuits and bench. The datasheet lists the crossing runs. The mismatch rows give the range of 30 fixed-seed samples at each corner.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| Code error at +5 nA / -5 nA, 256 cycles (counts) | +-6 | 0 / 0 | 0 / 0 | 0 / 0 | met (function_typ, function) |
| Codes at +9 nA / -9 nA, 256 cycles (ideal 243.2 / 12.8) | | 243 / 13 | 243 / 13 | 242 / 13 | |
| Gain error (%FS) | +-2 | -0.17 | -0.17 | -0.61 | met on the schematic; extraction open |
| Offset error (%FS) | +-2 | 0.00 | 0.00 | -0.20 | met on the schematic; extraction open |
| Input current noise 0.1 Hz to 100 Hz, .noise estimate, worse DAC state (pA rms) | 10 (stretch 4) | 0.53 | 0.52 | 0.54 | met, stretch met |
| Electrode potential error under mismatch (mV) | +-10 | -1.70 to 0.99 | -1.77 to 0.95 | -1.64 to 1.04 | met |
| Offset error under mismatch (%FS) | +-2 | -0.15 to 0.07 | -0.14 to 0.09 | -0.17 to 0.04 | met |
| Gain error under mismatch (%FS) | +-2 | -0.43 to 0.13 | -0.25 to 0.34 | -0.60 to -0.08 | met |
| OTA loop phase margin (deg) | 55 min | 124.7 | 126.4 | 122.1 | met |
| Supply power at 1.8 V (uW) | 30 max | 19.6 (analog core only) | | | open: the sequencer is not in the figure |
| Zero-input error at 70 C (pA) | +-20 (stretch) | -11.4 | -7.5 | -16.7 | stretch met |
| INL of the model, 1,024 cycles (LSB) | 2 max | | | | open: no model yet |
| Model against extracted transistors (counts) | +-2 | | | | open: no model or layout yet |
| Sequencer outputs unknown after reset, Icarus | 0 | 0 | | | met |
| Sequencer self-checking bench, OpenROAD slack and routing | | | | | open: not built yet |
| `make typ`: code at +5 nA, ideal 192 | | 192 | | | |
| reset_mid: code of the frame after RST_N in mid-conversion, ideal 192 | | 192 | | | |
| overload: code of the 0 nA frame after a +10.5 nA frame, ideal 128 | | 128 | | | |

The last line of `signoff run` was `SIGNOFF OPEN`. Only `SIGNOFF PASS` is signed off.

## Set-up and use

Two commands do all the work on a fresh machine of this kind:

```
make typ     # one 256-cycle conversion at +5 nA, tt corner, on transistors; prints the code and the ideal 192
make test    # the Tcl test suite, then the whole sign-off; what CI runs
```

`make typ` takes about 12 minutes and `make test` about 32 minutes on 8 cores. A 256-cycle
conversion on transistors takes about 12 minutes of one core, four times the plan's budget, because
the DAC's long-channel stacks hold about 640 transistors. On a 2-core machine `make test` would
take well over an hour. CI runs
`.ci/run`, which installs the Debian packages it uses (make, tcl) and then calls `make test`.

The project needs these tools, which the machine image provides:

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off command. It runs every bench at every corner and holds each figure to the specification. Only its last line `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending` |
| ngspice 45 with XSPICE d_cosim | transistor-level simulation, with the sequencer running in Icarus inside the same run |
| Icarus Verilog 13 | the sequencer under d_cosim and its reset test |
| Tcl 8.6 with tcltest | code extraction from the conversion traces and its tests |
| sky130A under `$PDK_ROOT` | device models and the sky130_fd_sc_hd standard cells (simulated as transistors) |
| Python 3 with matplotlib (from PyPI) | only scripts/plot_conversion.py, which draws the datasheet's plot from a conversion trace. CI does not use it |

## Project layout

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block (ota, cint, dac, comparator, bias) and roustat_core.spice, which wires them with kit cells at the logic boundary |
| rtl/ | roustat_seq.sv, the sequencer |
| benches/ | ngspice decks for the specification's rows, blocks/ for block characterisation, seq/ for the Icarus reset test |
| scripts/ | Tcl code extraction from the conversion traces |
| signoff/ | roustat.toml, the copied limits and the pending list |
| tests/ | tcltest files, cases/ with the synthetic trace generator |
| doc/ | datasheet, design review table, failure notes |

## Status

The datasheet (doc/datasheet.md) sets each measured error against its share of the budget, and
doc/design_review.rst keeps the review of the plan with the test or run that covers each finding.

The whole converter runs on transistors with the sequencer in the loop. The blocks are not drawn
yet, and the real-number model, the sequencer's self-checking bench and its OpenROAD flow do not
exist yet, so the rows that need them stand open in `signoff/pending` with their reasons. The
planted faults are not built yet either. `signoff/pending` is the one list of what is not met or
not built, and `make test` prints it.
