# Bias banks and input pair too far from their taps

## Symptom
Magic's full DRC flagged diffusion more than 15 um from a tap (LU.2 and LU.3) in the middle of the
PMOS bias bank, the NMOS sink bank and the input pair, each of which was one generator cell inside
one tap ring.

## Cause
The banks were 35 um wide and the pair 48 um wide, so their middle strips lay about 17 um and 24 um
from the ring.

## Fix
Each bank and the pair are now two generator cells side by side, each with its own ring, about
0.7 um apart. The banks' middle unit is split over the two cells, and the pair keeps its ABBA order
across both. No diffusion is now more than about 13 um from a tap. The pair's two wells are joined
by one n-well on the tail.
