# Stator and F switches wired gate to source

The first whole-channel run never settled: Vo cycled through four values
whatever the sensor's dC/C, the F bus sat at 0.62 V while VOP and VON were at
1.506 V, and the stators reached 3.3 V in phi2.

Cause: every transmission gate of the bridge and the test banks was written
with its two channel nodes first and its gate third, while the kit's
sg13_hv_nmos and sg13_hv_pmos take drain, gate, source, bulk. The switch
controls drove the sources, and the fed-back output drove the gates.

Fix: drain, gate, source, bulk on every device of both blocks. The debug run
that found it probed F, PM, the stators, the Gm gate and the integrator
outputs at ten slots of each sample.
