# Channel model

The model follows the channel one sample at a time, as the charge balance of
"Low-Noise Readout Circuit for an Automotive MEMS Accelerometer" (Section
III.A) describes it, with each block's departure from the ideal taken from
block runs at the same corner. Vo is the settled mean of an even and an odd
sample of the recursion, never the ideal formula. `benches/model.py` makes the
block runs, writes the parameter file and holds the model against one
transistor run of the whole channel. Its length comes from the model's L,
for the last two even-odd pairs to agree within 0.4 mV. A run whose last two
pairs lie further apart has not settled, is read at the pair farther from the
model, and is flagged by `transistor_unsettled`.

## Sample recursion

Every quantity of the fully differential path is a difference (P less N) on
the capacitance of one side. In sample k the chop sign s is +1 on even
samples and -1 on odd ones, and the held output w (Vo = w/2) was set by the
integrator at the end of the sample before.

| Step | Equation |
|---|---|
| F at the release of PM | F - VMID = s w/2 + Vcm,hold |
| charge of the stator step on PM | Q = C1 (s Vref - (F - VMID)) + C2 (-s Vref - (F - VMID)) |
| gate step in phi3, plate joined | v = k_gate Q / (C_PM + C_plate) |
| Gm charge, phi3 with +s, phi2 with -s | q = -s Tint (I(v_os + v) - I(v_os)) |
| integrator at the end of phi3 | Cint (x - y) + (Csum + 2 go Tint) x = P + q, y = -T_int(u1 + k_int x) |
| state kept on Cint through phi1 | P' = Cint (x - y) |
| hold pair flipped around | Ch (x_h - w') + Chx x_h = -Ch y + Chx x_h,previous, w' = -T_hold(x_h) |

I(v) is the Gm stage's differential current against its gate, T_int and
T_hold are the OTAs' differential transfers over the output swing, and u1 is
the OTA input that CDS keeps on Coff in phi1 (u1 = -T_int(u1)). The summing
node x is clamped to VCM in phi1, so the charge of Csum and the current of the
Gm stage's output conductance leave the state every sample. With ideal Gm and
hold stages and an integrator gain A, that leak gives

    Vo = Vref dC/C / (1 + (Csum + 2 go Tint) / (A k_int L Cint))

with the loop gain L = gm Tint k_gate (C1 + C2) / (2 Cint (C_PM + C_plate)),
gm being the differential current per volt of the gate. The hold stage's
common-mode offset and the Gm stage's residual offset alternate with s and
leave the pair mean.

Noise is drawn once a sample when the recursion is given a seeded generator:
kT/C of PM at its release and of the plate at its release, the Gm stage's
white output current over both windows, and half the hold stage's
differential output noise at the release of PM, at the release of the plate,
averaged over phi2, and at the reading. The in-band density is the white
density of those draws referred to Vo, because the loop passes an error at
the input with unity gain near dc. The integrator's noise is left out, since
the loop takes it out of the held output in the next sample.

The model is static. Signal-dependent switch charge and the settling of F in
phi1 are not in it, and the agreement with the transistor run shows what they
leave.

## Parameter file

One file a corner, of `name = value` lines in SI units, with `#` starting a
comment. A table is a list of numbers on one line, paired with the list of
the same length that it names below. Every entry must be present exactly
once, and a missing, unknown, repeated or non-numeric entry stops the model.

| Entry | Unit | Meaning |
|---|---|---|
| vref, vmid | V | half the reference difference, mid reference |
| c_sensor | F | C1 and C2 at dC/C = 0 |
| t_int, t_sample | s | time the Gm output is on the integrator in each of phi2 and phi3, one sample |
| temperature | C | for kT/C |
| c_pm | F | PM node as it is released, C1 and C2 included |
| c_plate | F | what the plate adds in phi3, Coff_gm in series with the gate included |
| gate_coupling | | gate step over the step of PM and plate joined |
| gm_gate, gm_current | V, A | differential current that the pair draws from the summing nodes, against the gate less its zero-current level |
| gm_offset | V | residual offset at the gate after auto-zero |
| gm_conductance | S | output conductance into the summing nodes |
| gm_noise | A/rtHz | white differential output current noise |
| c_int, c_sum | F | integrating capacitor, summing node to ground besides it |
| integrator_coupling | | OTA input over summing node, through Coff |
| integrator_input, integrator_output | V | OTA transfer, output inverted so the table rises |
| c_hold, c_hold_input | F | flip-around capacitor, OTA input node besides it |
| hold_input, hold_output | V | OTA transfer, output inverted |
| hold_cm_offset | V | common mode of VOP and VON less VMID |
| hold_noise_rms, hold_noise_density | V, V/rtHz | half the differential output noise, at an instant and near dc |

Tables are carried on with their end slopes outside the swept range, so an
amplifier that clips keeps its flat end.
