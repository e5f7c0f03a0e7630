# Integrator output common mode 20 to 40 mV high

Cause: the NMOS sink of the PMOS bias mirror ran with 2.4 V on its drain, so
the top current sources carried 7 % more than the folded branches needed.

Fix: a cascode on that sink. The output common-mode error fell to about 4 mV at
typical.
