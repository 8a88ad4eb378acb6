# Characterisation: a DC sweep of the OTA's output range took ten minutes

## What we saw
The first deck that read the OTA's output range from its gain swept WE open loop over 6 mV in 2 uV steps and took the incremental gain from the derivative of VOUT. At tt on the schematic the OTA deck then took 10 min 5 s of one core, and the whole model_params run 10 min 23 s, against under 15 s for each of the other decks (`signoff sim signoff/roustat.toml model_params --corner tt --schematic`). It read 0.343 V and 1.505 V for a 6 dB drop from the sweep's largest gain.

## Cause
The deck solved the OTA and its bias block, with their long series stacks, at 3,000 DC points, and each point took about 0.2 s. The derivative of a high-gain open-loop sweep also needs small steps, so the cost cannot be cut much by coarser points.

## Fix
Each end of the range is now bisected in ten steps, with VOUT held by the DC-only feedback path and moved by a source in series with it, as the ota_block bench moves it. Each step is one AC analysis at 1 Hz. The OTA deck takes about 3 s and read 0.315 V and 1.517 V at tt, where the gain is 6 dB below its value at VREF (72.4 dB). The open-loop copy of the OTA and its bias left the deck.
