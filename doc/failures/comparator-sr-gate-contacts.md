# Generator moved half the gate contacts of a two-finger NMOS

## Symptom
Magic's DRC of the first comparator layout reported metal1 spacing errors (met1.2) inside the SR
latch's NMOS stacks on both sides, where the S/D columns run down to the channel below the row.

## Cause
Each stack (q1n and q2n, qb1n and qb2n) was one kit device of two 0.15 um fingers with its middle
strip as nq, and gate contacts asked for at the top only. For a gate length under 0.26 um the kit's
MOS generator has no room for a row of poly contacts, so it sets contacts on both ends and
alternates them finger by finger. One gate contact of each stack came out at the bottom, on the
side where its S/D columns leave the row, and the join to the PMOS gate above crossed the nq
column. The PMOS stacks (0.35 um) kept their contacts where asked.

## Fix
The SR devices are single-finger units, aligned under their PMOS partners at 1.25 um pitch, and nq
and nqb are short metal2 lines. The layout is clean in Magic and in the KLayout deck, and LVS
matches the schematic's devices one for one.
