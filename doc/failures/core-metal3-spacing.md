# Analog core: top-level metal3 too close to a wide plane and to the comparator's MIM

## What we saw
Magic's DRC of the first macro layout gave 10 errors: met3.3d at the west end of the VSS plane
over the DAC's output end, and capm.11 along the comparator's bottom edge.

## Cause
The VSS plane is wider than 3 um, so its spacing to other metal3 is 0.4 um, not 0.3 um; it stood
0.3 um from the DAC's VDD bus and 0.375 um from the end of its snkn bus. The comparator's VDD line
turned onto metal3 1.1 um below the cell, within the capacitors' keep-out for unrelated metal3.

## Fix
The plane starts at x = 701.6 um and y = 38.7 um. The comparator's supplies stay on metal1 and
metal2 until they are 3.4 um below its bottom edge.
