# Startup bench passed a slow tail as settled

## What we saw
The startup bench took each DAC half's final value as its own mean over 20 to 25 ms and drew the 0.1 % band around that mean. We fed that arithmetic a source half of 10 nA (1 - 0.009 exp(-t / 100 ms)) and a sink half of 10 nA from the start (tests/cases/startup_tail.sp with the bench's former control block). It printed:

| Figure | Value |
|---|---|
| final_src_na | 9.928 |
| src_settle_ms | 9.55 |
| settle_ms | 9.55 |

The locked 10 ms row would have passed, while the source half is still 0.9 % low at 2 ms and 0.7 % low at 25 ms. The stuck rule only asks for a final value within 1 % of 10 nA, so any second state within 0.1 nA of 10 nA passed as well.

## Cause
A reference taken from the end of the trace moves with the trace. A tail much slower than the 5 ms window is almost flat inside it, so the band sits on the tail and the half looks settled early.

## Fix
The settling arithmetic now lives in one control fragment, benches/include/startup_settling.spice, which the startup bench and the short deck both include.

- Each half's reference comes from an operating point of the same deck at full supply, run before the transient. The sources' DC values are those of full supply and their ramps apply to the transient only.
- A half counts as settled only within 0.1 % of that reference.
- A half whose current spreads by more than 0.02 % of its reference over 20 to 25 ms counts as never settled. The bench prints the spread as src_drift_pct, snk_drift_pct and drift_pct.
- A half whose reference is not within 1 % of 10 nA still counts as never settled, because the operating point could find the stuck state of the DAC's cascode bias too.

The short deck now prints ref_src_na = 10, final_src_na = 9.928, src_drift_pct = 0.0359, src_settle_ms = 24.99 and settle_ms = 24.99 (the whole run), and tests/startup.test fails unless it does. The same test checks that a 0.1 ms tail settles within 0.3 ms and that halves far from 10 nA read the whole run.

## Results
`signoff sim signoff/roustat.toml startup --corner tt` on the extracted blocks:

| Figure | Value |
|---|---|
| ref_src_na, ref_snk_na | 9.9986, 9.9952 |
| final_src_na, final_snk_na | 9.9986, 9.9952 |
| src_drift_pct, snk_drift_pct | 3.4e-7, 1.1e-7 |
| src_settle_ms, snk_settle_ms, we_settle_ms | 1.33, 1.76, 0.77 |
| settle_ms | 1.76 |

The operating point agrees with the mean of the late trace within 1 pA on both halves. The run took 1.4 CPU minutes.
