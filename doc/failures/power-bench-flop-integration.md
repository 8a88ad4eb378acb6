# Power bench: kit flip-flops switch on the wrong clock edge

## What we saw
The first run of the power bench at tt on the schematic printed 21.5 uW, but the integrator's reset
opened at 30 us, on a rising clock edge, where the sequencer's RTL opens it at the falling edge at
45 us. A trace of the two-stage release register (armed) showed the second flip-flop (a falling-edge
sky130_fd_sc_hd__dfrtn_1) taking its new value 1.7 ns after the clock input began to rise, while
its own internal clock nodes had not moved yet. Its master latch had lost its state between edges.

## Cause
The decks run at reltol 1e-3 with second-order Gear integration, which the conversions need against
the ringing of the DAC's large gates. For the kit's flip-flops that pair of settings lets a latch's
node jump to the other stable state in one large time step. We reran a 37 us slice of the bench:

| Integration | reltol | Second release flip-flop set at | Right |
|---|---|---|---|
| Gear, second order | 1e-3 | 25.0 us | no |
| Gear, second order | 1e-4 | 30.0 us | no |
| Gear, second order, maximum step 5 ns | 1e-4 | 30.0 us | no |
| Gear, second order, tighter abstol and vntol | 1e-4 | 30.0 us | no |
| Trapezoidal | 1e-3 | 25.0 us | no |
| Trapezoidal | 1e-4 | 35.0 us | yes |
| Gear, first order (maxord=1) | 1e-3 | 35.0 us | yes |

## Fix
The power bench runs first-order Gear (method=gear maxord=1) at reltol 1e-3. Its post script
(scripts/power_post.tcl) fails the run unless the reset opens at the falling edge at 45 us and SNK
is high for about three quarters of the window at +5 nA, so that a sequencer that runs off the RTL's
frame cannot give a power figure. The conversion decks keep d_cosim and are not affected.
