# Loop-gain benches reported margins from failed operating points

At -40 C the integrator's and the hold stage's loop benches did not converge,
and the hold bench went on with numbers from an unconverged solution.

Cause: Cint's output plate and other switched nodes float in the phase under
test, and at -40 C the leakage left to the solver was too small.

Fix: 1 Tohm to every node (rshunt), starting guesses near the working state,
and a check that stops with an error when the hold stage's operating point is
not self-consistent. At 125 C the same floating nodes add phase lead below
1 kHz, so margins are read from 1 kHz up.
