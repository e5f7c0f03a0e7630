# Settled pairs that still wandered

Once the staircase steps had to prove they settled within 45 uV, the pairs
of a settled step were found to wander by more than that. With the smooth
clock the channel at fast moved by up to 0.36 mV and test mode by up to
0.30 mV between its last two pairs, and the channel at typical by 0.17 mV.

Cause, first part: the sequencer's input bridge reads CLK only at the
solver's time points, so each phase edge came up to a time step late and the
sample period ran from 1245 to 1255 ns. The loop corrects the Vo that such a
sample gives, but each sample carries the hold stage's common-mode offset with
alternating sign (about ±14 mV at fast), and a window a few nanoseconds long
or short leaves a different share of it in each pair.

Fix: a source that drives nothing but a resistor puts a breakpoint 30 ps
after every clock crossing, so each edge reaches the sequencer on time. A
pulse clock with 1 ns edges does the same, but its four breakpoints a period
cost 43 % more CPU in test mode at fast (426 s against 298 s), against 13 %
for the breakpoints (336 s). A pulse clock also left the hold stage's common
mode jumping between two levels from sample to sample at slow, which moved
the pairs by up to 0.11 mV. With the breakpoints, once settled, the pairs of
the slow and typical runs of both benches and of test mode at fast move by
less than 12 uV.

Cause, second part: the channel at fast still swung by up to 0.25 mV between
pairs, in a pattern of four samples that began when the bench sensor's
capacitors were switched to the second step and never decayed. Test mode at
the same corner showed none of it. The same deck at reltol 5e-5 or 1e-5, or
at chgtol 1e-14, settled to within 11 uV, so the pattern is the solver's own
at reltol 1e-4. Tying the unused sensor capacitors to their stators in place
of leaving them floating did not change it, nor did 1 kohm in each sensor
switch. reltol 7e-5 settled too, and chgtol 3e-13 with reltol 5e-5 cut the
CPU by 30 % but moved Vo at -0.2 by 0.2 mV and read the gain error at
typical 0.08 % low.

Fix: the channel deck runs at reltol 5e-5 (1048 s of CPU at typical against
858 s at 1e-4). The model
bench's channel run keeps the smooth clock and 1e-4, because it allows 0.4 mV
between its last two pairs and the breakpoints would cost it 7 % (257 s
against 239 s at typical). These runs are in the recorded runs, under settled
steps.

Cause, third part: test mode had kept the configuration's 1e-4, and its
steps settled at the three locked corners. Run at the crossings of the
ranges (`signoff sim runs/crossings.toml testmode --corner ff_3v6_cold`), its
-0.2 step at ff, 3.6 V, -40 C held its pairs within 8 uV for ten samples and
then its last single sample jumped by 0.2 mV, so the last two pairs lay
0.100 mV apart and the step was counted unsettled. The same deck at reltol
5e-5 settled to 0.9 uV there.

Fix: the test-mode deck runs at reltol 5e-5 too, which costs it about 20 %
more CPU (637 to 745 s a corner against 520 to 576 s, eight runs at a time).


Cause, fourth part: once the outputs were read where VALID falls and the
hold stage's common mode was centred, the channel at the crossings of the
ranges (`make crossings-conversion` at 22085f8) left its +0.2 step at fs and
its -0.2 step at sf unsettled by a hair (48.2 and 48.6 uV), and test mode its
-0.2 step at sf (81.7 uV). Single samples on the output that F sat on moved
by 0.1 to 0.2 mV from sample to sample while the outputs stood still within
each sample, and every binding row held. The channel at fs settled to
4.7 uV at chgtol 1e-14, with 59 % more time points, and at reltol 3e-5 to
11.5 uV, with 12 % more; at sf, reltol 3e-5 settled the channel to 8.4 uV and
test mode to 7.6 uV (the decks of 22085f8 with the one option changed, one
run each).

Fix: the channel and test-mode decks run at reltol 3e-5.
