# Comparator leakage at ff_hot

The comparator draws no static current by design. Its supply current between decisions should be leakage of a few hundred pA.

## What failed

The first cut used minimum-length (0.15 um) PMOS devices in the clock inverter, the latch, the output inverters and the SR latch. At ff_hot the idle current was 41.8 nA with the clock low and 154 nA in the high half after the decision. A single pfet_01v8 of 1/0.15 um leaks 29 nA with 1.98 V across it at ff, 70 C, against 2.4 pA at 0.3 um and 25 pA for an nfet_01v8 of 1/0.15 um.

## Fix

Every PMOS in the comparator is at least 0.3 um long. The idle current at ff_hot fell to 0.27 nA, and the average power at ff_hot from 0.26 uW to 0.06 uW. NMOS devices stay at 0.15 um.
