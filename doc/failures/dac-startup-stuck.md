# DAC stuck at zero current after power-up

## What we saw
The first runs of the startup bench found the DAC dead at every locked corner. Both halves read a few pA, and settle_ms read the whole run:

| Run | Corner | Source half (nA) | Sink half (nA) | settle_ms |
|---|---|---|---|---|
| scaled cascodes, commit c85e9b8 | tt | 0.0042 | 0.0025 | 24.99 |
| scaled cascodes, commit c85e9b8 | ss_cold | 0.0035 | 0.0026 | 24.99 |
| scaled cascodes, commit c85e9b8 | ff_hot | 0.0056 | 0.0039 | 24.99 |
| old cascodes, a copy of commit f68105a with the bench | tt | 0.0042 | 0.0025 | 24.99 |

Each was `signoff sim signoff/roustat.toml startup --corner X`. These runs used the first draft of the deck, which had the same ramp, drives, final values and stuck rule as the committed one and differed only in how each trace's settling time was found. The state is therefore not new with the scaled cascodes.

A copy of the tt run that saved the DAC's inner nets showed the state at 5 ms: vcp at 1.61 V, nmidd at 10 mV, the DAC's iref pin pulled to 0 V by the bias mirror, pref and pmid at VDD and vcn at 1.18 V. nmidd crept up by less than 1 mV a millisecond.

## Cause
The cascode bias is a loop. vcp is pulled down by xbiasp, whose gate is nmidd, and nmidd is fed through xmcmidp, whose gate is vcp. During the supply ramp the narrow diode xdiodep holds vcp within 0.2 V of VDD, so every PMOS cascode is off. The reference diode then carries nothing, the bias mirror pulls the iref pin to 0 V, and the sink reference has no path into nmidd. Only leakage of xmcmidp charges nmidd, and it is too small to start the loop within a frame.

## Fix
An NMOS start-up device (xmstart, w=0.42 l=1) is placed from pmid to nmidd with its gate on vcp. While vcp sits near VDD it passes the sink reference's own current around xmcmidp into nmidd, xbiasp turns on and pulls vcp down, and the cascodes take over. Once running, vcp lies below nmidd (vcp - nmidd is -0.38 V at tt, -0.61 V at ss_cold and -0.12 V at ff_hot), and the device is off. It leaks below 1 fA at ff_hot (operating point of the schematic with gmin at 1 fS), and because it bypasses a cascode its leakage comes out of the sink reference's own current and draws nothing from the supply.

We did not break the loop by gating xbiasp from vcn. xbiasp is a unit of the NMOS common-centroid array, whose units share one gate track, so that change would need a second gate track through the array.

At tt the trace now runs as follows. During the ramp the iref pin follows VDD through the gate capacitance of the PMOS units, and the bias mirror's 100 nA takes about 0.33 ms to pull it down until xbiasn conducts. vcn then rises, xmstart charges nmidd until 0.73 ms, vcp falls in about 60 us, and the source half overshoots to 65 nA before both halves settle.

## Results
`signoff sim signoff/roustat.toml startup --corner X` for the locked corners, and `signoff sim benches/crossings.toml startup --corner X` for the crossings, on the extracted OTA, Cint and DAC of commit aab4a02 with the bias and comparator as schematics:

| Corner | settle_ms | Source half (ms) | Sink half (ms) | WE (ms) | Source, sink at 20 to 25 ms (nA) | CPU (min) |
|---|---|---|---|---|---|---|
| tt | 1.77 | 1.34 | 1.77 | 0.77 | 9.9986, 9.9952 | 1.0 |
| ss_cold | 1.96 | 1.48 | 1.96 | 0.001 | 9.9815, 9.9789 | 0.9 |
| ff_hot | 1.81 | 1.34 | 1.81 | 0.75 | 10.014, 10.010 | 1.4 |
| ss_0c_1v62_rclow | 1.96 | 1.48 | 1.96 | 0.001 | 9.9815, 9.9789 | 0.8 |
| ff_70c_1v62_rchigh | 1.89 | 1.36 | 1.89 | 0.001 | 9.9946, 9.9924 | 1.4 |
| sf_0c_1v62 | 1.86 | 1.38 | 1.86 | 0.002 | 9.9814, 9.9789 | 0.9 |
| fs_70c_1v62 | 1.96 | 1.43 | 1.96 | 0.001 | 9.9941, 9.9917 | 1.1 |

The sink half is the last to settle everywhere, and every corner is within 2 ms against the specification's limit of 10 ms. The CPU column is the user time of each `signoff sim` run alone on one core.
