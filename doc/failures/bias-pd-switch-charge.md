# Power-down switch in the OTA bias disturbed the DAC's reference at wake-up

## What we saw
pd cuts the OTA's bias current alone, and the DAC's reference runs on through power-down. The wake
bench of the first cut of the bias block's power-down had the switch at the source of the OTA bias
stack (xmota1 and xmota2, 40 um of channel on the reference diode's gate net iref). At wake-up iref
dipped by about 10 mV. A second cut put the switch on the stack's drain: the DAC halves then read up
to 0.9 % high for several hundred microseconds after pd fell.

These figures are from schematic runs of the wake bench in a scratch folder made while the block was
designed. That folder was not kept, so the runs cannot be named here; the committed block was run
again as described under Results.

## Cause
The stack's gate is iref, shared with the reference diode and the DAC's reference mirror, and its
40 um channel holds a large gate charge on that net.

- With the switch at the source, the stack's channel vanished in power-down. At wake-up the channel
  formed again and took its charge from iref, which the 100 nA reference refills only slowly.
- With the switch on the drain, the stack stays in triode in power-down. When the switch closes its
  drain rises, the stack leaves triode, and its channel gives charge back to iref, which holds the
  DAC's reference high until the diode has taken it away.

A floating ib_ota in power-down would also have left the OTA's own diode a decaying subthreshold
current, which its mirrors multiply.

## Fix
- The switch (xpdswitch, w=1 l=0.5) is a cascode on the stack's drain, with a small gate charge.
- A balance device (xpdbalance, w=9.5 l=10, source and drain on pd, gate on iref) forms its channel
  as pd falls and takes back from iref the charge that the stack gives to it. It carries no current
  in either state. Its gate area is a quarter of the stack's.
- A pull-up (xpdpullup) holds ib_ota at VDD in power-down, so the OTA's bias gates are off, not
  floating.
- A local inverter (xpdinvn, xpdinvp) makes pdb from pd, so the block takes one control line.
- In the layout a VSS bus lies between ib_dac and ib_ota, whose step at wake-up otherwise reaches the
  DAC's reference diode through the bus coupling.

## Results
`signoff run signoff/bias.toml` on the redrawn block: DRC, LVS, extraction, the bias row and the
planted diode fault all pass (SIGNOFF PASS). The wake bench (`signoff sim signoff/roustat.toml wake
--corner X`) on the extracted leaves gives the wake-up times of the datasheet's power-down section.
