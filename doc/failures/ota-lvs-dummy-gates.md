# LVS kept the dummy rows of the bias banks

## Symptom
The first LVS of the OTA found two PMOS and two NMOS devices more than the schematic and three
nets too many, all on the first and last rows of the two banks and on the spare half units.

## Cause
Two faults. The dummy fingers shared the vertical gate strap of their column, so their gate was
ib or vbn: with drain and source on the supply they are shorted but not tied off, and LVS compares
them as devices. The supply lines of the end rows also reached the ring sides outside the part
that carries metal1, so those rows floated.

## Fix
Each gate strap covers only its column's active rows. The dummy rows and spare half units have
their own straps, tied to the supply strip at the end rows, so all their terminals sit on the
supply and LVS drops them. The supply line of every row now takes the slot towards the middle of
the bank, within the metal1 of the ring sides.
