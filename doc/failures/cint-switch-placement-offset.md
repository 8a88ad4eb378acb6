# Reset switches placed off their wiring

## Symptom
The first run of layout/cint.tcl reported 23 Magic DRC errors, all metal1 spacing (met1.2), at
the three reset switches. The capacitor array was clean. The straight wires to the switch
terminals, the gate pads and the substrate rings missed the device metal by a fraction of a
micron.

## Cause
The script placed each generated device by reading its bounding box after `select top cell` and
putting the box's lower left corner where the device's origin should go. `getcell` aligns the
cell's FIXED_BBOX property instead, which the kit's generator sets to a smaller box for a MOSFET
(without the substrate ring) than the selection gives. Each switch therefore landed 0.265 um left
of and below its intended origin. The MIM unit's FIXED_BBOX has the same lower left corner as its
whole box, so the array was placed right.

## Fix
Devices are now placed with `getcell CELL child 0 0 parent X Y`, which puts the device's own origin
at (X, Y) whatever the units are. Magic then reports no DRC error.
