# Hold noise deck without a direct operating point

With the hold stage's input pair on its own tail bulk, the model bench
stopped at ss, 3.6 V, -40 C, at fs and at tt with wcs passives (`signoff sim
runs/crossings.toml model` at c411d27): the hold noise deck's operating
point failed gmin and source stepping and needed ngspice's transient
fallback, which the bench refuses. The locked corners and the other
crossings converged.

Cause: the hold OTA's inputs and sense node reach their operating point only
through 10 Gohm resistors to the outputs, and the solver started all of
them from zero.

Fix: the hold branch of the noise deck sets every hold node to VMID as a
starting point (`.nodeset`). The model bench then ran at the three crossings
(agreement 0.014, 0.269 and 0.242 %, settled), and the noise bench at slow
and 125 C read the same 0.673 uV/rtHz as before.
