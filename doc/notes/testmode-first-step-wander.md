# Test mode failed its wake-up check

With L near 1, the testmode bench stopped with "first step not settled to
0.1 % of full scale" at typical (`signoff sim signoff/laucap.toml testmode
--corner typ`), and so gave no gain error at all. Its even-odd pairs on the
first step wandered by 0.49 mV over four samples, against the 0.225 mV band.

Cause: the hold stage's common mode at the end of phi3 differs between even
and odd samples by about 0.5 mV and drifts for a dozen samples after the
reset, and a pair keeps half of that difference. The wake-up check belongs to
the channel's row, yet the test-mode bench ran it too.

Fix: the test-mode bench reads its steps without the wake-up and VALID
checks, which stay on the channel. A test covers a run whose VALID never
rises, which the test-mode reading accepts and the channel's refuses.
