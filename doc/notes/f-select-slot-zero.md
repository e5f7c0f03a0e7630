# F select moved into the slot-0 gap upset the hold stage

To keep the F transmission gates from joining VOP and VON while the hold pairs
hand over, the F select was moved from slot 1 to slot 0, where nothing on F is
connected. At the slow corner the channel then read 2.71 mV of reading error
and 0.35 % of gain error, with the hold stage's common mode at the end of phi3
22 mV off and 23 mV apart between even and odd samples
(`signoff sim signoff/laucap.toml channel --corner slow`, extracted core; the
schematic gave the same).

Cause: in the slot-0 gap neither hold pair is in feedback, so the hold stage
runs open loop, and the charge of F's wiring and switch junctions lands on
its free-running outputs. At the slow corner its common-mode feedback does not
recover within the sample.

Fix: the F select moves at slot 1 again, with the new hold pair, the stators,
PM and the plate. The same run read 0.83 mV and 0.13 % with the select at
slot 1. The current pulse between VOP and VON at that edge ends within phi1,
while the new pair settles the outputs.
