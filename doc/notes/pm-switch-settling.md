# The proof-mass switch did not settle the F swap at ss, 3.0 V, 125 C

At the crossing of the ss models, VDDA = 3.0 V and 125 C (wcs passives, VDDL
at 1.08 V) the channel read a gain error of 0.156 % and a reading error of
0.417 mV, with Vo = 179.86, -179.58 and 224.64 mV at dC/C = +0.2, -0.2 and
+0.25 (`signoff sim signoff/laucap.toml channel --corner slow --at vdd=3.0
--at temp=125`). The slow corner read 0.043 %.

Cause: F swaps by twice Vo at the start of every sample, and the part of that
step not carried by C1 and C2 passes the PM switch into about 4.4 pF. The
switch (0.5 um NMOS, 1.2 um PMOS, both 0.45 um long) had 10.4 kohm at 1.5 V
at the crossing against 6.3 kohm at the slow corner, so the residue at the
release of PM was about four times larger. It changes sign with F, so the
chop keeps it.

Fix: both devices are twice as wide (1 um and 2.4 um), so the PMOS still
balances the NMOS near 1.5 V and the resistance at the crossing is 5.2 kohm.
The crossing then read 0.048 % and 0.191 mV (Vo = 180.19, -179.98 and
224.94 mV).

The wider switch has a cost that is still open. The signal-dependent part of
the switch charge scales with the gate area of both devices, because their
channel charges change with F in the same direction, and it lands on C_PM. At typical the gain error rose from 0.069 %
(sign-off run of CI) to 0.145 % and the reading error from 0.139 to 0.407 mV
(Vo = 180.28, -180.24 and 225.41 mV). Both stay far inside their limits, but
the switch now puts more charge on PM than before. An NMOS-heavy switch needs
less gate for the same resistance. At the crossing and F = 1.725 V a 1.2 um
NMOS with a 0.8 um PMOS 0.4 um long has 7.5 kohm, against 10.9 kohm for the
original pair and 5.5 kohm for the doubled one, with 12 % more gate area than
the original. It leaves a net constant charge, which the chop moves to fs/2.
It has not been run in the channel.
