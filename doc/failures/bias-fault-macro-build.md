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
Building the bias alone did not help. In the clean-clone run of b58d54d on eight cores the fault's
inl runs gave no value, because the characterisation's steering deck includes roustat_core, and
signoff found the copy's macro extraction no longer an extraction of the patched schematic. The
fault therefore moved to the bias configuration, where it is judged on the bias alone, as the
diode fault is. There its dac_reference row read -52.7 % against +-0.3 % at all three corners
(`signoff run signoff/bias.toml --only faults`, 17 s). The inl row no longer carries a planted
fault.
