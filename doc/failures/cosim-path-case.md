# conv5 failed in a checkout whose path holds a capital letter

## What we saw
In a clone under /tmp/tmp.jQASScQo7A/p, conv5 failed function_typ, function and agreement, while the same commit met all three under /tmp/b2. The conversion deck's log began with "/tmp/tmp.jqasscqo7a/p/build/rtl/roustat_seq.vvp: Unable to open input file", then "mismatched XSPICE/co-simulator input counts: 4/0". The sequencer never ran, SRC and SNK stayed low, and conv_post refused the trace ("DAC period at 2.510e-05 s has src = snk = 0").

We saw the same with a short deck of the sequencer alone run from /tmp/cosimx/Caps/Run with the .vvp under /tmp/cosimx/Caps/Root. ngspice printed "Unable to open input file" for the lowercased path and "mismatched XSPICE/co-simulator input counts: 7/0", and the run did not finish until it was stopped.

A clean-clone .ci/run of cca7477 under /tmp/ciX met the same fault in conv5 at tt. Its log held the same two lines, and ngspice sat idle with 4 CPU seconds in 24 minutes of wall time until the run was stopped. A co-simulation with no sequencer therefore does not always fail fast. It can wait for the bench's time-out.

## Cause
ngspice lowercases the path in d_cosim's sim_args before d_cosim hands it to Icarus. scripts/model.tcl writes the conversion deck of conv5 itself and put the absolute path of build/rtl/roustat_seq.vvp into sim_args. The plain decks were not affected, because signoff links the file into each run's folder as ./cosimNNNN. Includes are not lowercased.

## Fix
The deck writer of scripts/model.tcl (model::conversion_deck) copies every file named in a d_cosim model's sim_args into the run folder under a lowercase name and writes it as ./roustat_seq.vvp. The corner's header and netlist, which signoff places in the same folder, are included by name. No other script writes a d_cosim deck.

tests/cosim_path.test compiles the sequencer into a folder named Checkout_With_Caps, writes the short deck tests/cases/cosim_path/sequencer.sp through the same writer, and runs ngspice in Run_With_Caps. It fails unless the deck holds no path of either folder, the log is free of co-simulation faults and SRC and SNK each rise at least 10 times in 40 clock periods (18 each are seen). It takes under a second. With the writer's copy step taken out, all four of its cases fail.

## Run from a checkout with capitals
The last commit (cca7477) with the fixed writer and its test was copied to /tmp/CapsCheck/Roustat, without build/. There `make rtl gds build/extracted/dac_merged.spice build/extracted/bias_merged.spice` took 28 CPU seconds, and `signoff sim signoff/roustat.toml conv5 --corner tt` took 18.0 CPU minutes on one core (18.2 minutes of wall time). The deck named the sequencer as ./roustat_seq.vvp and its log held no co-simulation fault.

| Row | Figure | Value | Status |
|---|---|---|---|
| function_typ, function | code_error at +5 nA, -5 nA | -1, 0 counts | met |
| agreement | code_difference at +5 nA, -5 nA | 1, 0 counts | met |

| Figure | +5 nA | -5 nA |
|---|---|---|
| code | 191 | 64 |
| ideal_code | 192 | 64 |
| model_code | 192 | 64 |

The run also printed core_power_uw = 19.619, vout_end_v from 0.542 to 0.614 V, gain_error_pct = -0.7813 and offset_error_pct = -0.1953. Its characterisation gave i_src_na = 9.9986, i_snk_na = 9.9952, q_to_src_fc = -0.174, q_to_snk_fc = 0.364, ota_offset_mv = 0.013, dc_gain_db = 71.96, gm_us = 66.4, cint_pf = 2.098, reset_charge_fc = -1.351 and comparator_offset_mv = -0.25.

## Run on the macro from a checkout with capitals
Commit 0a0db50, in which the whole-circuit decks simulate the macro's merged extraction and the deck
writer leaves out the deck's own include of the core's schematic, was cloned to
/tmp/CapsMacro/Roustat. There `make rtl gds power-netlist` and the three merged netlists were built,
and `signoff sim signoff/roustat.toml conv5 --corner tt` took 12.4 CPU-minutes. The written deck
named the sequencer as ./roustat_seq.vvp and included header.spice and cells.spice by name, and its
log held no co-simulation fault and no redefinition of a subcircuit. function_typ and function were
met with codes 192 and 64 (ideal 192 and 64), and agreement with model codes 192 and 65 (code
difference 0 and 1).
