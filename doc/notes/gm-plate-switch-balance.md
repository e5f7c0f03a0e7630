# Plate switches added offset that moved with their width

With 0.5 um NMOS and 0.8 um PMOS plate switches the Gm stage showed 0.055 mV of
offset, and doubling both widths moved it by 0.069 mV, most of the 0.1 mV that
the plate fix allows.

Cause: near 1.5 V the NMOS channel charge dominated, so the switch left a net
charge on the plate each time it opened.

Fix: the PMOS was widened to 1.2 um, found in four runs (1.0 and 1.3 um, each
at normal and double width). The block's offset fell to -0.006 mV and the
width shift to 0.0005 mV (the block's own development run with the kit's
mismatch at seed 1, not kept). The proof-mass switch of the bridge uses the
same 0.5 / 1.2 um pair, because a 2 / 0.5 um switch there alone left -0.59 mV
on PM in the same development bench.
