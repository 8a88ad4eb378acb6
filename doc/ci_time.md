# CI run time

We timed one run of `.ci/run` on a clean clone of commit 53f0879, with an empty HOME and CI=true, on
this 8-core machine, as `/usr/bin/time -v bash .ci/run`. `make sweep` and `make model` ran beside it
for its first eight minutes, on one or two cores; otherwise nothing else ran on the machine.

| Part | Wall time |
|---|---|
| Whole run (packages, Tcl tests, layouts, merged DAC netlist, sequencer netlist, four `signoff run`s) | 36 min 0 s |
| roustat: spec rows | 26 min 21 s |
| roustat: three planted faults (gain under mismatch, 90 operating points; inl at two corners; the sequencer testbench) | 6 min 44 s |
| ota, cint and dac configurations (DRC, LVS, extraction, one row each, the planted layout fault) | about 3 min |

The run used 8,337 s of user time and 145 s of system time, 141 CPU-minutes in all, almost all of
it in ngspice. The longest single runs were the power bench (20 min 13 s), the three conv5 runs
(14 min 27 s to 15 min 14 s each, the conversion, the characterisation and the model's two frames)
and the three conv9 runs (12 min 58 s to 13 min 30 s). They ran side by side, eight at a time, so
each took longer than it would alone.

A second run of the same kind at commit 18604bc, whose changes after 53f0879 are documents, the
sweep plot and the sweep's recipe, printed the same figure for every row at every corner and the
same four SIGNOFF PASS lines. It took 49 min 59 s and 11,912 s of user time (199 CPU-minutes), with
the power bench at 30 minutes and each conversion bench at 19 to 20 minutes. Nothing else of ours
ran on the machine then, so we take the spread between the two runs as the machine's own.

On a 2-core machine the same run needs 141 / 2 = 71 to 199 / 2 = 100 minutes of CPU a core. The
seven long runs (power, conv5 and conv9) hold most of it, and they pair up well on two cores, so we
estimate 75 to 105 minutes in all. That is within CI's limit of 120 minutes, with a margin of 15
minutes at the slower machine speed.

## Startup bench

The startup bench joined the roustat configuration after the runs above and has not yet been
timed inside a CI run. Alone on one core, `signoff sim signoff/roustat.toml startup` took 1.0
CPU-minutes at tt, 0.9 at ss_cold and 1.4 at ff_hot, 3.3 CPU-minutes for its three corners. It
runs 25 ms with no clock, so the transient takes long steps once the DAC has settled.

## Earlier runs

At commit 30ba2fb the run took 36 min 19 s and 224 CPU-minutes (13,269 s of user time), and at
415a622 35 min 2 s. Those runs simulated the DAC from its full extraction (727 devices), and each
conversion took about 29 minutes of one core. The DAC is now simulated from its merged extraction
(247 devices, `make dac-merged`), and the run also holds the power bench, the inl row, the model in
conv5, the flow and two more planted faults.
