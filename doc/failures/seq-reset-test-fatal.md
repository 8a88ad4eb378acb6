# Sequencer faults not caught: the reset test ended the bench with no figure

## What we saw
The clean-clone `.ci/run` of commit 47a0f25 (pinned to two cores) read SIGNOFF FAIL on roustat:
all 23 rows passed, but four of the five planted faults were "not caught". For each sequencer fault
the seq bench on the faulty copy exited with 2 ("FATAL: benches/seq/reset_tb.sv:223: reset state
wrong"), so the sequencer_bench row gave no value and never went from pass to fail.

## Cause
The Icarus reset test ended with $fatal on any state error. benches/seq/run.tcl then stopped before
it printed failures. Each fault broke the reset test as well as the Verilator lanes, and a bench
that prints no figure is a failed run, not a failed row.

## Fix
The reset test prints reset_state_errors and finishes; benches/seq/run.tcl adds them to failures,
which the sequencer_bench row holds at 0. With `signoff run signoff/roustat.toml --only faults` the
faulty copies printed failures of 10, 22523, 11 and 65 (doc/sequencer.md), and the clean tree 0.
