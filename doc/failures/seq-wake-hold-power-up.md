# Power-up state of the wake-up hold could leave the integrator open inside a frame

## Symptom
The reset test loads ones into the wake-up hold while RST_N is low, as an unknown power-up state
would, and releases RST_N three falling edges later. On the first cut of the modes the reset opened
at the third falling edge after RST_N rose, and the first frame then held 283 periods instead of 256
with the reset open throughout.

## Cause
ready took only the last bit of the hold's shift register. An unknown power-up state can hold ones
anywhere in the register, and each one that reached the last bit dropped ready for one falling edge.
A frame that had already opened went back to period 0 without closing the reset or parking the DAC,
and then counted from the start again on an integrator that was never reset.

## Fix
ready now waits for the whole register to be empty. Zeros only shift in, so once ready is high it
stays high until RST_N or pd. An unknown power-up state can delay the first frame by up to
WAKE_PERIODS + 2 falling edges, and can no longer corrupt it. The same test on the fixed sequencer
opens the reset at the 30th falling edge, one after the last one leaves the register, and the frame
holds 256 periods. (WAKE_PERIODS was 30 then; it is 16 now, and the same test, with ones loaded
further up the 18-bit register, expects the 16th edge.)
