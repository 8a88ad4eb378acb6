# Broken DAC layout script hidden by a stale GDS

## What we saw
The drawing helpers of the DAC and the bias mirror were moved into layout/draw.tcl, whose device
proc loads the top cell named by a global variable. After the change the DAC's GDS and merged
netlist in the working tree were the same as before, and a KLayout XOR against the old GDS was
empty. The clean-clone `.ci/run` of commit d6bf96f then stopped at once: `signoff extract` found no
build/layout/dac.gds.

## Cause
The global variable was called top, and layout/dac.tcl already used top at global level for the
upper edge of a device row (`lassign [parallel ...] x top`). The first such row overwrote it, and the
next device proc ran `load 62.32`, which stopped the script. Magic exits with status 0 after an
error in a script, so the Makefile's rule succeeded, wrote no GDS and left the old one in place in
the working tree. The XOR had compared the old GDS with itself.

## Fix
- The variable is now layout_cell, which no script uses otherwise.
- The rule for build/layout/%.gds removes the old GDS first and fails unless Magic wrote a new one,
  printing the script's last errors.
- The DAC and bias GDS of the fixed scripts, built from scratch, XOR empty against the GDS of the
  clean-clone run of commit 884fdb0 (141,862 and 46,521 shapes), and their merged netlists are the
  same line for line after the header.
