# Output noise estimate

The output noise figure is an estimate, because ngspice has no periodic noise
analysis and its devices are silent in a transient. The noise bench
(`python3 -m benches.noise`, run by signoff as bench `noise`) freezes the
channel in each phase, runs one .noise deck a phase, and combines the spectra
into the density of Vo averaged in power from 10 Hz to 1 kHz.

## Decks

Each deck holds the bias, the Gm core, the bridge and the bench sensor at
dC/C = 0, with the phase controls at DC. Nodes that float in a phase are held
at their sampled voltage through 10 Gohm resistors with noisy=0, so they act
far below the band. The references reach the stators through noiseless 50 ohm,
and the Gm outputs end in DC sources at VCM, whose currents are sensed.

| Deck | State | Gives |
|---|---|---|
| phi1 | auto-zero closed, PM and plate at F | the auto-zeroed gate voltage, the PM switch resistance |
| phi2 | gate held, plate at F, PM floating | Gm output current noise in phi2, C_PM without the plate |
| phi3 | gate held, plate on PM | Gm output current noise in phi3, C_PM with the plate, gm_vo |
| hold | phi2, with the hold stage driving VOP and VON, pair A in feedback | noise of F and of VOP - VON |

gm_vo is the differential Gm output current per volt of Vo, from both
references moving together in the phi3 deck. The loop gain is then
L = gm_vo T / Cint, with T the 390.6 ns for which the Gm output gate is open in
each 429.7 ns phase.

## Contributors

| Figure | Source | Weighting |
|---|---|---|
| noise_gm_uv_rthz | Gm output current, with the switch and bias noise that reaches it | the part common to phi2 and phi3 through both windows with opposite sign, the rest through its own window, chopped by the Gm output sign |
| noise_hold_uv_rthz | hold stage output on F | sampled by PM at its release through the PM switch's lag, by the plate at its release, averaged by the plate through phi2, and read with Vo |
| noise_ktc_pm_uv_rthz | PM switch, kT/C of C_PM | C_PM / (C1 + C2) |
| noise_ktc_plate_uv_rthz | plate switch, kT/C of the plate | C_plate / (C1 + C2) |

Every contributor is referred to Vo per sample and turned into a density
through the sum of its aliases at 800 kHz. The differential hold noise is read
with Vo and cancels at DC, so its flicker noise stays out of the band. The
common-mode part of F and the Gm output change sign every sample, which moves
their low-frequency part to fs/2.

Released nodes with no weight in the band are kept in the table of
`released_nodes` with the reason: the Gm gate (held on Coff_gm through both
windows), the stators (driven to the references before the Gm integrates), the
integrator's clamps and the hold pairs (they add to the held output, which the
loop takes out one sample later).

## Limits of the estimate

- The integrator's own noise is not estimated. Its summing-node and CDS terms
  add to the held output and are shaped out of the band by the loop.
- One spectrum of F (phi2 load) serves every instant at which F is sampled. In
  phi1 F also carries the stators and PM, which narrows its bandwidth, so the
  hold term reads high.
- The hold stage's switched-capacitor CMFB is replaced by a noiseless resistive
  sense, so its kT/C is left out. It is common mode and chopped.
- The bench sensor's Brownian noise and the bench references are not included.
