# The bias fault's build stopped on the macro's LVS

## What we saw
In the clean-clone run of 0a0db50 (pinned to two cores, 82 min 46 s) every row of roustat and every
other configuration passed, but roustat read SIGNOFF FAIL: the build of the fault
bias_dac_mirror_source failed, which signoff counts as no catch. The build remade the bias and then
the macro, and the macro's extraction stopped on its match: "port vdd lacks 2 pfet_01v8 body, 2
pfet_01v8 source/drain; unmatched nets of the layout: well@(454.3,161.995)".

## Cause
The patch puts the source of the DAC reference mirror on a well piece of its own, which carries a
vdd label. In the bias drawn alone, pieces with the same label are the one port vdd, so the bias's
LVS matches its patched schematic. Inside the macro nothing wires that piece to the ring, so the
macro's extraction finds an open net that its schematic does not have.

## Fix
The fault's build remakes the bias's GDS and merged netlist alone, as before the macro. The inl row
catches the fault through the characterisation's DAC deck, which simulates the bias's own merged
netlist, so the fault still reaches the row that must fail. The conversions on the macro do not see
it.
