# Test-mode gain and stator coupling

With the stators parked at F in test mode, 20 fF from each stator to PM moved
the test-mode gain error from 0.192 % to 0.315 % at typical, 0.12 % apart
where the design review asks for 0.05 %. The stators then follow F through
phi2 and phi3, after PM has left F, so any move of the held output in those
phases reaches PM through the stator coupling as charge. Which move it was
was not traced.

Fix: in test mode the stators rest on the references in every phase (S1 on
REFP, S2 on REFN through the even-sample switches), so a stator's coupling to
PM only adds a fixed capacitance to C_PM. The test banks keep their own drive
switches. The same testmode bench at typical then read 0.167 % with the
coupling and 0.163 % without it, 0.004 % apart.
