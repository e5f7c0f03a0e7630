# Noise transient fit missed the chop

The seeded noise transient first compared the transistors with the estimator
by fitting Vo[k+1] - Vo[k] = a e[k] - L Vo[k] + c over 25 samples, and read a
transfer ratio of 0.635 with L = 1.84 and a residual of 2.2 mV
(`make run-noise-transient`).

Cause: a single sample of Vo carries the hold stage's common-mode offset with
the sign of the chop, about 6 mV here, against 2.5 mV rms of injected noise,
and a constant c cannot take it up.

Fix: the fit has a term d (-1)^k. On the same run folder the ratio came to
0.997, L to 0.913 against the estimator's 0.890, and the residual to 114 uV.
A test fits a loop with such an alternating offset.
