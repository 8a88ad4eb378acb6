# Drawn DAC: switch drives couple into WE

## What we saw
The first extraction of the drawn DAC passed LVS and held the gain, but the DAC block testbench at tt read -2.56 fC of charge into WE at each transition towards the source and +3.64 fC towards the sink, against -0.23 fC and +0.33 fC on the schematic. The net charge per transition (q_fc) rose from 0.05 fC to 0.54 fC, well over the 0.2 fC that the INL budget allows.

## Cause
Two couplings were at work, and only the first was found at once.

- The extraction held about 1.0 fF from srcn to WE and 1.1 fF from snkp to WE. Each switch had its WE drop 0.8 um beside its own gate drop, and both ran about 20 um down through the routing channel to buses that lay in the middle of it. This moves the charge of each direction but cancels over a pair of transitions.
- The common nodes were coupled to the switch drives: ncom to snkp and snkn (1.2 fF and 1.5 fF), and pcom to srcn and srcp (1.5 fF and 1.1 fF). Each switch had its common-node drop 0.8 um beside its gate drop, and the ncom and pcom buses lay next to the srcn bus. This is what leaves net charge in WE.

A drive edge that kicks a common node does not cancel over a pair of transitions, even when the rising and the falling drive couple equally. The inverter chain switches the pair break-before-make in one direction and make-before-break in the other, so the kick drains into WE on one edge and into DUMP on the other, depending on which switch conducts at that moment. For that reason, making the coupling symmetric would not have worked, and the couplings had to go.

We traced the couplings by deleting single extracted capacitors from the tt netlist and rerunning only the charge transient (a copy of the bench under build/, at the same settings). With every wiring capacitor removed, q_fc fell to the schematic's 0.050 fC. Removing all of ncom's capacitors gave -0.22 fC, and removing all of pcom's gave 0.53 fC. The sensitivities of q_fc were about 0.9 fC per fF for ncom to snkp, -0.3 fC/fF for ncom to snkn, -0.8 fC/fF for pcom to srcn, +0.9 fC/fF for pcom to srcp, and -0.1 fC/fF for vcn to snk. The direct couplings to WE did not change q_fc.

## Fix
We made two changes, each checked with `signoff sim signoff/dac.toml dac_block` on the extracted DAC:

| Change | tt q_fc (fC) | ss_cold | ff_hot |
|---|---|---|---|
| First drawing | 0.54 | | |
| WE bus on top of the channel, WE stubs 2 um from the gate drops | 0.42 | 0.32 | 0.52 |
| pcom and ncom on metal-3 straps above the device rows, drive buses between the VDD and VSS buses | 0.055 | | |
| WE also on a strap above the rows (no WE bus) | 0.055 | 0.050 | 0.075 |
| Schematic, for comparison | 0.050 | 0.030 | 0.071 |

The coupling from any switch drive to pcom or ncom is now 0.02 fF, and from srcn and snkp to WE it is under 0.02 fF. The charge towards the source and the sink at tt is now -0.23 fC and +0.34 fC, which matches the schematic. The layout adds at most 0.02 fC of net charge at the three corners. Its area is unchanged at 94,152 um2. The last row's figures come from `signoff run signoff/dac.toml` (SIGNOFF PASS).

The remaining 0.05 fC to 0.07 fC comes from the switches themselves. The spread from Vt mismatch of the switches (see "DAC source switches: Vt mismatch leaves charge in WE") is a property of the circuit and was not rerun on the extracted DAC.
