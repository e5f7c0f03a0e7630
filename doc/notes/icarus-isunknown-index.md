# Reset test counted every output as unknown

The first run of the reset test reported all 26 outputs as unknown, with each
output printed as a clean 0 or 1 at the same instant.

Cause: Icarus Verilog 13.0 returns 1 from `$isunknown` of a bit selected with
a variable index (`$isunknown(phases[i])`), for a wire and for a variable
alike. With a constant index it returns the right answer.

Fix: the reset test compares each output with `!== 1'b0` and `!== 1'b1`,
which catches x and z with any index. A copy of the sequencer with one
falling-edge flop left out of the reset then gave one unknown output (f_odd),
and the sequencer itself none.
