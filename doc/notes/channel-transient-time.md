# Whole-channel transient too slow for CI

The first channel transient (77 us of the staircase, pulse clock, `tran 1n`)
had not finished after 30 minutes on one thread, against the 6 minutes that the
plan allows.

Causes, found on a 4 us slice of the same deck:

- A `tran` step of 1 ns also caps the largest time step at 1 ns.
- The pulse clock puts four breakpoints in every 39 ns period, and ngspice
  restarts from a tenth of the interval after each of them: 28 time points a
  period even in power-down.
- With XSPICE parts in the circuit ngspice lowers trtol from 7 to 1, which
  nearly doubles the points around every switch edge (650 a sample).

Fixes: the bench clock is a smooth source with the same 1 ns edges through
50 ohm (8 points a period when idle), `tran 10n` leaves the step to the
truncation error, `set xtrtol=7` gives the XSPICE parts the analog default
again (419 points a sample), and the staircase holds each step for 10 samples
instead of 14 (59 us in all). The steps were later given 14 samples again
(69 us in all), because 10 samples at the slow corner's L of 0.46 left up to
0.9 mV of settling in the figures.

With the blocks as first cut, one whole channel transient at typical took
14.5 minutes on one thread (`signoff sim signoff/laucap.toml channel --corner
typ`, with trtol at 7), against the 6 minutes of the plan's simulation budget.
The remaining cost is the device count: about 600 PSP transistors, half of them
in the 24 level shifters and 26 standard-cell buffers, at about 420 time points
a sample.
