# integrator_swing stopped by an undefined parameter

## What we saw
The clean-clone `.ci/run` of commit 884fdb0, pinned to two cores, ended with SIGNOFF FAIL for the
cint configuration. Every run of integrator_swing stopped in ngspice with "Cannot compute
substitute" and a fatal error, so the swing_margin row had no value at any corner. The other five
configurations passed.

## Cause
The conversion decks' shared include (benches/include/converter.spice) now drives the sequencer's
osr pin from a parameter, osr_long, so that the 1,024-cycle frames of `make frame1024` can use the
same include. Every conversion deck got `osr_long=0` in its parameter line, but integrator_swing,
which includes the same file from the cint configuration, was missed. No bench of the roustat
configuration runs it, and it was not run after the change.

## Fix
integrator_swing sets `osr_long=0` like the other decks that include converter.spice. `signoff run
signoff/cint.toml` then read SIGNOFF PASS, with a swing margin of 172.6 mV at its worst corner.
