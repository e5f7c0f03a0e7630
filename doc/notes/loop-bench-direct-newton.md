# Loop bench spends its time on the operating point at typical

The loops bench took 6.4 minutes of one core at typical against about one at
slow and fast (`signoff sim signoff/laucap.toml loops --corner typ`). Each of
its five operating points first ran 2000 direct Newton iterations (itl1,
raised for the slow corner), failed, failed again in dynamic gmin stepping,
and only then converged in true gmin stepping: 78 s of CPU an operating point.

Tried, and not kept:

- Switching the ac excitations with `alter` instead of `alterparam` and
  `reset`. ngspice still solves the operating point of every `ac` from the
  start (425 s of CPU, the same margins). The `alter` form stays, since it
  leaves the deck's sources as plain values.
- `.option noopiter`. At typical dynamic gmin stepping then converged at once
  (11 s, v(h_op) the same to seven digits), but at slow and fast it failed and
  the run had not ended after 7 minutes.
- Each group of fixtures alone (Gm, hold stage, integrator) converges by
  direct Newton in 20 to 46 s; only all of them together fail.

The cost stands at typical. It is counted in the CI time.
