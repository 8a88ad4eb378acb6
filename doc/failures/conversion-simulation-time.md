# Transistor conversion four times over its time budget

## Symptom
We budgeted a 256-cycle transistor conversion at 3 minutes of one core. With every block on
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
that a drawn array of unit fingers would not have.

## Second fix
Parallel units are now one stack whose kit devices carry m and mult equal to the unit count. The
width of each device stays 2 um, so its corner shift is that of one unit, and the kit's mismatch term
scales as 1/sqrt(w l mult), so the group keeps the statistics of its units. The drawn arrays tie the
units' series nodes together. The sink reference keeps its four units, because the gain under
mismatch at ff_hot already uses the whole of its share and fewer units would widen it. The DAC block
bench printed the same currents, gain and offset to five digits at tt before and after.

Both runs below are `/usr/bin/time -v signoff sim signoff/roustat.toml typ --corner tt` on this
8-core machine, one ngspice thread each, with at most one other simulation running beside them.

| | Devices in the five blocks | DAC | Bias | Elapsed | CPU | Code (ideal 192) |
|---|---|---|---|---|---|---|
| Before (units repeated) | 794 | 607 | 82 | 11 min 34 s | 693 s | 192 |
| After (m and mult) | 394 | 247 | 42 | 4 min 52 s | 291 s | 192 |

Both printed core_power_uw = 19.627. The device counts leave out the seven kit logic cells.
