# Startup bench with the bench reference off

## What we saw
We ran the startup bench once with the bench reference switched off, to show that it fails a DAC that does not start. The deck's reference parameter is not used in CI and was set on the command line:

    signoff sim signoff/roustat.toml startup --corner tt --at reference=0

Only the 100 GOhm shunt then feeds the bias mirror. The run (commit aab4a02, extracted OTA, Cint and DAC) printed:

| Figure | Value |
|---|---|
| final_src_na | 0.0042 |
| final_snk_na | 0.0014 |
| we_final_mv | 2.5 |
| src_settle_ms | 9.53 |
| snk_settle_ms | 24.99 |
| we_settle_ms | 24.99 |
| settle_ms | 24.99 |

signoff marked the startup row as missed at tt.

## Why it reads the whole run
With no reference the DAC carries a few pA, and WE sits 2.5 mV from VREF because the OTA has no bias. The source half's trace is flat after 9.5 ms and would pass the 0.1 % band on its own. Its final current is not within 1 % of 10 nA, so the bench counts it as never settled and settle_ms reads the whole run after the supply ramp (25 ms less 10 us).

The same rule reported the DAC's zero-current state in "DAC stuck at zero current after power-up".
