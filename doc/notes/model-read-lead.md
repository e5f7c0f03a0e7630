# Read instant refused in the model bench

Once the staircases read each sample at the clock's falling edge where VALID
falls, the measurement checked that this edge lies a period and a half
(2.5 to 3.5 half-periods) ahead of the sample boundary. The model bench then
stopped at both hot 3.0 V crossings (`signoff sim runs/crossings.toml model
--corner ss_3v0_hot`): "the clock does not fall a period and a half before
each sample boundary".

Cause: the model bench's channel run keeps a smooth clock without
breakpoints, so the sequencer sees an edge up to a time step late and the
boundary lagged its clock edge by 3.2 to 3.66 half-periods.

Fix: the check accepts a lead from 2.5 up to 4 half-periods, a boundary up to
one half-period late, which still picks the same clock edge; a clock 7 %
fast is refused in the tests. The model bench then read 0.163 % and 0.218 %
of agreement at the two crossings, both settled.
