# The phi2 noise deck at the slow corner needs a transient operating point

At ss, 3.0 V, 125 C the phi2 deck's operating point fails dynamic gmin, true
gmin and source stepping, and ngspice falls back to a transient operating
point, which completes.

A transient operating point can leave the self-biased core off, which would
make every noise source vanish. The bench therefore reads v(ib_gm) and
v(ib_hold) in every deck and stops when either is below 0.5 V. Both read
0.69 V and 0.93 V at typical. The estimate also stops when the loop gain from
the phi3 deck leaves 0.2 to 2.
