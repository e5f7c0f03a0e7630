# Vo read inside the kick of the sample boundary

At ss, 3.0 V, 125 C (`signoff sim runs/crossings.toml channel --corner
ss_3v0_hot`) the channel read a gain error of 1.321 % and test mode 1.299 %,
every step settled, with the hold stage's common mode 47 mV off. The design
review read 0.29 % there on the tree before the F select followed the hold
pair controls.

Cause: the staircases read each sample 1 ns before PL_PM crossed half VDDA.
With VDDL at 1.08 V the level shifters are slowest at this crossing, and that
instant came 2 ns after VALID fell, when the boundary's edges had already
started to kick the outputs (VOP rose by 42 mV and VON by 29 mV within a
nanosecond, in a one-off copy of the channel deck that saved the hold
stage's nodes, not kept in the project). Since the F
select follows hold_a and hold_b, the gate that releases F switches at that
edge and kicks only its own output, so Vo read 6.4 mV high in even samples
and 1.2 mV low in odd ones. The 47 mV was the kick, not the hold stage's
common mode, which was 15 mV at the instant VALID fell.

Fix: each sample is read at the clock's falling edge where VALID falls, as
the next stage takes it. VALID now comes from one falling-edge flop and
closes at slot 61, a period before the Gm output gate closes, because that
gate's edge moved the outputs by 0.37 mV at typical 2 ns after the read when
VALID closed at slot 63 (output_hold, a run that was not committed). The
outputs now stay within 45 uV for 40.9 to 41.5 ns after the read at every
corner and crossing run, and the channel read 0.245 % at ss, 3.0 V, 125 C
with the hold stage unchanged (4cc7582). The output_hold bench follows the
held output after the read instant at this crossing in CI.
