# Step lengths that signoff did not see

The channel deck took the staircase's step lengths as parameters
(first_samples, second_samples, third_samples) used only inside other
`.param` and `.csparam` lines. A run with `--at first_samples=26` stopped
with "SIGNOFF ERROR: the deck of bench channel never uses {first_samples}".

Cause: signoff did not count a parameter that appears only in `.param` and
`.csparam` lines as used by the deck (the sensor's capacitances, which appear
in element lines, were accepted in the same runs).

Fix: the PWL sources that switch the sensor's capacitors carry the step
times as expressions of the three parameters, and dC/C's source ends at the
staircase's last sample, so every parameter appears in an element line. The
default staircase is unchanged.
