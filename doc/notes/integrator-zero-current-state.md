# Integrator drew no current

The first integrator drew 2.6 uA in all and did nothing.

Cause: the cascode of the PMOS bias mirror took its gate from a voltage that
itself came from that mirror, which gave the bias a stable state with no
current.

Fix: the cascode gate comes from the other cascode bias, which is fed directly
from ib.
