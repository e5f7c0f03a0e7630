# Testbench missed a done flag that outlived the test mode

A copy of the sequencer in which EN or TEST_EN low at a sample boundary no
longer cleared TEST_DONE passed the self-checking testbench with no failure.

Cause: the stimulus dropped TEST_EN and EN only within the 128 samples of a
sequence, never after TEST_DONE had risen, so the case was never run.

Fix: the stimulus also drops TEST_EN and EN a few samples after TEST_DONE
rises, with TEST_RUN still high, and the testbench fails unless that happened
at least twice. The same copy then gave 7,778 failures.
