# Analog core: VSS between WE and VOUT had no metal path to the rings

## What we saw
The flat extraction of roustat_core first held two nets that signoff tied to ground through
1e15 ohm (Rfloat), and the merge of the netlist stopped on them. Once those were joined, LVS failed
with "the device at (721.165, 88.2) reaches the rest of its net only through the well or
substrate": the OTA's NMOS devices reached VSS only through the substrate.

## Cause
WE runs under the OTA to Cint's WE bus and VOUT runs over the OTA to Cint's bottom plates, so the
two lines, the OTA and Cint close a region round the OTA's VSS end. Every VSS shield in that region,
and the OTA's own VSS line, could reach the rings only by crossing WE or VOUT. In the same way the
shields on the inner sides of the WE and VOUT pin spurs lie between the two spurs, the OTA and the
box edge, where both rings are open.

## Fix
- The shields between the two pin spurs join along the top edge and are a second labelled piece of
  the vss pin, which the level above joins (joined = ["vref", "vss"]).
- The closed region gets one VSS bridge on metal3 under the VOUT drop into Cint, above Cint and
  clear of its capacitors' keep-out, to the shield east of the drop, which runs on to the
  comparator's VSS line. It is the one place where a net crosses VOUT.

A cleaner floorplan takes VOUT into Cint from Cint's port side, round Cint's top, so that Cint's
dummy unit and VSS line lie inside that region. It needs the comparator moved east of Cint.
