# Bench sensor with a behavioural capacitor lost charge

With the switches fixed, the channel balanced VOP near 1.615 V on even samples
instead of 1.68 V at dC/C = +0.2, and the proof-mass steps did not match the
bench capacitors: a 0.4 pF difference between C1 and C2 acted like 0.09 pF.

Cause: the sensor's dC/C term was a B source, i = ddt(C(t) v), in parallel with
fixed 1 pF capacitors. ngspice integrates ddt() in a B source on its own
approximation, and the charge it delivered at each stator step was about a
fifth of the intended one.

Fix: each value of dC/C has its own pair of real capacitors, connected to PM
by bench switches in the middle of phi1, while S1, S2 and PM all sit at F and
no capacitor carries a voltage. A capacitor that is switched out floats at
zero volts until it is used again.
