# Integrator state grew 0.12 % a sample

Cause: the wide output switch that joins Cint to the OTA injected a charge that
followed the signal.

Fix: 2 / 4 um switches. The growth fell to about 0.04 % a sample.
