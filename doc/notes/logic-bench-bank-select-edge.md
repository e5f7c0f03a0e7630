# Release-order check fired when test mode ended

The testbench's release-order check reported AZ and the PM switch opening
100 or more half-periods before the banks left F, although the model
comparison found nothing wrong.

Cause: the check ran at every fall of the banks' F select. That select also
falls at slot 0 of the first sample after test mode or the wake-up ends,
which is no end of phi1.

Fix: the check runs only at a fall of an F select while the plate is at F
(phi1 and phi2), which slot 0 is not.
