# Logic testbench took five minutes

The first version of the self-checking testbench ran for 4 min 50 s in Icarus
for about 820,000 checks, mostly in the testbench and the reference model
rather than in the sequencer.

Cause: a task call costs Icarus far more than the statements inside it. The
model worked out its outputs in a task at every clock edge, and the testbench
called its property checks as tasks at every check.

Fix: the model's outputs are continuous assignments from the sample state and
the slot, the testbench runs its property checks only at a check where an
output moved (outputs move only at clock edges), and the stimulus spends fewer
samples on long waits while it still sweeps every pin across every slot. The
whole bench, with about 470,000 checks, now takes under 30 s.
