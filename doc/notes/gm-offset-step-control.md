# gm_offset read off its converged value without the clock's time steps

The gm_offset bench takes its phases from PWL sources generated from the
sequencer's RTL (`benches/gm_offset_phases.py`) in place of the co-simulated
sequencer. At the clocked bench's settings (chgtol 1e-13, steps up to the
10 ns of `tran`) it read seed 2 at typical as 0.1257 mV, against 0.1156 mV
from the same deck at reltol 1e-5, chgtol 1e-14 and steps of at most 1 ns.
The clocked bench had read 0.1218 mV.

Cause: the clock's edges were breakpoints every half period, and after each
one ngspice restarts with a small step. Without them the steps grow to 10 ns
through every phase. Against the reference run, the integrator's error then
grows linearly through phi2 and falls through phi3 with nearly the opposite
slope, so the Gm stage's output current itself differs: the state that
auto-zero and the stage's common-mode loop leave behind is integrated too
coarsely, and the large phi2 and phi3 charges no longer cancel alike.

Fix: `tran` holds every step to 3 ns. To pay for the extra quiet points, the
charge floor is raised from 0.1 pC to 3 pC, which makes each switch edge
cheap. In Newton iterations, a measure that does not depend on the machine's
load, the bench takes about 14,500 a seed against 39,500 for the clocked
bench (`rusage all` in hand-run copies of the decks).

The charge floor has a cost at the extreme corners. At slow the bench reads
0.0968 mV against 0.0821 mV at the reference settings, and at fast 0.0191 mV
against 0.0280 mV. At slow the summing nodes' common mode at the end of a
sample sits up to 0.15 mV below the reference run, so the floor is too coarse for
the small charges of the Gm stage's common-mode loop there. The clocked bench
read 0.0836 and 0.0280 mV at its own settings and 0.0822 mV at slow at the
reference settings, so both benches measure the same offset. The sign-off
row is at typical alone, where the six seeds with reference runs lie within
0.0065 mV of them, as the clocked bench did (up to 0.0062 mV).

Runs of the nine-sample deck on one seed each (seed 2 at typical, the
nominal at slow and fast):

| chgtol | Largest step | Typical, mV | Slow, mV | Fast, mV | Iterations (slow) |
|---|---|---|---|---|---|
| 1e-14, reltol 1e-5 | 1 ns | 0.1156 | 0.0821 | 0.0280 | 99,452 |
| 1e-13 | 10 ns | 0.1257 | 0.0857 | 0.0288 | 27,169 |
| 1e-13 | 3 ns | | 0.0843 | | 31,991 |
| 3e-13 | 3 ns | 0.1204 | 0.0830 | 0.0304 | 23,437 |
| 1e-12 | 3 ns | 0.1194 | 0.0935 | | 18,603 |
| 3e-12 | 3 ns | 0.1173 | 0.0968 | 0.0191 | 16,954 |
| 3e-12 | 2 ns | 0.1161 | 0.0973 | | 20,451 |

The product of chgtol and trtol sets the floor: chgtol 1e-12 with trtol 2
read 0.0834 mV at slow in 24,098 iterations, no cheaper than chgtol 3e-13.
Raising the Gear order to 3 or 4 with longer steps read seed 2 at 0.129 and
0.132 mV. An `option` given while a stopped transient waits for `resume` is
not applied, so the floor cannot be tightened for the quiet samples alone.
Where a run at slow or fast must be exact to a few microvolts, chgtol 3e-13
does it for about 1.6 times the CPU.
