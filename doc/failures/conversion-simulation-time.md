# Transistor conversion four times over its time budget

## Symptom
The plan budgets a 256-cycle transistor conversion at 3 minutes of one core. With every block on
transistors, typ at tt did not finish within 10 minutes. A 150 us slice took 46 s against 7.6 s
with small stand-in DAC and bias cells, at the same count of timepoints.

## Cause
The DAC and bias units are series stacks of 20 to 40 devices of L = 20 um, because the halves need
about 800 um2 of gate for 0.2% matching and the kit's models stop at L = 20 um. The DAC holds about
640 transistors and the bias about 80, so every Newton iteration costs six times what the rest of
the core costs.

## Fix
The conversion decks run at reltol 1e-3, which halves the timepoints of a frame. The tt code was 192
at both 1e-3 and 1e-4, and a conversion now takes about 12 minutes, so `make test` takes about
32 minutes on 8 cores. Merging parallel units into one wide device was considered and not taken.
The kit scales each device's corner shift of Vt with a factor that depends on its total width, so a
merged reference would take a different systematic shift from its unit at ss and ff, a ratio error
that a drawn array of unit fingers would not have. The DAC's simulated device count stays open.
