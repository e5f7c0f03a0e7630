# Last two pairs of the model's channel run did not agree

The model bench's channel run at typical (14 samples after EN) settled Vo at
dC/C = 0.2 to 180.3 mV, but the last two even-odd pairs differed by 73 uV,
against the 20 uV (0.01 % of Vo) that the settling check first allowed. With
a fixed 11 samples after EN the slow corner's last pairs were 0.41 mV apart
and the fast corner's 0.53 mV.

Cause: at typical the loop had settled by the ninth sample after EN, and what
remained was a wander of up to 0.13 mV from pair to pair, the solver's
precision at reltol 1e-4 with the hold stage's common mode still drifting by
about 0.1 mV a sample. A tighter reltol would have about doubled the run's CPU
time. At slow the loop leaves about a quarter of the error each sample (L near
0.77) and at fast about a fifth with the sign alternating (L near 1.2), so 11
samples were too few there.

Fix: the run length follows the model's loop gain, which the block runs give
before the transistors start: three samples of wake-up, enough running
samples for (|1 - L| + 0.1) to fall below 1e-4, then the pair. The 0.1 covers
the transistors' own |1 - L|, which ran up to 0.08 above the model's. That is
11, 14 and 12 samples after EN at typical, slow and fast. At fast the pairs
still moved by 0.23 mV at the end, in a mode that alternates from one odd
sample to the next, while a run cut short shows millivolts of difference
(85.7, 9.1 and 1.8 mV in the first pairs). The check allows 0.4 mV between
the last two pairs, 0.22 % of Vo and under a quarter of the 1 % that the
agreement row allows.
