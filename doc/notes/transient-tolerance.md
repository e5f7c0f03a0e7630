# Transient tolerance and the channel's gain error

To cut the CI time, the channel transient at typical was run with reltol at
1e-3 in place of the configuration's 1e-4, and with 1e-5 as a reference, on
the same tree (`signoff sim` with a copy of signoff/laucap.toml whose only
change was reltol).

| reltol | CPU time | gain_error_pct | Vo at +0.25 / +0.2 / -0.2, mV | reading_error_mv |
|---|---|---|---|---|
| 1e-3 | 11.5 min | 0.050 | 225.30 / 180.09 / -180.08 | 0.312 |
| 1e-4 | about 20 min (CI run) | 0.176 | 225.53 / 180.27 / -180.35 | 0.534 |
| 1e-5 | 40.4 min | 0.200 | 225.46 / 180.41 / -180.29 | 0.464 |

At 1e-3 the run was 1.7 times faster, but Vo moved up to 0.32 mV from the
1e-5 reference and the gain error read 0.15 % low, so the figure would flatter
the circuit. At 1e-4 Vo lies within 0.14 mV of the reference and the gain
error within 0.025 %. The configuration keeps reltol at 1e-4, and the CPU
time is cut elsewhere.
