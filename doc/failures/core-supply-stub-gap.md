# Analog core: the bias's supply stubs stopped short of its buses

## What we saw
The first LVS of roustat_core failed with two extra nets in the layout, each an n-well holding
PMOS bodies and sources: one at the bias's power-down inverter and one at the comparator. The
vdd port lacked 16 PMOS bodies and 10 sources against the schematic.

## Cause
The metal3 stubs that join the bias's VDD and VSS buses to the rings started at x = 2.0 um and, with
their square ends, reached 2.2 um, while the bias's buses begin at 2.5 um. VSS still reached the
bias through the substrate, so only VDD showed. The comparator's VDD tap strip ends 1.8 um further
inside the cell than the strip's drawn length suggests, and the metal1 stub lengthened from the
cell's edge ended short of it.

## Fix
The bias's stubs start on the buses (x = 3.0 um). The comparator's VDD leaves its strip through a
via1 with a narrow metal1 pad and runs out of the cell on metal2, because another metal1 line
passes the strip's end and would short a metal1 stub. `getnode` in Magic on the flattened GDS found
both opens in a minute.
