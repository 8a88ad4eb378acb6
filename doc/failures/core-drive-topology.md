# Analog core: the WE line and pd's route to the bias

## What we saw
The first floorplan could not route pd from the kit row to the bias without crossing WE, VOUT or a
bias net, and VREF could not reach the OTA and Cint as one piece.

## Cause
SRC and SNK can reach the DAC's switch buses only from the DAC's output end, because every other
way into the DAC's channel crosses its bias drops or the pcom, WE and ncom straps. The kit row must
therefore lie east of the WE line, which runs from the DAC's WE strap to its pin on the top edge,
while the bias's pd bus lies west of it. The OTA's non-inverting input lies on the same side of its
inverting input as its bias input, that is west of WE, and Cint's VREF terminal lies between its
RST and RSTB lines, east of WE.

## Fix
- pd runs down the east side, under the DAC and up the west side to the bias's left end. It crosses
  iref once, on metal4 over the metal2 pin line, and a VSS line keeps it off the ib_dac line on the
  west side.
- VREF is drawn as two labelled pieces, one each side of WE, which the level above joins. Cint's
  VREF rises past its RSTB line, and the east piece then crosses the comparator's decision line
  and the PHI1 line once each, at right angles.
- Both rings are open at the top edge where WE and VOUT leave with their shields.
