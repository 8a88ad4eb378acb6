# Extracted DAC three times the schematic's device count

## What we saw
Magic's netlist of the drawn DAC holds 727 transistors where the schematic holds 247. The
conversions of the CI run simulate the extracted core and took up to 29 minutes of one core each,
against 4 min 52 s for a conversion on the merged schematic, which puts a 2-core CI run at its
120-minute limit (CI run time).

## Cause
Extraction keeps what is drawn. Every unit of a parallel group (the ten reference units, the four
PMOS and the four NMOS sink-reference units) is drawn as a stack of its own, so the netlist holds
one device a unit at each series position. Every matched array also has a dummy row at each end,
120 dummy fingers in all with every terminal on the supply. The schematic writes
each group as one kit device with m and mult, and the simulation time grows with the device count.

## Fix
scripts/merge_extracted.tcl (`make dac-merged`) reads Magic's netlist and writes
build/extracted/dac_merged.spice, which the dac cell's extracted key names in the dac and roustat
configurations. It drops a device only when every terminal is on one net, or when its gate, drain,
source and body are all on supplies with drain and source on the same one. Devices with the same
model, w, l and four nets (drain and source either way round) become one device with m and mult
set to their count. ngspice multiplies a device's ad, as, pd and ps by m, which an AC run at tt
of four copies against one device with m=4 showed (5.67 fF of drain capacitance in both), so the merged
device carries the group's mean junction areas and every net keeps its total. Nets and all 875
extracted capacitors are kept. Any line the script does not parse stops it with an error.

On the drawn DAC it dropped the 120 dummies and merged 440 fingers into 80 devices, which leaves 247
devices, and signoff's LVS matched the result to the schematic (`signoff run signoff/dac.toml` read
SIGNOFF PASS, with the dac_block figures of the merged column below). The two netlists compare as
follows:

| Run | Magic's netlist (727) | Merged (247) |
|---|---|---|
| dac_block at tt, q_fc / gain_pct / i_src_na / i_snk_na | 0.055235 / -0.115367 / 10.0019 / 10.0212 | 0.055235 / -0.115367 / 10.0019 / 10.0212 |
| dac_block at ss_cold | 0.0499885 / 0.0795132 / 9.98519 / 9.99892 | 0.0499913 / 0.0795132 / 9.98519 / 9.99892 |
| dac_block at ff_hot | 0.074925 / -0.304073 / 10.0166 / 10.0444 | 0.07493 / -0.304073 / 10.0166 / 10.0444 |
| dac_block, three corners, 2 cores, wall time | 230 s | 91 s |
| typ at tt, 300 us slice, core_power_uw | 19.6653 | 19.6653 |
| typ slice, ngspice time of one core | 198 s | 67 s |

The dac_block rows are `signoff sim signoff/dac.toml dac_block --corner tt,ss_cold,ff_hot -j 2`,
with `-D dac_extracted=` for Magic's netlist. The typ rows are `signoff sim signoff/roustat.toml typ
--corner tt --at tstop=300u`, without and with the extracted key. Over the slice, VOUT of the two
runs differed by at most 4.9 uV and WE by at most 2.0 uV. The same slice with every block as
schematic (`--schematic`) took 45 s and printed 19.628. No whole conversion was run on the merged
netlist, so its time is not known. Scaled by the slices from the 4 min 52 s of the schematic, it
would be about 7 minutes.
