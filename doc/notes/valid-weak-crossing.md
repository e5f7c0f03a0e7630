# VALID early at ss, 3.0 V, 125 C

With VALID seven samples after the two-sample reset, the channel at ss, 3.0 V,
125 C marked a first VALID on a Vo 0.385 mV from its settled value, 0.17 % of
full scale, where VALID stands for 0.1 %. At the locked corners it read 0.10
to 0.19 mV.

Cause: L is about 0.69 at that crossing, so after a full-scale step from EN
seven samples leave about 0.3^7 of the step, and the hold stage's common mode
(36 mV off there) adds its own settling to the first pairs.

Fix: VALID comes eight samples after the reset (SETTLE_SAMPLES = 8, one
sample more of VALID latency, 14.6 us after EN). The same crossing then read
0.007 mV (`signoff sim signoff/laucap.toml channel --corner slow --at vdd=3.0
--at temp=125`), and the sign-off run of CI at eefa460 read 0.09 / 0.18 /
0.21 mV at typical, slow and fast.
