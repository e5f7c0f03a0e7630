# Model fault not caught at the slow corner

The planted slip for the model (the hold stage's output sources at a quarter
of their current) reads 1.10 % of model agreement at typical in the sign-off
run of CI at eefa460, against the 1 % limit. At slow the faulty channel does
not settle within the model bench's run (its last two pairs were 49 mV apart),
so the bench stops with an error there, and sign-off counts an error at any
corner as no catch.

Cause: with a quarter of the current the hold stage slews the charge of S1, S2
and PM at the start of phi1 (at typical VOP was still 2.6 mV off its held
value when PM was released). Why the loop stops settling at slow rather than
only reading a larger error was not traced.

Tried: a half and a third of the current. The half settled everywhere but gave
at most 0.39 %; the third did not settle at slow either (runs record, model
fault candidates). The fault stays planted and listed as open.

A slower hold loop (Miller capacitors at 4 or 6 pF) left the slow corner's
last pairs 0.44 mV apart, still creeping up, because the hold stage's
switched-capacitor common-mode loop takes only a third of its error out each
sample and the run length comes from the model's L, which does not hold it.
Fix: the model bench runs a channel whose last pairs differ by more than
0.4 mV but at most 1.6 mV once more, at its longest length of 20 samples
after EN. With the 6 pF slip the second run at slow settled to 0.4 uV and read
1.65 % of agreement, and typical read 1.15 % (runs record, model fault
candidates), so this slip is planted as the model fault that is caught. The
sign-off runs of CI read the same, and 1.102 % and 1.609 % in the one run
with a pulse clock in the model bench. A swing as wide as the quarter-current slip's at
slow is not run again.

# Model bench run length

Shortening the model bench's channel run to settle to 5e-4 instead of 1e-4
left the fast corner's last two pairs 0.35 mV apart in the CI run of f39f512,
near the 0.4 mV settled check. The run length went back to 1e-4 (13 / 10 / 11
samples after the first boundary at slow / typical / fast by the model's L),
and the CI run of eefa460 read 27 / 152 / 60 uV at typical / slow / fast.

Later fix: the model bench no longer stops on a run that has not settled. It
reads such a run at whichever of its last two pairs lies farther from the
model, prints `transistor_unsettled = 1`, which a row of the project's
configuration holds at zero, and runs no second, longer channel. With the
quarter-current slip at slow the last pairs lay 61.6 mV apart and the
agreement read 33.5 %, so the slip is caught there as a failing figure. The
6 pF Miller slip at slow, which had needed the second run, now reads 1.82 %
at the worse of its last two pairs, which lay 0.65 mV apart after 12 samples
(runs record, settled steps).
