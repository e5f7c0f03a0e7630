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

# Charge floor

A profile of a 4 us copy of the gm_offset deck (`rusage all`) showed 85 % of
the time in loading the devices, and the time points gathered at the switch
edges: a slot where a phase changes took 35 to 115 points a sample, a quiet
slot two, with steps down to 15 ps. The level shifters' and switches' gate
charges are a few femtocoulombs, far below the default charge floor (chgtol,
1e-14 C) that scales reltol in the truncation-error test, so every edge was
stepped as finely as the precision capacitors.

Raising chgtol to 1e-13 cut the channel transient at typical from about 20 to
11.5 minutes, and moved Vo by at most 0.12 mV from the CI run at the default,
with the gain error 0.02 % higher. 3e-13 was faster again but moved the gain
error by 0.05 %, and 1e-12 with abstol 1e-10 doubled the hold stage's
common-mode offset, so neither was taken. The channel, test-mode and model
transients set chgtol to 1e-13 in their decks.

At first the gm_offset bench kept the default, because at 1e-13 one seed's
offset moved from 0.02 to 0.43 mV. The cause was the clock source, not the
floor (notes, clock edge timing). With a clock whose edges are breakpoints,
gm_offset's seeds read within 0.005 mV of a reltol 1e-5 run at 1e-13, and
the bench takes the floor too.
