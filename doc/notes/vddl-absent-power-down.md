# The channel drew milliamperes with VDDL absent

With VDDA up and VDDL at 0 V the powerdown bench drew 3194 uA from VDDA at the
fast corner (`signoff sim signoff/laucap.toml powerdown --corner fast --at
vddl=0`), against the 2 uA limit.

Cause: a level shifter's latch is set and reset only by its input pull-downs,
which run from VDDL. Without VDDL both are off, both latch nodes drift to the
same level, and each output driver conducts. EN and every phase reached the
blocks undefined, so tail currents ran and switches fought.

Fix: a VDDL detector on VDDA (vddl_detector) asserts vddl_off while VDDL is
low, and an extra NMOS on each latch node holds every shifter in the state
that power-down wants: pm_f and st_f high, so S1, S2 and PM stay tied to F,
and every other control low, enable among them. The detector is a ratioed
inverter whose input is VDDL, with a weak keeper. A stack of three long PMOS
gated by VDDL pulls its input node high again once VDDL is gone, and holds
the current with VDDL valid to a few tens of nanoamperes. A capacitor from VDDA
to that node lifts it with a fast VDDA ramp. The two force devices of a shifter
load both latch nodes equally, and the one that a shifter does not use has its
gate on VSS.

After the fix the same run read 0.058 uA, and the locked power-down row
(EN low, VDDL valid) read 0.346 uA at fast against 0.312 uA before, the
difference being the detector's stack. With VDDL rising 10 us after VDDA
(`make run-supply-order`) the current was 0.058 uA before VDDL rose and
0.346 uA after.

In a hand-run deck of the detector alone at nine corners from ss at -40 C
to ff at 125 C, vddl_off fell at VDDL = 0.69 to 0.95 V on a slow VDDL ramp,
and rose within 2.8 us of VDDL falling to 0 V. It drew 26 nA from VDDA at ff,
3.6 V, 125 C with VDDL at 1.32 V. Between its threshold and 1.08 V the channel
is held off only by EN.
