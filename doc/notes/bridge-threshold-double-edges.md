# Sequencer ran at twice the clock rate in co-simulation

The first co-simulation of the sequencer gave samples of 16 clock periods
instead of 32, and a phi1 of 9 slots.

Cause: the input adc_bridge had separate low and high thresholds (30 % and 70 %
of VDDL). Between them the bridge drives an unknown level, and in Verilog both
0 to x and x to 1 are rising edges, so every clock edge was counted twice.

Fix: both thresholds at half of VDDL, so the bridge goes straight from 0 to 1.
The control chain then gave enable at 2.658 us for EN at 1.409 us, a 333 ns
auto-zero window and a 1.25 us sample (ngspice at typical, the control level
alone).
