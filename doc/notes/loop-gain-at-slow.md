# Loop gain near 1 at typical left the slow corner slow

With Cint at 5 pF, L was about 1.0 at typical and fast but 0.65 at the slow
corner, and a step of 0.4 in dC/C had not settled within seven samples there
(0.8 mV left at dC/C = -0.2, `signoff sim signoff/laucap.toml channel --corner
slow`). The staircase of the channel bench holds each step seven samples.

Cause: gm follows the rppd resistor and L also follows the MIM capacitors, so
L spreads by about 1.5 from slow to fast; at L = 0.65 each sample leaves a
third of the error.

Fix: Cint is 4.5 pF a side, which puts L near 1.1 at typical and fast and near
0.75 at slow, so the residue of each sample is a quarter or less at every
corner.
