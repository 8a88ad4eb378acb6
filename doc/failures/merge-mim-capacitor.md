# Merge stopped on the MIM capacitors

## Symptom
scripts/merge_extracted.tcl exited 1 on the extractions of Cint and the comparator with
`a transistor needs four nets` on their first MIM unit
(`X0 we out sky130_fd_pr__cap_mim_m3_1 l=11.03 w=11.03`). The OTA, DAC and bias merged, because
they hold no MIM capacitor. The macro's extraction holds both blocks, so its merged netlist could
not be built.

## Cause
The merge read every X line as a four-terminal transistor. A MIM unit has two nets, so the merge
took l=11.03 as the body and stopped.

## Fix
Kit devices with two terminals (the MIM capacitors cap_mim_m3_1 and cap_mim_m3_2, and the diodes)
now pass through as drawn, after the transistors. Each must carry its size (w and l, or area), and
a parameter that its model does not take still fails. A unit with both terminals on one supply net
is a dummy and is dropped, and the count goes on a summary line of its own. A unit between two
supplies is a decoupling capacitor and stays, as does one shorted on a signal net.

| Extraction | Transistors in, out | MIM units in, out |
|---|---|---|
| Cint | 3, 3 | 9, 8 (one dummy on vss) |
| Comparator | 31, 27 | 6, 6 |
| OTA | 156, 20 | none |

The DAC's and the bias's merged netlists are unchanged apart from the new summary line (checked
with diff). The cases mim-1 to mim-4 of tests/merge_extracted.test cover the MIM lines.
