# Integrator output lagged 10 % at the sample instant

Cause: a single-stage OTA needs I/gm of input to carry the Gm current, so its
output trails the ideal integral by about 11 mV per uA at the end of a window.

Fix: 4.5 kohm of rppd in series with Cint cancels the lag (0.13 % at typical,
1.3 % at the corners) for 8 degrees of phase margin. Cint also stays on the
OTA output until slot 65, half a period past the sample instant, so that the
charge still on the summing nodes reaches it: with both windows ending at slot
64, phi3 delivered 0.8 % less charge than phi2.
