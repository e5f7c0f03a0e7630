# Hold output common mode stepped 2.6 mV between phases

Cause: the sense-node switches of the switched-capacitor CMFB injected charge
when i23 opened, and the sense capacitors converged slowly.

Fix: larger sense capacitors, half-size sense switches, a dummy switch on the
complementary phase, a refresh capacitor of half the sense capacitor, and the
outputs held at VCM in power-down.
