# Model: the steering charge costs half of its INL share

## What we saw
The drawn DAC's net charge is 0.84 fC for each pair of transitions at tt (q_to_src_fc -0.59 fC and q_to_snk_fc +1.43 fC, inl bench at tt on the extracted DAC). The INL budget and the design review's steering-charge finding count about 2 N min(x, 1 - x) transitions in a code, which makes about 2.1 LSB of INL from this charge alone. The model's 1,024-cycle sweep at tt gave 1.11 LSB with the charge and 0.58 LSB with it set to zero, and the mid-scale code moved by 0.9 count, not 2.1.

## Cause
The decision steers the DAC half a period after the strobe, and the double layer delays each step by 2.7 us. Near mid-scale the loop therefore settles into the bitstream 0110 0110 rather than 0101, with about 400 transitions in 1,024 cycles (397 at 0 nA in the model at tt). The count in the budget assumed a loop without that delay.

## Fix
None in the circuit. The model counts the transitions that the loop really makes, and the INL budget's line for the steering charge reads about half of the budget's estimate for a given charge. The inl bench prints the INL with and without the charge, so that the two shares can be read apart.
