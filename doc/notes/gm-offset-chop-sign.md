# gm_offset read the chopped Gm stage as moving against its input

The first gm_offset run stopped with "the integrator moves against the applied
step".

Cause: the measurement took each sample's integrator move as it was, but odd
samples steer the Gm stage's output with the opposite sign, so the moves of a
known proof-mass step alternated in sign and averaged to nothing, and so did
the offset.

Fix: the bench saves f_odd, and the measurement multiplies each sample's move
by the sample's sign before it compares quiet and driven samples. A test reads
the same run without the parity and must fail. The nominal run then gave
offset_mv 0.164 mV.
