# Hold stage latched at a rail

The first hold stage, with an NMOS input pair, could sit with both outputs at a
rail.

Cause: in hold the OTA's input common mode follows its output common mode
through the flip-around capacitors. Low outputs cut the NMOS pair off, and the
common-mode loop had no way back.

Fix: a PMOS input pair, and a common-mode amplifier built 1 : 3 so that the
current it pushes into the first stage can reach four times its balance value
and overpower the NMOS loads. The loops bench therefore opens the common-mode
loop at both outputs at once, so that the path through the flip-around pair is
inside the measured loop; opened at the sense node alone, that path made the
loop look like positive feedback.
