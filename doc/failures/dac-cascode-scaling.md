# DAC cascodes not scaled with their branch currents

## What we saw
The sink half of the drawn DAC ran strong at every corner. The DAC block testbench on the extracted, merged DAC of commit f68105a (`signoff sim signoff/dac.toml dac_block --corner X`) read:

| Corner | i_src (nA) | i_snk (nA) | i_snk - i_src (nA) | gain_pct | q_fc (fC) |
|---|---|---|---|---|---|
| tt | 10.0019 | 10.0212 | +0.0193 | -0.115 | 0.055 |
| ss_cold | 9.98519 | 9.99892 | +0.0137 | 0.080 | 0.050 |
| ff_hot | 10.0166 | 10.0444 | +0.0278 | -0.304 | 0.075 |

The zero bench at ff_hot on the same commit (`signoff sim signoff/roustat.toml zero --corner ff_hot`) read -16.82 pA, of which -15.85 pA was the halves' imbalance and -0.97 pA leakage. A deck outside the project read -30 pA at ff, 70 C and 1.98 V.

## Cause
The reference cascode carries 100 nA, the two sink-reference cascodes 40 nA and the halves' cascodes 10 nA, all with one device (w=4 l=1) in weak inversion. At ten and four times the current density the cascodes need more gate drive, so their sources sit further from vcp and vcn, and the long reference stacks work at less drain voltage than the halves. An operating point of the DAC and bias schematics at tt gave:

- pref 1.364 V, pmid 1.323 V and psrc 1.261 V, so the source half sees 0.10 V more source-drain voltage than the reference diode.
- nmid 0.240 V against nsnk 0.281 V, so the sink half sees 0.04 V more than its NMOS reference.

The output conductance of the stacks turns both differences into current. The NMOS stack is nearest its knee, so the sink half gains most, and most at ff_hot.

## Which zero-input figure is right
The deck outside the project and the zero bench see the same mechanism through different model files. Its node voltages (nmid 0.231 V, nsnk 0.273 V at tt) are not those of the models that signoff loads (the kit's combined models). We loaded the kit's ngspice library instead (libs.tech/ngspice/sky130.lib.spice, whose FET models are the older per-corner files) into the same operating-point deck and got exactly those voltages:

| Operating point, schematic DAC and bias | Models | i_src (nA) | i_snk (nA) | (i_src - i_snk) / 2 (pA) |
|---|---|---|---|---|
| Old cascodes, tt | combined | 10.0019 | 10.0212 | -9.7 |
| Old cascodes, tt | ngspice library | 10.0015 | 10.0288 | -13.6 |
| Old cascodes, ff, 70 C, 1.98 V | combined | 10.0166 | 10.0442 | -13.8 |
| Old cascodes, ff, 70 C, 1.98 V | ngspice library | 10.0178 | 10.0730 | -27.6 |
| Scaled cascodes, ff, 70 C, 1.98 V | combined | 10.0130 | 10.0097 | +1.6 |
| Scaled cascodes, ff, 70 C, 1.98 V | ngspice library | 10.0141 | 10.0107 | +1.7 |

With the zero bench's -1 pA of leakage the older library gives about -29 pA, close to the outside deck's -30 pA. Its long NMOS stack loses twice as much current per volt near its knee. At ff, 70 C and 1.98 V the sink half runs 0.55 % strong for 46 mV between nmid and nsnk, against 0.28 % for 47 mV in the combined models.

For the models that the project is signed off on, the zero bench's -16.8 pA was right. The outside figure is what the older model files predict for the same circuit, and it passes the stretch limit of 20 pA only by the choice of model. We therefore removed the drain-voltage difference instead of relying on either model's output conductance. With scaled cascodes the two libraries agree within 0.1 pA.

## Fix
Each cascode now runs at the halves' current density:

| Device | Branch current | Before | After |
|---|---|---|---|
| xmcref | 100 nA | one w=4 l=1 | ten, m=10 mult=10, drawn as ten fingers |
| xmcmidp | 40 nA | one w=4 l=1 | four, m=4 mult=4, drawn as four fingers |
| xmcmidn | 40 nA | one w=4 l=1 | four, m=4 mult=4, drawn as four fingers |
| xmcsrc, xmcsnk | 10 nA | one w=4 l=1 | unchanged |

The fingers sit in the device rows where the single cascodes were, and the common-centroid arrays are unchanged. pref, pmid and psrc now agree within 0.6 mV, and nmid and nsnk within 1 mV.

We checked whether the NMOS stacks needed more headroom at ss_cold. A dac_nunit at 10 nA there carries 99.79 % of its 0.6 V current at 0.25 V and 99.89 % at 0.30 V, so at nmid = 0.27 V it is saturated and vcn was left as it was. At ff_hot the same stack is 0.4 % below its plateau at 0.30 V, which is why matching the drain voltages matters most at that corner.

## Results
`signoff run signoff/dac.toml` reads SIGNOFF PASS (DRC 0, LVS match) on the final layout, which also holds the start-up path of "DAC stuck at zero current after power-up". The merged netlist holds 248 devices. The dac configuration gained a row of its own, half_difference, which holds i_snk - i_src within 0.01 nA.

| Corner | i_src (nA) | i_snk (nA) | i_snk - i_src (nA) | gain_pct | q_fc (fC) |
|---|---|---|---|---|---|
| tt | 9.9986 | 9.99524 | -0.00336 | 0.031 | 0.096 |
| ss_cold | 9.98154 | 9.97891 | -0.00263 | 0.198 | 0.083 |
| ff_hot | 10.0135 | 10.0097 | -0.0038 | -0.116 | 0.125 |

The zero bench at ff_hot on this DAC (`signoff sim signoff/roustat.toml zero --corner ff_hot`, run once) reads -1.02 pA: -0.05 pA of imbalance and -0.97 pA of leakage. The DAC block testbench reads a larger difference because it runs at ngspice's default gmin of 1 pS, which the zero bench lowers to 1 fS. With gmin at 1 fS the operating-point deck gives -0.0002 nA at tt.

## Steering charge
The scaling alone left q_fc at 0.056, 0.049 and 0.078 fC (same command, commit c85e9b8). The start-up device and its routing raised it to the figures above, although no new coupling from a switch drive to WE, pcom or ncom appeared. We traced this by editing the extracted capacitors of the tt netlist and rerunning the DAC block testbench:

- The old layout held 0.31 fF from the snk bus to the vcn bus, which lay below it with no bus between them over the last 20 um of the drive buses. This coupling cancelled about 0.04 fC. Restoring only vcn's capacitors to their old values brings q_fc back to 0.056 fC.
- Without any capacitor on the drive nets q_fc is 0.033 fC. About 0.035 fC of the rest comes from the capacitance between the drive nets themselves (src, snk and their inverters), which sets the edge timing of the two steering pairs.

The VDD and VSS buses now run past the last drive drop, so that no bias bus is the nearest neighbour of a drive bus. This removed 0.43 fF from snk to pmid, which the start-up routing had brought in, but did not change q_fc. We kept the figures as they are, 0.125 fC at worst against the budget of 0.2 fC, and did not rebuild the cancellation on purpose.
