# CI run time

We timed one run of `.ci/run` on a clean clone of commit 30ba2fb, with an empty HOME and CI=true, on
this 8-core machine, as `/usr/bin/time -v bash .ci/run`. Nothing else ran on the machine at the time.

| Part | Wall time |
|---|---|
| Whole run (packages, Tcl tests, layouts, four `signoff run`s) | 36 min 19 s |
| roustat: spec rows | 29 min 19 s |
| roustat: planted bias fault (the gain row under mismatch, 90 operating points) | 4 min 0 s |
| ota, cint and dac configurations (DRC, LVS, extraction, one row each, the planted layout fault) | about 3 min |

The run used 13,269 s of user time and 159 s of system time, 224 CPU-minutes in all, almost all of
it in ngspice. The six conversions (conv5 and conv9 at three corners, two frames each) run side by
side and each took about 29 minutes of one core on the extracted core. They set the wall time.

On a 2-core machine the same run needs about 224 / 2 = 112 minutes of CPU a core, and the six
conversions alone take three rounds of up to 29 minutes, so we estimate 115 to 120 minutes. That is
at CI's limit of 120 minutes, with no margin. The cost comes from the extracted DAC, which keeps all
727 drawn devices where the schematic has 247 (on the merged schematic a conversion took 4 min 52 s
at tt). A merged extracted netlist of the DAC is the open item that brings it down.

A second run of the same kind at commit 415a622 took 35 min 2 s and 12,701 s of user time, with the
same figures and verdicts.
