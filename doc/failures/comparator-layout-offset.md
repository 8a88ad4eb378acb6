# Trip point of the drawn comparator moved by its own wiring

## Symptom
The comparator's schematic, without wire loads, trips at -0.475 mV at tt, -0.525 mV at ss_cold
and +0.125 mV at ff_hot. The first extracted layout tripped at -2.525 mV at tt, so the block
testbench's four 1 mV decisions went wrong. The locked row allows 20 mV and passed, but the shift
came from the layout alone.

## Cause
The StrongARM integrates the pair currents on da and db for several ns before the latch fires. Any
charge that reaches one drain and not the other during that time reads as an input difference, and
the extracted netlist showed four such paths:

- On the pair row the lines ran inn, inp, da, db, tail from top to bottom, so db lay beside the
  tail line (1.89 fF against 0.59 fF for da). The tail rises by about 1 V as the tail switch
  turns on and kicked db ahead.
- da's drop to the latch started above the tail line and ran beside the tail line's end and a
  dummy column (on vdd) that db's drop never passed.
- In C34 the four reset gates rose to clkb across the out_a line but not across out_b (clkb to
  out_a 1.45 fF, to out_b 1.33 fF).
- The array's lower top-plate stubs (inn) end about 1 um from the drain capacitors' top plates.
  That added 0.165 fF from each drain to inn and none to inp, so the common rise of da and db
  lifted inn against inp. This one counts most at ff_hot, where the decision is fastest.

We found them by rerunning the extracted deck in ngspice with chosen groups of coupling capacitors
set to the mean of each a/b pair. At tt, all pairs averaged gave -0.375 mV and the drain and
out pairs alone -0.425 mV. At ff_hot, averaging the couplings between the drains and the inputs
took 0.4 mV off.

## Fix
- The pair row is now inp, da, tail, db, inn, mirror-symmetric about the tail line, and the drain
  columns of A and B face each other so that every drain has the tail on one side and the other
  drain on the other.
- Both drops start above the inp line, so they pass the same metal and each crosses its own input
  line once.
- clkb is the lowest line in C34, next to the NMOS row, so the reset gates cross nothing.
- A metal4 strip on vss lies between the array and the drain capacitors.

The bench now reads as follows (`signoff sim signoff/comparator.toml comparator_block --corner C`
on the layout of commit 84b9349):

| Corner | Trip point (mV) | Wrong decisions | Decision delay at 1 mV (ns) |
|---|---|---|---|
| tt | -0.525 | 0 | 14.9 |
| ss_cold | -0.525 | 0 | 181.0 |
| ff_hot | +0.475 | 0 | 6.1 |

The intermediate figures above come from the same command on working versions of the layout
script before that commit.
