# Sign-off took the reading error for a misprinted unit

The first whole CI run failed function_typical with "reading_error_mv is
0.13928 against at most 4.5 mV, so it seems not to be printed in mV", while
the same figure passed the function row at every corner.

Cause: signoff suspects a missing unit prefix when a figure lies far inside a
lone maximum, and the settled channel reads within 0.14 mV of Vref dC/C.

Fix: the channel bench lists reading_error_mv in as_printed, and the bias
bench start_us (0.15 us against 10 us) for the same reason. The figures and
limits are unchanged; the next CI run ended SIGNOFF OPEN with both rows met.
