# OTA transconductance below 60 uS at ff and 70 C

## Symptom
With 0.5 uA in each output branch, the ota_block bench gave a transconductance of 62.9 uS at tt and
58.3 uS at ff_hot, although the eight input devices of one side summed to 69 uS at ff_hot. The
design needs at least 60 uS at every corner for the loop time constant.

## Cause
Two things added up.

- The lvt input pair in weak inversion reaches only 19 to 21 /V of gm/Id in this kit (a slope
  factor near 1.9), against the 28 /V that the 8 uA estimate assumed. The 3.5 uA per side that
  this allows leaves little margin at 70 C.
- At the folding node the signal current divides between the cascode source (1/gm of about
  90 kOhm at 0.5 uA) and the sink and input drains (about 370 kOhm, because the L = 1 um pair has
  an Early voltage near 2.4 V). About 15% of the current never reached the output.

Longer sinks (w=8 l=16) did not help (58.6 uS), because the input drains dominate that node.

## Fix
The output branches now carry 1 uA, which halves the cascode's 1/gm, and the sinks carry 4.5 uA.
The transconductance is 62.0, 66.8 and 69.9 uS at ff_hot, tt and ss_cold. The OTA draws 10.6 uA
(19.0 uW at tt), which is 4.6 uW above its share of the power budget.
