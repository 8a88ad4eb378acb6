# Merge refused the drawn bias mirror's extraction

## Symptom
The first `make bias-merged` stopped in scripts/merge_extracted.tcl with
`parameter 'ps=1.00742k' not understood` on a dummy of the bias array, and no merged netlist was
written.

## Cause
Magic's netlist gives one dummy of the array the source area and perimeter of the dummy fingers on
vss, 142 um2 and 1,007 um, and zero to the other dummies. Magic writes a value of 1000 or more with
a SPICE scale suffix, and the merge read every parameter as a plain number. The largest perimeter
in the DAC's netlist is 419 um, so the DAC never met a suffix.

## Fix
The merge now reads a value with a SPICE scale suffix (t, g, meg, k, m, u, n, p, f) as its number.
A value without one is kept as written, so the DAC's merged netlist is unchanged byte for byte
(checked with diff). The case fingers-5 of tests/merge_extracted.test covers it. On the drawn bias
the merge drops the 40 dummy fingers and joins the 80 fingers of the two mirrors into 40 devices
with m=2 and mult=2, which leaves 42 devices, as in the schematic.
