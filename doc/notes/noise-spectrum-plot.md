# The noise decks wrote no spectrum

The first noise bench run stopped with "no such vector onoise_spectrum".

Cause: after a `noise` sweep ngspice leaves the integrated-noise plot current,
and the spectrum sits in the plot before it. Plot names are numbered across
analyses (ac1, ac2, noise2, noise3), so no fixed name finds it.

Fix: each deck runs `setplot previous` before `wrdata`. A single-frequency
sweep makes no integrated plot, so the device deck reads onoise_spectrum
directly.
