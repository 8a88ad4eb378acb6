# Drawn DAC: switch drives couple into WE

## What we saw
The first extraction of the drawn DAC passed LVS and held the gain, but the DAC block testbench at tt read -2.56 fC of charge into WE at each transition towards the source and +3.64 fC towards the sink, against -0.23 fC and +0.33 fC on the schematic. The net charge per transition (q_fc) rose from 0.05 fC to 0.54 fC, well over the 0.2 fC that the INL budget allows.

## Cause
The extraction held about 1.0 fF from srcn to WE and 1.1 fF from snkp to WE. Each switch had its WE drop 0.8 um beside its own gate drop, and both ran about 20 um down through the routing channel to buses that lay in the middle of it. A gate swing of 1.8 V across 1 fF is 1.8 fC at every edge.

## Fix
The WE bus is now the top bus of the channel, next to the switches, so the WE drops are short, and each switch's WE stub reaches 2 um away from its gate drop. The extracted coupling from srcn and snkp to WE fell to 0.24 fF and 0.25 fF. At tt the charge per transition is now -0.59 fC towards the source and +1.44 fC towards the sink.

This mends only part of it. The net charge per transition is still 0.42 fC at tt, 0.32 fC at ss_cold and 0.52 fC at ff_hot, against 0.2 fC in the INL budget and 0.05 fC on the schematic. The rest has not been traced yet. The larger candidates in the extraction are ncom's coupling to snkn and snkp (1.3 fF and 1.1 fF) and pcom's to srcn and srcp (1.2 fF and 1.0 fF), which move the common nodes at each edge.
