# Gm loops could not be opened from a bench

The auto-zero loop closes on the Gm gate and the common-mode loop on the load
gates, both inside the block, so no bench could insert a probe. A first cut
opened them with instance parameters and .if blocks in the cell, which
signoff's netlist reader expanded into duplicate devices.

Fix: the cell gm is a wrapper around gm_core, which brings both ends of each
loop out as a pair of ports; gm joins them, and the loops bench opens them.
The integrator and the hold stage are built the same way.
