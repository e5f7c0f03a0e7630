# Recorded runs

Each run below was made with `signoff sim` (one bench, one corner) or with the
make target named, and its figures are copied from what it printed. The
channel's benches simulate the Gm core as extracted from its layout wherever
a run says "extracted core", and the schematic elsewhere.

<<NEW>>

## Earlier runs

The runs in this section were made on earlier trees, most of them on the
first cut (schematic netlists, Cint 8 pF, a 10-sample reset, steps of 14
samples) and some on the branches that added the noise estimate, the
repairs and the crossings. They are kept as the record of those trees; the
runs of the present tree are above.

### Sign-off run of CI on the first cut

| Bench | Corner | Figures |
|---|---|---|
| channel | typ | gain_error_pct 0.069, reading_error_mv 0.139, wakeup_us 26.25, power_mw 0.589, L 0.562, hold CM offset 6.49 mV, Vo 180.14 / -180.11 / 225.12 mV |
| channel | slow | gain_error_pct 0.043, reading_error_mv 0.139, wakeup_us 30.01, power_mw 0.400, L 0.461, hold CM offset 3.82 mV |
| channel | fast | gain_error_pct 0.063, reading_error_mv 0.189, wakeup_us 23.75, power_mw 0.930, L 0.676, hold CM offset 10.41 mV |
| testmode | typ / slow / fast | gain_error_pct 0.030 / 0.041 / 0.108, L 0.557 / 0.459 / 0.658 |
| gm_offset | typ, 20 seeds | offset_mv 0.0005 to 0.317; summing-node CM -7.4 to 9.4 mV, drift over ten samples -0.006 to 0.126 mV |
| loops | typ / slow / fast | integrator 77.1 / 77.9 / 76.1 deg, CMFB 91.2 / 91.5 / 91.2; hold 72.3 / 73.1 / 71.2, CMFB 69.2 / 71.8 / 65.7; Gm auto-zero 99.0 / 99.6 / 99.9; Gm common mode 113.8 / 115.0 / 110.0; integrator dc gain 91.6 / 91.5 / 91.1 dB |
| bias | typ / slow / fast | start_us 0.147 / 0.153 / 0.145 |
| powerdown | fast | supply_current_ua 0.312 |
| fault hold_miller_unit | every corner | caught (the hold stage's margin fails) |

The whole CI run took 27 min 53 s on 8 cores; each channel transient about
16 minutes of one core.

### Design review runs on the first cut

| Run | Command | Figures | Against the sign-off run |
|---|---|---|---|
| vcm-shift | `make run-vcm-shift` | reading_error_mv 0.306, gain_error_pct 0.019, hold CM offset 16.45 mV, Vo 180.03 / -180.03 / 225.31 mV, L 0.563 | the hold CM offset moved by 9.95 mV and reading_error_mv by 0.167 mV (0.139 in channel typ), inside 0.2 mV |
| testmode-uncoupled | `make run-testmode-uncoupled` | gain_error_pct 0.053, L 0.561 | 0.030 % with the 20 fF couplings: 0.022 % apart, inside 0.05 % |
| plate-double | `make run-plate-double` | offset_mv 0.0196 as drawn, 0.0183 with the plate switches doubled | shift 0.0014 mV, inside 0.1 mV |

### Channel, normal mode, during design

| Run | Command | gain_error_pct | reading_error_mv | wakeup_us | power_mw | L | hold CM offset, mV | Vo at +0.2 / -0.2 / +0.25, mV |
|---|---|---|---|---|---|---|---|---|
| channel-typ (PMOS 1.2 um, 10 samples) | `make channel` | 0.070 | 0.355 | 26.25 | 0.589 | 0.571 | 6.49 | 180.07 / -179.67 / 224.65 |
| channel-slow (PMOS 1.2 um, 10 samples) | `signoff sim signoff/laucap.toml channel --corner slow` | 0.600 | 2.648 | 30.00 | 0.401 | 0.457 | 3.84 | 180.03 / -177.81 / 222.35 |
| channel-fast (PMOS 1.2 um, 10 samples) | `signoff sim signoff/laucap.toml channel --corner fast` | 0.006 | 0.048 | 23.75 | 0.930 | 0.680 | 10.41 | 180.03 / -179.99 / 225.05 |
| vcm-shift (PMOS 1.2 um, 10 samples) | `make run-vcm-shift` (VCM 10 mV above the reference midpoint) | 0.139 | 0.316 | 25.01 | 0.589 | 0.570 | 16.43 | 179.82 / -179.68 / 224.81 |

In these runs the hold stage's common-mode offset moved by 9.9 mV with VCM,
and reading_error_mv by 0.039 mV (channel-typ against vcm-shift). One channel transient took 14 min
44 s of CPU time on one thread at typical (the first whole run, `time signoff
sim`), against the 6 minutes of the plan's simulation budget (see the notes).

### Channel, test mode by pins, during design

| Run | Command | gain_error_pct | reading_error_mv | L | hold CM offset, mV |
|---|---|---|---|---|---|
| testmode-typ (PMOS 1.2 um, 10 samples, OP start) | `signoff sim signoff/laucap.toml testmode --corner typ` | 0.112 | 0.418 | 0.558 | 6.45 |
| testmode-slow (PMOS 1.2 um, 10 samples) | `signoff sim signoff/laucap.toml testmode --corner slow` | 0.578 | 2.205 | 0.454 | 3.41 |
| testmode-fast (PMOS 1.2 um, 10 samples) | `signoff sim signoff/laucap.toml testmode --corner fast` | 0.076 | 0.201 | 0.658 | 10.28 |
| testmode-uncoupled (PMOS 1.2 um, 10 samples) | `make run-testmode-uncoupled` (no stator coupling to PM) | 0.099 | 0.384 | 0.565 | 6.45 |

In these runs the test-mode gain error with and without the 20 fF from each
stator to PM differed by 0.013 %. testmode-typ was made while the benches
still started from an operating point rather than the 50 ns supply ramp.

### Gm stage offset and common mode

| Run | Command | Figures |
|---|---|---|
| gm-offset-mc (PMOS 1.2 um) | `signoff sim signoff/laucap.toml gm_offset --corner typ` (20 seeds) | offset_mv 0.052 to 0.343, sigma 0.077; summing-node CM -7.4 to 9.4 mV; its drift over the last ten samples 0.002 to 0.111 mV |
| gm-cm-current (PMOS 1.2 um) | `make run-gm-cm-current` (100 nA into both summing nodes) | summing-node CM 3.71 mV from VCM, drift 0.068 mV over ten samples; offset_mv 0.141 |
| plate-width sweep | gm_offset at typical, nominal models, plate PMOS 0.6 / 1.2 / 1.8 / 2.4 um | offset_mv 0.020 / 0.164 / 0.326 / 0.494 |
| plate-double (PMOS 1.2 um) | `make run-plate-double` | offset_mv 0.164 as drawn, 0.347 with the plate switches doubled: shift 0.183 mV, over the limit |

Without the Gm stage's common-mode loop, 100 nA would add 10.7 mV to both
summing nodes in every sample (100 nA x 859 ns / 8 pF).

### Loops, bias and power-down

| Run | Command | Figures |
|---|---|---|
| loops-typ | `signoff sim signoff/laucap.toml loops --corner typ` | integrator 77.1 deg, its CMFB 91.2, hold 72.3, its CMFB 69.2, Gm auto-zero 98.5, Gm common mode 113.8; integrator dc gain 91.6 dB |
| loops-slow | `signoff sim signoff/laucap.toml loops --corner slow` | 77.9, 91.5, 73.1, 71.8, 98.9, 115.0 deg; 91.5 dB |
| loops-fast | `signoff sim signoff/laucap.toml loops --corner fast` | 76.1, 91.2, 71.2, 65.7, 99.2, 110.0 deg; 91.1 dB |
| bias | `signoff sim signoff/laucap.toml bias --corner typ` (and slow, fast) | start_us 0.147 / 0.153 / 0.145 (after the enable edge; 0.045 / 0.057 / 0.031 after the supply ramp) |
| powerdown-fast | `signoff sim signoff/laucap.toml powerdown --corner fast` | supply_current_ua 0.312 at 3.6 V, 125 C |
| hold-miller-unit | the planted fault, loops at typical | hold 50.3 deg and its CMFB 26.2 deg, both below their limits |

### Output noise estimate

Each run below is an estimate from per-phase .noise on schematic netlists (see
the noise page of the documentation). The bench takes about 7 s of one core.

| Run | Command | output_uv_rthz | Gm | hold | PM kT/C | plate kT/C | L |
|---|---|---|---|---|---|---|---|
| noise-slow-125 | `signoff sim signoff/laucap.toml noise --corner slow --at temp=125 -j 1` | 0.697 | 0.274 | 0.629 | 0.122 | 0.014 | 0.476 |
| noise-typ-125 | `signoff sim signoff/laucap.toml noise --corner typ -j 1` (the row sets 125 C) | 0.617 | 0.214 | 0.565 | 0.122 | 0.014 | 0.543 |
| noise-typ-27 | `signoff sim signoff/laucap.toml noise --corner typ --at temp=27 -j 1` | 0.561 | 0.227 | 0.502 | 0.106 | 0.012 | 0.550 |

Contributors are in uV/rtHz. The slow run read C_PM 4.34 pF without the plate
and 4.40 pF with it, gm_vo 9.27 uS and a PM switch of 11.7 kohm. The hold stage's
output noise is the largest term at every corner, about 1.6 times the 0.40 of
the recomputation in the design review.

| Run | Command | Figures |
|---|---|---|
| noise-devices | `make run-noise-devices` | density squared over 4kTR of the device's own resistance at 10 kHz, slow 125 C / typical 27 C: PM switch NMOS 1.018 / 1.012, PMOS 1.007 / 1.005, stator switch NMOS 1.017 / 1.012, PMOS 1.007 / 1.006, rppd 1.000 / 1.000 |

The kit's fully-on sg13_hv switches and rppd make their thermal noise, so the
estimate adds no switch noise of its own. At slow 125 C the PM switch read
15.2 kohm (NMOS) and 33.1 kohm (PMOS), and the 8.5 um rppd 4.97 kohm.

### Repairs after the review of the first cut

Runs on the schematic netlists of this tree, each with `-j 1`. "Before" runs
were made on the tree of the sign-off run of CI, before any of these repairs.

| Run | Command | Figures |
|---|---|---|
| powerdown-vddl-absent, before | `signoff sim signoff/laucap.toml powerdown --corner fast --at vddl=0` | supply_current_ua 3194.2 |
| powerdown-vddl-absent | the same, with the VDDL detector | supply_current_ua 0.0577 |
| powerdown-fast | `signoff sim signoff/laucap.toml powerdown --corner fast` | supply_current_ua 0.346 (0.312 before the VDDL detector) |
| supply-order | `make run-supply-order` (VDDL rises 10 us after VDDA, EN low, fast) | early_current_ua 0.0577 before VDDL rises, supply_current_ua 0.346 from 6 to 10 us after |
| level-shifter-slow | `signoff sim runs/crossings.toml level_shifter --corner ss_3v0_hot --at temp=-40` (the slow corner with VDDL at 1.08 V) | delay_ns 1.552, skew_ns 1.140 (1.524 and 1.116 without the force devices) |
| channel-weak-crossing, before | `signoff sim signoff/laucap.toml channel --corner slow --at vdd=3.0 --at temp=125` | gain_error_pct 0.156, reading_error_mv 0.417, wakeup_us 28.75, L 0.440, hold CM offset 14.86 mV, Vo 179.86 / -179.58 / 224.64 mV |
| channel-weak-crossing | the same, PM switch 1 / 2.4 um | gain_error_pct 0.048, reading_error_mv 0.191, wakeup_us 30.00, L 0.434, hold CM offset 14.87 mV, Vo 180.19 / -179.98 / 224.94 mV |
| channel-typ | `signoff sim signoff/laucap.toml channel --corner typ`, PM switch 1 / 2.4 um | gain_error_pct 0.145, reading_error_mv 0.407, wakeup_us 26.26, power_mw 0.589, L 0.561, hold CM offset 6.56 mV, Vo 180.28 / -180.24 / 225.41 mV |

The supply-order run also printed the combination with the row
powerdown_vddl_absent (VDDL held at 0 V), 0.0575 uA. Each channel transient
took 34 to 38 minutes of CPU time on this machine, which other runs shared.

### Crossings on the repairs branch

`make crossings` ran the short benches of `crossings/laucap.toml` at its eight
crossings, each run with `signoff sim crossings/laucap.toml BENCH --corner
CROSSING -j 1` in its own folder under `build/crossings`, two at a time. VDDL
is 1.08 V at 3.0 V, 1.32 V at 3.6 V and 1.2 V at 3.3 V. With no sampled row
in that configuration, gm_offset runs at the nominal models (seed 1, no
mismatch draw). The run was stopped after 42 minutes of wall time (61 minutes
of CPU), so loops at ss_3v0_hot and gm_offset at seven crossings have no
figures.

| Crossing | Shifter delay, ns | Shifter skew, ns | Bias start, us | Power-down, uA | VDDL absent, uA | Integrator PM, deg | Integrator CMFB PM, deg | Hold PM, deg | Hold CMFB PM, deg | Gm auto-zero PM, deg | Gm offset, mV |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_3v0_hot (ss, 3.0 V, 125 C, wcs) | 2.027 | 1.502 | 0.179 | 0.229 | 0.0095 | stopped | stopped | stopped | stopped | stopped | 0.116 |
| ff_3v0_hot (ff, 3.0 V, 125 C, bcs) | 1.449 | 1.134 | 0.151 | 0.271 | 0.0457 | 75.69 | 91.77 | 70.81 | 65.63 | 103.5 | not run |
| ss_3v6_cold (ss, 3.6 V, -40 C, wcs) | 1.776 | 1.336 | 0.147 | 0.253 | 0.0046 | 77.92 | 90.80 | 73.78 | 72.38 | 96.38 | not run |
| ff_3v6_cold (ff, 3.6 V, -40 C, bcs) | 1.043 | 0.801 | 0.123 | 0.265 | 0.0048 | 75.79 | 90.43 | 72.53 | 68.64 | 96.57 | not run |
| sf (3.3 V, 27 C) | 1.589 | 1.209 | 0.147 | 0.246 | 0.0043 | 77.20 | 91.27 | 72.14 | 69.30 | 99.25 | not run |
| fs (3.3 V, 27 C) | 1.294 | 0.945 | 0.147 | 0.233 | 0.0047 | 77.03 | 91.15 | 72.53 | 69.13 | 98.83 | not run |
| tt_wcs (tt, 3.3 V, 27 C, wcs) | 1.426 | 1.058 | 0.159 | 0.244 | 0.0043 | 78.10 | 91.20 | 73.05 | 71.12 | 98.39 | not run |
| tt_bcs (tt, 3.3 V, 27 C, bcs) | 1.385 | 1.031 | 0.135 | 0.232 | 0.0043 | 75.96 | 91.23 | 71.62 | 67.01 | 99.81 | not run |

Every figure that was reached meets its locked row or budget: shifter delay
and skew under 15 and 5 ns, bias start-up under 10 us, power-down under 2 uA
with and without VDDL, phase margins over 60 deg (45 deg for a CMFB), and the
nominal Gm offset under 0.5 mV. The loops bench at ss_3v0_hot found no
operating point (gmin and source stepping failed, and the transient operating
point was still running after 21 minutes of CPU), so its margins there are
unknown.
