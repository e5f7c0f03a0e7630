# Gm offset from a control trunk beside a steering node

The first extracted Gm core gave 1.67 mV of residual offset in `gm_offset` at
typical with no mismatch, against a limit of 0.5 mV for the worst of 20
seeds.

Cause: the vertical Metal4 trunks left of the rows were placed in the order
in which their nets were met. The gsg trunk ran beside the steer1 trunk and
the gsg_b trunk beside steer2, each pair coupled by about 2 fF, while steer1
saw almost nothing of gsg_b and steer2 almost nothing of gsg. The sign-select
lines swing the full supply in opposite directions between phi2 and phi3, so
each edge put a charge of opposite sign into the two integrator inputs. That
charge reverses with the chop sign, exactly like the Gm offset, and the chop
kept it.

Fix: the trunks are placed in a fixed order, with every switch control next
to the rows, VDDA between the controls and the signals, each output net
(xp, steer1, d1 and their partners) beside the same kind of neighbour as its
partner, and VSS, g_return, the plate and g outermost next to the capacitor.

With the fixed order every control couples less than 0.1 fF to each steering
node, the same to both, and `gm_offset` at typical with no mismatch gives
0.040 mV on the extracted core (0.003 mV on the schematic). The integrator
move per 1 mV of PM step rose from 1.90 mV to 2.36 mV, against 2.58 mV on the
schematic.
