# Integrator transfer sweep settled on a false operating point

The first dc sweep of the integrator's transfer for the model drove the OTA
inputs from an unbounded servo (ten times the output error) and gave an output
that followed the target with the inputs 3.4 V apart, an operating point with
one input device off that no working amplifier has.

Cause: with the inputs free to go anywhere, Newton found a second solution of
the servo and the OTA together, far outside the input range.

Fix: the servo is limited to 0.2 V of input difference by a tanh, and the
outputs and the servo start from nodesets at VCM. An open-loop sweep of the
same OTA over 400 uV of input then matched the servo's curve (37,700 at the
middle, inverting).
