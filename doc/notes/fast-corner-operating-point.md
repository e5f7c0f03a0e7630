# No operating point in power-down at the fast corner

The powerdown bench stopped at the fast corner with "Transient op failed,
timestep too small": gmin stepping, source stepping and the transient operating
point all failed, and every node came back as nan. The same deck found its
operating point at typical (0.231 uA), and the channel deck at fast found it
only through the transient fallback.

Cause: in power-down many nodes of the switched-capacitor blocks are held by
capacitors and off switches alone, and at 3.6 V and 125 C the solver found no
consistent start for the latches of the level shifters around them.

Fix: every transient bench ramps its supplies and references from zero in
50 ns and starts with uic, as a chip powers up, so that no operating point is
needed. The powerdown bench then read 0.312 uA at the fast corner.
