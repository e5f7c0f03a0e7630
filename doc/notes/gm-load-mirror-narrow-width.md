# Gm summing nodes 19 mV below VCM

The Gm stage's first common-mode loop left the integrator's summing nodes
18.8 mV below VCM with no mismatch at all.

Cause: the loads were single 4 um fingers mirrored from a 0.5 um reference.
The narrow-width effect of the reference made the mirror ratio 6.85 instead of
8, so the loads ran short and the common-mode loop used its range to make it up.

Fix: each load is eight 0.5 um fingers, the same finger as the reference. The
summing nodes now sit 1.2 mV from VCM (the block's own development run at typical, with an ideal integrator in
its bench; that bench is not kept).
