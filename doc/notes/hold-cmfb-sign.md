# Hold CMFB first built with the wrong sign

Cause: a passive switched-capacitor sense node can only correct the first
stage through an inversion, and the first connection had none.

Fix: the sense node drives an NMOS pair whose current PMOS mirrors push into the
first-stage outputs.
