# Hold common mode off by 17 mV at 3.0 V and 125 C

Read where VALID falls, the hold stage's common mode sat 15 mV above VCM at
ss, 3.0 V, 125 C and 17 mV above at ff, 3.0 V, 125 C, against -3 to +9 mV
elsewhere. Each single sample carries twice that on the output that F does
not sit on, so at full scale VOP reached VCM + 0.265 V at ff, 3.0 V, 125 C
(`signoff sim runs/crossings.toml channel --corner ff_3v0_hot` at 4cc7582),
outside the port's VCM ± 0.25 V.

Cause: the common-mode feedback injects current into the first stage's
drains, and its error amplifier needs an input error to inject more or less
than its 4 uA balance. In a dc run of the hold stage at every corner and
crossing (one-off copies of the model bench's hold deck with the OTA inputs
18 mV above VCM as in the channel, not kept in the project)
the error ran from -3 mV at 3.6 V and -40 C to +13 mV at 3.0 V and 125 C.
At low supply and hot the pair's tail has 0.37 V left, so it carries less
than its 16 uA, and the amplifier makes up the difference. The nmos loads,
trimmed for the typical corner, left the whole span on one side of zero.

Fix: the input pair is twice as wide, with its bulk on the tail, which gives
the tail about 0.1 V more, and the loads are 4.8 um wide in place of 4.9 um,
which centres the span. The dc error then ran from -8.0 to +1.8 mV, and in
the channel, read where VALID falls, the common mode lay between -5.1 and
+5.1 mV at the eight crossings and the largest single sample at
VCM + 0.239 V (`make crossings-conversion` at c411d27). The hold stage's
phase margins stayed at 65.6 to 71.4 degrees.
