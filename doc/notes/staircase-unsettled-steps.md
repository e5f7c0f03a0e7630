# Staircase steps read before they had settled

The channel and test-mode benches took the last even-odd pair of each step
as its settled value and never checked it. In test mode at slow the -0.2
step was read 7 samples after it began, when its pairs still moved by 4.8 mV
every two samples; the settled value lay about 0.3 mV further on. In the
channel at slow the -0.2 step moved 3.9 mV between its last two pairs, and
the gain error read 0.396 % where the settled steps give 0.41 to 0.43 %.

Cause: the steps (13, 7 and 7 samples in the channel, 9 and 7 in test mode)
were sized for L near 1 at typical. At slow each sample leaves about a
quarter of the error (L near 0.75), so a 360 mV step needs about nine
samples to come within a few microvolts, and the first step also carries the
next stage's first charge when VALID rises, which moves the pairs by up to
0.18 mV for four samples.

Fix: the measurement reads a step only once its last two pairs agree within
a fifth of the 0.1 % band (45 uV). A step that does not is named on the
bench's error output, is read at whichever of its two last pairs gives the
larger error, and is counted in `unsettled_steps`, which a row of the
project's configuration holds at zero in both benches. The steps were then
set from runs at slow with longer steps (18 and 16 samples, breakpoints at the
clock crossings, and the set channel deck itself). The channel's first step
lasts the 16 pairs after which its last two pairs stay inside the band at
slow, and every other step one sample more than slow needs.

| Bench | Step | Slow needs | Set | Settle figure at slow at the needed length |
|---|---|---|---|---|
| channel | +0.25 from EN | 16 pairs | 16 pairs | 8 uV (44 uV a pair earlier) |
| channel | +0.2 | 9 | 10 | 30 uV |
| channel | -0.2 | 11 | 12 | 25 uV |
| testmode | +0.2 from EN | 15 | 16 | 31 uV |
| testmode | -0.2 | 11 | 12 | 27 uV |

The channel run grew from 35.3 to 51.5 us and the test-mode run from 22.8 to
37.8 us.
