# Plate switches failed the double-width test in the channel's phases

With the plate switches balanced in the Gm block's own bench (0.5 um NMOS,
1.2 um PMOS), `make run-plate-double` gave offset_mv 0.164 mV as drawn and
0.347 mV with both plate switches twice as wide: a shift of 0.183 mV against
the 0.1 mV that the plate fix allows.

Cause: the block bench drove the switches with ideal 1 ns edges. Through the
level shifters, the NMOS and PMOS gates move at slightly different times, and
nearly all of the 0.164 mV came from the plate switches' net charge.

Fix: the PMOS width was swept in gm_offset at typical (one run each, nominal
models): 0.6, 1.2, 1.8 and 2.4 um gave |offset_mv| of 0.020, 0.164, 0.326 and
0.494 mV, a slope of 0.27 mV per um, and the NMOS width moves it by -0.29 mV
per um. Both plate switches now have a 0.6 um PMOS beside the 0.5 um NMOS.
