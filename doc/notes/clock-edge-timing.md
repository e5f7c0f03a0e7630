# Phases that wandered with the time step

The benches made the clock from a smooth source (a tanh of a sine with 1 ns
edges), which gives ngspice no breakpoints. The sequencer's input bridge sees
the clock only at time points, so each edge reached it up to one time step
late, and the steps between the switch edges run up to 10 ns. In a gm_offset
run the sample period read 1244 to 1254 ns and phi1 405 to 414 ns.

The gm_offset bench integrates the Gm stage's output open loop, so that
wander went straight into its figure. With the same circuit and seeds, seed
2's offset read 0.020 mV at reltol 1e-4, 0.67 mV at reltol 1e-5 and 0.81 mV
at chgtol 1e-15, and its gain per sample 1.8 to 4.6. The channel's loop
tolerates it better, but its Vo at fast moved by up to 0.4 mV between
simulator settings.

Fix: in the gm_offset bench the clock is a pulse source with 1 ns edges, whose corners are breakpoints, so every edge
is on time (the period then read 1250.000 ns).
Seeds 1 and 2 of gm_offset then read 0.0125 and 0.1175 mV at reltol 1e-4,
0.0099 and 0.1164 mV at reltol 1e-5, 0.0098 and 0.1169 mV at chgtol 1e-15,
and 0.0139 and 0.1218 mV at chgtol 1e-13, with the gain per sample at 4.09
and 3.99 in every run. gm_offset now takes the 0.1 pC floor as well, which
more than pays for the breakpoints.

The channel and test-mode benches keep the smooth source. Their loop corrects
a phase that runs a few nanoseconds long or short, and at typical the channel
read Vo 180.37 / -180.35 mV with the pulse source against 180.44 / -180.36 mV
with the smooth one, while the pulse source took 1038 s against 687 s, and
test mode 696 s against 469 s. At fast, where the spread between simulator
settings was largest, the smooth source's runs lay within 0.42 mV of a
reltol 1e-5 run. The power-down bench keeps it too, since with EN low no
phase depends on when an edge is seen.

The model bench's channel run took the pulse source for one CI run (commit
247ca60). Its agreement read 0.210 / 0.359 / 0.235 % at typical, slow and
fast against 0.159 / 0.412 / 0.357 % with the smooth source, but with the two
model faults it added about 25 minutes of CPU and put CI past what a 2-core
machine finishes in 120 minutes, so it went back to the smooth source.
