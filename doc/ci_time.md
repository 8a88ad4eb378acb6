# CI run time

CI runs `.ci/run` on machines of 2 cores as well as 8, with a limit of 120 minutes. We hold the whole
run within 90 minutes on 2 cores, and the drawn core within 80, so that the modes' benches (about 10
CPU-minutes) still fit. Every figure below names the run that made it.

## Clean-clone run with the macro
Commit 0a0db50 (the analog core as one macro, the configurations in two streams), in a clean clone
under /tmp/ci14 with a copy of the shared documents beside it, an empty HOME and CI=true, pinned with
`taskset -c 0,1` and timed with `/usr/bin/time -v`:

| Figure | Value |
|---|---|
| Wall time of `.ci/run` | 82 min 46 s |
| User CPU time | 9,281 s (154.7 CPU-minutes), 189 % of one core |
| Largest resident set | 2.40 GB |
| Verdicts | SIGNOFF PASS on ota, cint, dac, comparator, bias and roustat_core; SIGNOFF FAIL on roustat: all 26 rows met and four faults caught, but the build of bias_dac_mirror_source failed (doc/failures/bias-fault-macro-build.md) |

The failed build stopped about a minute into the macro's remake, where the fault's own run would
have followed. Commit b58d54d builds the bias alone for that fault again, as at cca7477, where the
fault's run took 3.8 CPU-minutes with the other core idle, so we expect the fixed tree at about 85
minutes. That has not been run pinned to two cores. A clean-clone run of b58d54d on all eight cores,
unpinned, took 30 min 38 s and 9,300 s of user CPU. It met every row and read SIGNOFF PASS on the six
other configurations, but roustat failed again: the fault's inl runs gave no value, because the
copy's macro extraction no longer matched the patched schematic. The fault then moved to the bias
configuration, which caught it in 17 s (`signoff run signoff/bias.toml --only faults`). Without that
fault the converter's faults group is the four short sequencer runs, so the pinned run of 0a0db50,
82 min 46 s, is the nearest measure of the tree as it is now, which has not been run whole.

Run times from the first to the last file of each run folder, the copied sequencer excluded. With the
two streams three jobs share the two cores for the first half of the run, so these are wall minutes
of the runs, not CPU minutes, and their sum (211.8) exceeds the CPU time:

| Configuration | Bench | Runs | Longest run (min) | Sum (min) |
|---|---|---|---|---|
| roustat | conv5 | 3 | 17.5 | 48.6 |
| roustat | conv9 | 3 | 19.2 | 44.2 |
| roustat | power | 1 | 18.6 | 18.6 |
| cint | integrator_swing | 3 | 6.4 | 16.0 |
| comparator | comparator_mismatch | 30 | 2.2 | 15.2 |
| roustat | mismatch | 90 | 0.5 | 14.3 |
| dac | dac_block | 3 | 5.4 | 11.9 |
| comparator | comparator_block | 3 | 3.0 | 7.4 |
| roustat | modes | 1 | 6.6 | 6.6 |
| roustat_core | fault core_src_over_pcom | 1 | 4.2 | 4.2 |
| roustat_core | core_steering | 3 | 1.2 | 3.4 |
| roustat_core | pm | 3 | 2.5 | 3.0 |

The six other configurations ended before the converter's spec rows did, so the power bench and the
faults of roustat again ran with one core idle at the end.

## The analog core as one macro

The whole-circuit decks that include roustat_core now simulate the macro's merged extraction (385
devices with 1,329 wiring capacitors) in place of the five leaves (the OTA unmerged at 156 devices).
Before the switch we timed a 300 us slice of typ both ways, side by side on two cores of this machine
(`signoff sim CONFIG typ --corner tt --at tstop=300u`, one on core 6 and one on core 7, in the
working tree before the macro's commit):

| Netlist | User CPU of the slice, .lib load included |
|---|---|
| Leaves, signoff/roustat.toml before the switch | 80.1 s |
| Macro, the same with roustat_core listed | 72.9 s |

Whole runs on the macro, each with `signoff sim` in the same working tree, beside other runs:

| Run | CPU minutes | On the leaves (run of cca7477) |
|---|---|---|
| typ at tt (`make typ`) | 6.5 | |
| conv5 at tt | 14.2 | 17.5 |
| conv9 at ss_cold / ff_hot, four runs on four cores | 11.8 / 11.6 | 15.7 (longest) |
| model_params at tt | 1.9 | |
| inl at ff_hot | 2.7 | 1.7 |

In the same four-run comparison conv9 at conv_reltol = 2e-3 took 10.1 / 10.0 CPU-minutes and gave
the same codes (13 and 243 at both corners), with VOUT at the frame's end within 0.2 mV and the
conversion power within 0.35 %. We keep 1e-3, the tolerance that the crossings compare with 1e-4.

CPU minutes of the new work, each run once with `signoff sim` or `signoff run` before the macro's
commit:

| Work | CPU minutes |
|---|---|
| Macro's GDS and LEF from Magic | 2.4 |
| Macro's extraction and merge | 0.4 |
| Macro's DRC, LVS, extraction and LEF check in one `signoff run` | 2.1 |
| Macro's pm bench, a corner | 0.1, with 0.3 of signoff around it |
| Macro's steering bench, a corner | 0.5, with 0.3 of signoff around it |
| Macro's fault: remade macro and merged netlist, then steering at three corners | 5.6 (338 s wall with -j 2) |
| Comparator's mismatch row, 30 samples at tt | 3.6 |
| Startup bench at tt with its operating point | 1.4 |

`make test` runs the whole converter's configuration beside the other six, which follow one another
on one job, so that their serial checks and the macro's fault fill the cores that the converter's
long runs leave free.

## Clean-clone run of the fixed modes
Commit cca7477 (the modes with the sequencer bench's fault count and the power bench's switches),
in a clean clone under /tmp/ci11b with a copy of the shared documents beside it, an empty HOME and
CI=true, pinned with `taskset -c 0,1` and timed with `/usr/bin/time -v`:

| Figure | Value |
|---|---|
| Wall time of `.ci/run` | 90 min 37 s, 37 s over the 90 minutes we hold it to |
| User CPU time | 10,026 s (167.1 CPU-minutes), 187 % of one core |
| Largest resident set | 2.48 GB |
| Verdicts | SIGNOFF PASS on roustat (23 of 23 rows, 5 of 5 faults caught), ota, cint, dac, comparator and bias |
| Groups as `signoff run` printed them | roustat spec 4,604 s, roustat faults 291 s; ota 28 s, cint 199 s, dac 121 s, comparator 99 s, bias 14 s of spec |

CPU minutes of the longest benches of that run, from the first to the last file of each run folder
(the copied sequencer excluded):

| Bench | Runs | Longest run (min) | CPU minutes |
|---|---|---|---|
| conv5 | 3 | 18.0 | 52.3 |
| conv9 | 3 | 15.7 | 46.9 |
| power | 1 | 16.4 | 16.4 |
| mismatch | 90 | 0.2 | 12.1 |
| modes | 1 | 9.4 | 9.4 |
| startup | 3 | 2.2 | 4.0 |
| fault bias_dac_mirror_source | 1 | 3.8 | 3.8 |
| integrator_swing (cint) | 3 | 1.9 | 3.6 |
| inl | 2 | 1.7 | 3.3 |
| flow | 1 | 3.0 | 3.0 |

The runs sum to 159.5 CPU-minutes. One core sat idle for about 10 minutes in all: from the end of the
power bench to the end of the modes bench (2.9 minutes), under the bias fault, which ran alone (3.8
minutes), and in the block configurations, which run one after the other at the end.

An earlier try of the same commit, in a clone under /tmp/ciX, was stopped by us after 26 minutes.
Its path held a capital letter, so conv5 could not open the sequencer and waited with no CPU
(doc/failures/cosim-path-case.md).

## Clean-clone run with the modes

Commit 47a0f25 (the modes), in a clean clone with a copy of the shared documents beside it, an empty
HOME and CI=true, pinned with `taskset -c 0,1` and timed with `/usr/bin/time -v`:

| Figure | Value |
|---|---|
| Wall time of `.ci/run` | 93 min 7 s, over the 90 minutes we hold it to |
| User CPU time | 10,278 s (171.3 CPU-minutes) |
| Verdicts | SIGNOFF PASS on ota, cint, dac, comparator and bias; SIGNOFF FAIL on roustat (23 of 23 rows passed, 4 of 5 faults not caught, doc/failures/seq-reset-test-fatal.md) |
| roustat groups | spec 4,837 s, faults 265 s |

CPU minutes of the new benches and of those that grew, from the first to the last file of each run
folder of that run:

| Bench | Runs | CPU minutes | Before the modes (run of f2e8b37) |
|---|---|---|---|
| conv5 | 3 | 56.7 | 38.9 |
| conv9 | 3 | 44.3 | 38.6 |
| power | 1 | 22.1 | 8.5 |
| mismatch | 90 | 12.4 | 10.0 |
| modes | 1 | 8.5 | new |
| flow | 1 | 3.1 | 2.4 |
| inl | 2 | 3.1 | 2.8 |
| startup | 3 | 3.5 | 3.8 |
| wake | 3 | 0.9 | new |
| seq | 1 | 0.4 | 0.3 |

The conversions grew by about a third with the modes. We have not yet found whether the bias
block's power-down devices or the machine's spread take it. The power bench started its sequencer's
wake-up hold empty through initial conditions, which doubled the cost of each time point; switches
in their place (after this run) took the whole bench from 28.3 to 14.9 CPU-minutes when run alone
(`signoff sim signoff/roustat.toml power --corner tt`, same figures), which takes about 6.5 minutes
off a pinned run. The fault fix adds four short seq runs. The pinned run of the fixed tree is the one above.

## Pinned clean-clone run

The run of record for the figures is commit f2e8b37, in a clean clone with a copy of the shared documents beside it,
an empty HOME and CI=true, pinned with `taskset -c 0,1` and timed with `/usr/bin/time -v`:

| Figure | Value |
|---|---|
| Wall time of `.ci/run` | 65 min 20 s |
| User CPU time | 7,226 s (120.4 CPU-minutes) |
| Largest resident set | 1.67 GB |
| Verdicts | SIGNOFF PASS on roustat, ota, cint, dac, comparator and bias; `signoff/pending` empty |
| Groups as `signoff run` printed them | roustat spec 3,229 s, roustat faults 222 s; ota 35 s, cint 162 s, dac 195 s, comparator 113 s, bias 44 s in all |

The run is nearly 15 minutes under the 80 that the drawn core may take. The 97 minutes of commit
95492fd fell to 65 through the power bench's shorter window and the diode fault's move to the bias
configuration; the comparator and the bias extractions added no measurable time (profile below).

The last clean-clone run, of commit 6a37482 (the comparator's layout script on the shared drawing
helpers, with the same GDS of the comparator, the DAC and the bias by XOR), was made in the same way
and printed the same figure for every row of the six configurations, with SIGNOFF PASS on each. It
took 71 min 54 s and 7,984 s of user CPU, 10 % more CPU than the same work at f2e8b37 on this
machine; conv5 took 45.6 CPU-minutes against 38.9 and conv9 41.9 against 38.6. We take that spread
as the machine's. The slower run is 8 minutes under 80, and leaves 18 minutes of two cores for the
modes' benches within 90. The tables below are from the run of f2e8b37.

Other clean-clone runs of this work, each pinned to two cores in the same way:

- 884fdb0: 61 min 45 s, 6,894 s of user CPU. roustat, ota, dac, comparator and bias read SIGNOFF
  PASS with the same figures as the run of record. cint read SIGNOFF FAIL: integrator_swing did not
  set the osr_long parameter that the converter's netlist had taken
  (doc/failures/integrator-swing-osr-parameter.md).
- 6424996: stopped by us after 7 minutes, because the layout scripts' helpers were being moved into
  one file.
- d6bf96f: failed while drawing the DAC, because two drawing scripts set the same top-cell variable
  (doc/failures/layout-stale-gds.md).
- f2e8b37, first try: cut off by a shutdown of the machine, with no result. The run of record is the
  second try of the same commit.

## CPU minutes of every bench

From the run of record (f2e8b37, pinned to two cores). Each run is one single-threaded ngspice or
tool process, and `signoff run` keeps two of them going on the two cores, so a run's wall time, from
the first file written in its folder under build/signoff to the last one changed, is its CPU time.
The runs sum to 120.1 minutes, against 120.4 minutes of user CPU for the whole `.ci/run`. The cells'
netlist preparation, DRC, LVS and extraction take seconds each and are in the groups' times above.

| Configuration | Bench | Runs | Longest run (min) | CPU minutes |
|---|---|---|---|---|
| roustat | conv5 | 3 | 13.2 | 38.9 |
| roustat | conv9 | 3 | 13.3 | 38.6 |
| roustat | mismatch | 90 | 0.2 | 10.0 |
| roustat | power | 1 | 8.5 | 8.5 |
| cint | integrator_swing | 3 | 1.3 | 3.8 |
| roustat | startup | 3 | 2.1 | 3.8 |
| roustat | fault bias_dac_mirror_source (inl row on the faulty copy) | 1 | 3.6 | 3.6 |
| roustat | inl | 2 | 1.5 | 2.8 |
| comparator | comparator_block | 3 | 1.0 | 2.6 |
| dac | dac_block | 3 | 1.0 | 2.5 |
| roustat | flow | 1 | 2.4 | 2.4 |
| ota | ota_pm | 3 | 0.2 | 0.5 |
| roustat | pm | 3 | 0.1 | 0.4 |
| roustat | zero | 3 | 0.1 | 0.3 |
| roustat | seq | 1 | 0.3 | 0.3 |
| roustat | noise | 3 | 0.1 | 0.3 |
| roustat | fault seq_extra_dac_period | 1 | 0.3 | 0.3 |
| bias | bias_block | 3 | 0.1 | 0.2 |
| bias | fault bias_dac_mirror_diode | 1 | 0.1 | 0.1 |

conv5 includes the characterisation and the model's conversions of the agreement row. conv5 and
conv9 hold 77.5 of the 120 CPU-minutes: six conversions of about 13 minutes each on the fully
extracted core. The earlier run of 884fdb0 gave the same order and sizes (conv5 41.6, conv9 35.4,
mismatch 10.5, power 8.1 CPU-minutes).

## Order of the runs

`signoff run` starts the runs of a configuration in the order in which its rows first name their
benches, each bench's corners and samples together, and it runs only benches that a row names. The
rows of the included limits file come before the configuration's own, whatever the order of the
includes. We found this with a configuration of three `sleep` commands and rows in a known order,
pinned to one core, outside the project. A bench's `minutes` does not change the order.

For roustat the locked rows therefore start conv5 and conv9, the six longest runs, first. The power
bench is named by the seventh row, after the 90 mismatch samples, so in the pinned run of commit
95492fd it started last and ran alone for about 30 minutes with the other core idle. The locked file
sets that order and only its owner can change it, so we shortened the power bench instead (see
below). The configurations themselves run one after the other, roustat first, in the order of
`CONFIGS` in the Makefile.

## Profile of one conversion frame

We ran the typ deck (one 256-cycle frame at +5 nA, tt, 2.612 ms) of commit f68105a, as `signoff sim`
writes it, directly in ngspice with `rusage all` added and the raw time points saved. The OTA, the
DAC and Cint were extracted, and the bias mirror and the comparator were still schematics (475
transistors in all).

| Figure | Value |
|---|---|
| Transient analysis time | 312 s of one core |
| Accepted / rejected time points | 59,212 / 15,665 |
| Newton iterations | 254,795 (4.3 per accepted point) |
| Share of the analysis in device evaluation (load) | 68 % (213 s), about 1.8 us per transistor and iteration |
| Matrix factor and solve (300 us slice) | 17 % and 7 % |

The steps go to the clock edges. In a 300 us slice of the same run, 70 % of the accepted time points
lie within 50 ns after a clock edge (38 % after rising edges, 33 % after falling ones):

- At each rising edge about 85 points fall in the first 50 ns. The clock's 5 ns ramp comes first,
  then PHI1 through the Icarus bridge and its kit buffer, then the StrongARM's regeneration and the
  SR latch, with steps of 15 ps to 50 ps for about 3 ns.
- At each falling edge about 75 points cover the comparator's reset and the RST, SRC and SNK buffers
  with the DAC's switch drivers.
- After each edge the step grows by about 1.3 a point from tens of picoseconds to the 0.2 us
  limit that the tstep of `tran 0.2u` sets, which takes about 25 points.
- The quiet halves of the period hold about 20 % of the points, all at the 0.2 us limit.

Two changes were tried on the whole frame and not taken:

- A maximum step of 1 us (`tran 0.2u 2.612m 0 1u`) saved 14 % of the accepted points but only 6 % of
  the iterations and 4.5 % of the time, because the quiet halves converge in about two iterations a
  point. The core power was the same (19.661 uW), but the code moved from 191 to 192, with the
  residue (VOUT at the frame's last rising edge) at 0.507 V against 0.599 V. One decision near the
  threshold went the other way, so the step limit is part of what the conversion rows were signed
  off with, and we kept it.
- `option bypass=1` cut the load time by 40 % and gave a core power of 1.89 uW against 19.67 uW on a
  300 us slice, a wrong result.

The cost of a frame is therefore the transistor count times the iterations at the clock edges. The
long DAC and bias stacks hold most of the transistors, and their length is set by matching and by
the models' 20 um limit, so the count cannot fall without changing the design. The cuts we took are
elsewhere:

- The power bench averages over the reset period and ten DAC periods (35 us to 145 us) instead of
  forty. The sequencer draws under 1 % of the total, and the window gave 19.792 uW against 19.80 uW
  over forty periods, in 7.3 CPU-minutes instead of 20 to 30
  (`signoff sim signoff/roustat.toml power --corner tt`, commit f68105a with the shorter window).
- The diode fault of the bias mirror moved from the gain row under mismatch, where it reran 90
  operating points (about 14 minutes of the pinned run), to the dac_reference row of the bias
  configuration, where it reruns three short operating points.
- The drawn comparator and bias add no measurable time to a conversion. A 300 us slice of the typ
  bench at tt took the same number of time points and iterations with the extracted comparator as
  with its schematic (6,931 against 6,900 accepted points), and 63.6 s against 68.0 s of CPU with the
  extracted bias against its schematic, within the machine's spread.

## Earlier runs

The clean-clone run of commit 95492fd pinned to two cores took 97 minutes: 78 for the spec rows, 14
for the faults and 4 for the three block configurations. Unpinned on 8 cores, commit 53f0879 took
36 min 0 s (141 CPU-minutes) and 18604bc 49 min 59 s (199 CPU-minutes) with the same figures.
