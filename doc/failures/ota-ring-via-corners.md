# Generator tap rings broke mcon spacing at their corners

## Symptom
Magic's full DRC of the first OTA layout reported 176 mcon spacing errors (mcon.2) and 58 metal1
width errors (met1.1), all at the corners of the devices' tap rings. Every device cell showed the
same 16 and 4 errors when checked alone.

## Cause
The layout asks the kit's MOS generator for metal1 on its guard rings. With the ring via coverage
at 100% on all four sides, the generator places the mcon rows of two sides too close together where
they meet at a corner.

## Fix
The coverage is 90% on every side, which leaves the corners on local interconnect alone and is clean
in both decks. Metal2 lines and metal1 bridges that land on a ring now do so within the covered
middle of its side.
