# Hold settling error of hundreds of uV that was not real

Cause: the settled value came from a second run, and two runs at reltol 1e-4
differ by about 100 uV of solver noise.

Fix: one run in which phi1 of two samples is held 41 slots longer; the value
at the end of that extension is compared with the value at the real end of
phi1, at reltol 1e-5. The settling error is 6 uV at typical (the block's own
development run, not kept).
