# Loop bench found no operating point with all fixtures in one deck

The loops bench took 6.4 minutes of one core at typical against about one at
slow and fast (`signoff sim signoff/laucap.toml loops --corner typ`), and at
the crossing ss, 3.0 V, 125 C it found no operating point at all: gmin and
source stepping failed, the transient fallback stopped with 'timestep too
small' at node vcm, and the hold fixture's outputs read NaN.

At typical each of the deck's five operating points first ran 2000 direct
Newton iterations (itl1, raised for the slow corner), failed, failed again in
dynamic gmin stepping, and converged in true gmin stepping: 78 s of CPU each.

Tried, and not kept:

- Switching the ac excitations with `alter` instead of `alterparam` and
  `reset`. ngspice still solves the operating point of every `ac` from the
  start (425 s of CPU, the same margins). The `alter` form stays.
- `.option noopiter`. At typical dynamic gmin stepping then converged in 11 s,
  but at slow and fast it failed and the run had not ended after 7 minutes.
- Lower itl1 with more gmin steps, or a larger gmin, at ss, 3.0 V, 125 C.
  Each failed as before.
- A VCM source of its own for each fixture. Gmin stepping still failed.

Cause: the fixtures share only the supplies, the bias and VCM, but the
combined matrix, with its 1e15 H inductors and 1 Tohm resistors, defeats
Newton's method. Each group alone converges at once: the hold fixtures in
1.5 s at ss, 3.0 V, 125 C.

Fix: the bench is a command (`python3 -m benches.loops`) that runs the
integrator, hold and Gm groups as three decks of their own and merges their
loop gains on the shared sweep. The hold stage's differential margin came out
the same as the single deck's to the digit (72.331 deg at typical). The
common-mode margins moved with the 4.5 pF Cint and the drawn core, which the
Gm common-mode fixture carries (at fast 95.6 deg against 110.0 in the first
cut). Each corner took under a minute of CPU, 16 s at ss, 3.0 V, 125 C.

At the crossing tt with wcs passives the hold group then failed on its own:
its starting guesses (.nodeset) sent the first iteration to nan, and ngspice
gave up after 9 minutes. Without them it converged within two minutes there,
but at typical it ran over 5 minutes, so the guesses stay and the bench tries
a failed group once more without them.
