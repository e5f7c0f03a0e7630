# Recorded runs

Each run below was made with `signoff sim` (one bench, one corner) or with the
make target named, and its figures are copied from what it printed. The
channel's benches simulate the Gm core as extracted from its layout wherever
a run says "extracted core", and the schematic elsewhere.

## Runs of the present tree

The present tree reads each sample where VALID falls, at the clock's falling
edge a period and a half before the sample boundary, and VALID comes from one
falling-edge flop that closes at slot 61. The hold stage's input pair is
twice as wide with its bulk on the tail, and its loads are 4.8 um wide. The
channel and test-mode transients run at reltol 3e-5, the channel bench prints
the largest single-sample excursion of VOP and VON and the quiet time after
the read, and a short bench (output_hold) follows the held output from EN at
full scale. The channel deck takes the sensor's capacitances and the step
lengths as parameters, with the bench sensor as default.

### Crossings of the ranges

`make crossings-conversion` on c411d27 (`JOBS=5`, beside the sensor-end
runs): the channel, test mode and the output_hold bench at the eight
crossings of `runs/crossings.toml`, each with `signoff sim
runs/crossings.toml BENCH --corner CROSSING -j 1` in its own folder. Settle
figures are the last two pairs' difference, +0.25 / +0.2 / -0.2 in the
channel and +0.2 / -0.2 in test mode; the largest single samples are those
of the last two pairs of each step from the first VALID on.

| Crossing | Gain error | Reading error | Wake-up | Hold CM | VOP - VCM / VCM - VON | Quiet time, channel / output_hold | Settle, uV | Test gain error | Test settle, uV |
|---|---|---|---|---|---|---|---|---|---|
| ss_3v0_hot (ss, 3.0 V, 125 C, wcs) | 0.230 % | 0.505 mV | 13.75 us | 3.0 mV | 231.1 / 225.5 mV | 41.39 / 41.47 ns | 13.4 / 22.3 / 16.0 | 0.202 % | 12.0 / 23.1 |
| ff_3v0_hot (ff, 3.0 V, 125 C, bcs) | 0.228 % | 0.507 mV | 10.00 us | 5.1 mV | 239.0 / 229.1 mV | 41.08 / 41.10 ns | 6.4 / 2.6 / 1.3 | 0.228 % | 1.9 / 0.1 |
| ss_3v6_cold (ss, 3.6 V, -40 C, wcs) | 0.157 % | 0.379 mV | 12.50 us | -5.1 mV | 223.2 / 233.1 mV | 41.01 / 41.03 ns | 27.1 / 12.3 / 1.3 | 0.135 % | 4.4 / 7.7 |
| ff_3v6_cold (ff, 3.6 V, -40 C, bcs) | 0.209 % | 0.455 mV | 11.25 us | -2.8 mV | 226.1 / 231.5 mV | 40.88 / 40.87 ns | 8.7 / 31.8 / 1.9 | 0.209 % | 6.2 / 1.3 |
| sf (3.3 V, 27 C) | 0.214 % | 0.469 mV | 11.25 us | 1.5 mV | 229.4 / 226.6 mV | 41.07 / 41.08 ns | 5.2 / 8.4 / 2.0 | 0.200 % | 1.9 / 7.6 |
| fs (3.3 V, 27 C) | 0.207 % | 0.459 mV | 10.00 us | -1.1 mV | 224.5 / 226.7 mV | 41.04 / 41.06 ns | 11.5 / 2.9 / 0.2 | 0.198 % | 2.5 / 0.4 |
| tt_wcs (3.3 V, 27 C) | 0.223 % | 0.507 mV | 12.50 us | -0.9 mV | 224.8 / 226.8 mV | 41.07 / 41.07 ns | 6.2 / 3.2 / 2.2 | 0.198 % | 9.5 / 3.9 |
| tt_bcs (3.3 V, 27 C) | 0.219 % | 0.483 mV | 10.00 us | 1.5 mV | 230.4 / 227.7 mV | 41.03 / 41.03 ns | 4.9 / 17.1 / 29.5 | 0.221 % | 25.4 / 0.7 |

Every step settled in both modes and every channel and test-mode row held
at each crossing. VALID first rose 14.59 us after EN everywhere, and the
largest single sample lay within VCM ± 0.239 V. Single samples of Vo
alternated around their pair by up to ±8.7 mV at ff_3v0_hot and at most
±3.7 mV elsewhere, and each output by up to ±8.8 mV (the last four samples
of each step, read from the same data files by a one-off script that is
not part of the project, through the measurement's `samples`).

### Short benches, model and noise at the crossings

`make crossings` (`JOBS=5`) on 4812258, whose benches equal those of
f48ca6d, after the hold stage's change:

| Crossing | Shifter delay, ns | Shifter skew, ns | Bias start, us | Power-down, uA | VDDL absent, uA | Integrator PM, deg | Integrator CMFB PM, deg | Hold PM, deg | Hold CMFB PM, deg | Gm auto-zero PM, deg | Gm offset, mV |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_3v0_hot | 2.027 | 1.502 | 0.179 | 0.0137 | 0.0096 | 78.61 | 92.62 | 68.63 | 69.10 | 103.6 | 0.0778 |
| ff_3v0_hot | 1.449 | 1.134 | 0.151 | 0.0543 | 0.0447 | 76.02 | 91.75 | 67.51 | 65.58 | 101.8 | 0.137 |
| ss_3v6_cold | 1.776 | 1.336 | 0.147 | 0.0061 | 0.0048 | 77.97 | 90.79 | 70.55 | 71.40 | 95.96 | 0.0334 |
| ff_3v6_cold | 1.043 | 0.801 | 0.123 | 0.0145 | 0.0051 | 75.86 | 90.42 | 69.65 | 68.14 | 96.01 | 0.0113 |
| sf | 1.589 | 1.209 | 0.147 | 0.0104 | 0.0045 | 77.36 | 91.26 | 68.93 | 68.78 | 98.33 | 0.0741 |
| fs | 1.294 | 0.945 | 0.147 | 0.0073 | 0.0049 | 77.19 | 91.14 | 69.32 | 68.63 | 97.97 | 0.0130 |
| tt_wcs | 1.426 | 1.058 | 0.159 | 0.0086 | 0.0045 | 78.23 | 91.20 | 69.77 | 70.38 | 97.70 | 0.0458 |
| tt_bcs | 1.385 | 1.031 | 0.135 | 0.0086 | 0.0046 | 76.19 | 91.21 | 68.55 | 66.89 | 98.68 | 0.0372 |

The model bench at the other six crossings (`signoff sim runs/crossings.toml
model --corner C -j 3`): on 4812258 agreement 0.014 % at ff_3v6_cold,
0.190 % at sf and 0.199 % at tt_bcs, every transistor run settled, and at
ss_3v6_cold, fs and tt_wcs the bench stopped because the hold noise deck's
operating point needed ngspice's transient fallback (notes, hold noise deck
without a direct operating point). With the hold nodes started at VMID
(de5a034) those three read 0.014 / 0.269 / 0.242 %, settled, and the noise
bench at slow and 125 C read 0.673 uV/rtHz as before. The noise bench at the
two hot 3.0 V crossings (`signoff sim runs/crossings.toml noise`, on
4812258): 0.673 uV/rtHz at ss_3v0_hot, which is the slow corner at 125 C,
and 0.696 uV/rtHz at ff_3v0_hot.

### Sensors at the ends of the loop gain

The channel with the supported sensor at each end (`signoff sim CONFIG
channel --corner C -j 1` with `--at c_sensor=...`, `c_sub`, `c_pad` and the
step lengths, as `make run-sensor-ends` gives them; 0.5 pF on each stator pad
and 2.3 pF from PM to substrate, pad included, in every run). The 3 pF runs
at fast and ff_3v0_hot were made on 22085f8 at reltol 5e-5 with the bench's
steps of 18, 10 and 12 samples, the others on c411d27 at 3e-5 with steps of
18, 16 and 16:

| C1 + C2 | Corner | L, model / measured | Gain error | Reading error | Wake-up | Vo error at the first VALID | Largest settled sample / peak after a step | Settle, uV | Quiet time |
|---|---|---|---|---|---|---|---|---|---|
| 1.8 pF | slow | 0.73 / 0.70 | 0.226 % | 0.483 mV | 13.75 us | 0.041 mV | 227.4 / 227.4 mV | 12.2 / 2.8 / 0.1 | 41.41 ns |
| 1.8 pF | ss_3v0_hot | 0.69 / 0.66 | 0.244 % | 0.535 mV | 15.00 us | 0.097 mV | 231.0 / 231.1 mV | 18.3 / 0.6 / 0.6 | 41.39 ns |
| 3 pF | fast | 1.37 / 1.34 | 0.170 % | 0.392 mV | 13.75 us | 0.019 mV | 232.7 / 263.1 mV | 12.1 / 29.9 / 19.0 | 40.94 ns |
| 3 pF | ff_3v0_hot | 1.34 / 1.34 | 0.163 % | 0.367 mV | 13.75 us | 0.007 mV | 243.7 / 253.7 mV | 10.7 / 37.8 / 26.4 | 41.10 ns |
| 3 pF | ff_3v6_cold | 1.46 / 1.39 | 0.166 % | 0.384 mV | 13.75 us | 0.101 mV | 234.1 / 234.2 mV | 9.9 / 4.8 / 7.7 | 40.88 ns |

Every step settled and every channel row held at both ends. The model's L
is the one of the datasheet's formula, and the measured one the channel
bench's estimate from the first step. The peak after a step is the first
sample after the staircase's instant step from +0.2 to -0.2, which the
highest L overshoots. The same 3 pF sensor at ff_3v6_cold with the bench's
10-sample steps at 3e-5 left its +0.2 step 86.8 uV from settled, its pairs
still closing by half each sample, and at 5e-5 (22085f8) 78.9 uV; a 1.5 pF
sensor with 3.3 pF from PM to substrate (L 0.49 at ss_3v0_hot) brought Vo
within 0.1 % only at 20.0 us, 1.89 mV from settled at the first VALID, so
the supported range starts at 1.8 pF with 2.3 pF.

### Sign-off run of CI

`/usr/bin/time -v bash .ci/run` in a clean clone, with the shared documents
beside it, HOME set to an empty folder and CI=true, on 8 cores:

| Commit | Wall time | CPU (user + system) | Verdicts |
|---|---|---|---|
| f48ca6d (one test-mode crossing run beside it for its first minutes) | 27 min 27 s | 159.7 min (9509 s + 71 s) | gm and laucap SIGNOFF PASS |
| de5a034 (the hold noise deck's starting point, and documents) | 22 min 32 s | 129.9 min (7736 s + 58 s) | gm and laucap SIGNOFF PASS |
| a9054c4 (the tester's timing limits and the datasheet's power-down clock, documents only) | 14 min 47 s | 88.4 min (5267 s + 38 s) | gm and laucap SIGNOFF PASS |

All three exited 0 with 29 of 29 rows met, 4 of 4 planted faults caught and
205 tests passed. The values.csv files of the first two are identical for gm
and laucap, and every figure of the README's results table read the same in
the run of a9054c4.
The runs of de5a034 and a9054c4 are inside the 150 minutes of the budget and
that of f48ca6d over it, with the same benches: the machine's CPU figure
moved by 23 % between the first two and by 32 % between the last two. In the
run of de5a034 the channel took 15.5 / 16.2 / 15.1 minutes at typical /
slow / fast and test mode 11.5 / 11.8 / 11.1 by their run folders, and the
faults 353 s of wall time. No run was pinned to 2 cores. In the
run of f48ca6d, by their run folders, the channel took 19.4 /
19.7 / 19.2 minutes at typical / slow / fast, test mode 14.0 / 14.5 /
13.5, the model 4.3 / 5.2 / 3.3, output_hold at ss, 3.0 V, 125 C 4.0, the
flow 2.2 and a gm_offset seed about 50 s; the faults took 429 s of wall
time.

| Bench | Corner | Figures |
|---|---|---|
| channel | typ / slow / fast | Vo at +0.25 225.47 / 225.46 / 225.53 mV, at +0.2 180.41 / 180.40 / 180.42 mV, at -0.2 -180.39 / -180.37 / -180.40 mV; offset 0.012 / 0.016 / 0.008 mV; settle figures at most 2.3 / 13.1 / 23.3 uV; valid_error_mv 0.013 / 0.024 / 0.016; hold CM 0.2 / -1.7 / 1.9 mV; largest settled sample 226.8 / 227.3 / 230.8 mV, peak 226.9 / 227.3 / 230.8 mV; quiet time 41.03 / 41.41 / 40.92 ns |
| testmode | typ / slow / fast | gain error 0.210 / 0.174 / 0.229 %; settle figures at most 3.9 / 10.5 / 1.2 uV; hold CM 0.3 / -1.7 / 1.9 mV |
| output_hold | slow at 125 C | quiet time 41.47 ns |
| model | typ / slow / fast | agreement 0.154 / 0.165 / 0.152 %, transistor Vo 180.28 / 180.30 / 180.27 mV after 9 / 11 / 9 samples, last pairs 90 / 15 / 94 uV apart; L 0.931 / 0.770 / 1.117 |
| model, fault `hold_miller_size` | typ / slow / fast | agreement 0.894 / 1.698 / 0.695 %, last pairs 0.80 / 1.35 / 0.32 mV apart |
| model, fault `hold_output_source` | typ / slow / fast | agreement 0.568 / 23.3 / 0.141 %, last pairs 0.50 / 6.00 / 0.15 mV apart |
| noise | slow, 125 C | 0.673 uV/rtHz: hold 0.613, Gm 0.250, PM kT/C 0.122, plate kT/C 0.016 |
| gm_offset | typ, 20 seeds | offset_mv 0.0066 to 0.1173 |
| flow | (its own corners) | setup 3.334 ns, hold 0.112 ns, 0 violations, 175 uW at the fast Liberty corner, vectorless |

### Read instant and VALID

The channel at the two hot 3.0 V crossings with the new read instant and the
hold stage unchanged (`signoff sim runs/crossings.toml channel --corner C -j 1`
on 4cc7582, two at a time beside other runs):

| Crossing | Gain error | Reading error | Hold CM | VOP / VCM - VON, largest single sample | Quiet time | Wake-up |
|---|---|---|---|---|---|---|
| ss_3v0_hot | 0.245 % | 0.525 mV | 14.7 mV | 249.7 / 220.5 mV | 41.5 ns | 13.75 us |
| ff_3v0_hot | 0.234 % | 0.456 mV | 16.9 mV | 264.9 / 231.2 mV | 41.1 ns | 10.00 us |

Every step settled in both. The same deck read 1.321 % and 46.7 mV at
ss_3v0_hot when it read 1 ns before PL_PM fell (crossings of the ranges,
under the runs before the read where VALID falls). The output_hold bench read
a quiet time of 41.08 ns at typical and 41.47 ns at ss_3v0_hot on 4cc7582, and
2.01 ns at typical on the same tree with VALID closing at slot 63 (not
committed), where the Gm output gate's edge at slot 63 moved VOP by 0.37 mV
2 ns after the read and let it back within 45 uV 4 ns later.

### Hold stage's common mode

The hold stage's loops after the change (`signoff sim signoff/laucap.toml
loops` and `signoff sim runs/crossings.toml loops` at the eight crossings, on
22085f8): hold phase margin 67.5 to 70.5 degrees and its common-mode loop
65.6 to 71.4 degrees, the integrator 75.9 to 78.6 / 90.4 to 92.6 degrees and
the Gm auto-zero loop 96.0 to 103.6 degrees; the loops bench now converges at
ss_3v0_hot, where it had found no operating point.

The channel and test mode at the locked corners on 22085f8, at reltol 5e-5
(`signoff sim signoff/laucap.toml channel -j 2`, and testmode the same way):

| Corner | Gain error | Reading error | Hold CM | Largest single sample | Quiet time | Wake-up | Test gain error |
|---|---|---|---|---|---|---|---|
| typical | 0.202 % | 0.448 mV | 0.2 mV | 227.0 mV | 41.08 ns | 10.00 us | 0.177 % |
| slow | 0.215 % | 0.464 mV | -1.6 mV | 227.2 mV | 41.39 ns | 12.50 us | 0.173 % |
| fast | 0.214 % | 0.515 mV | 2.0 mV | 231.0 mV | 40.94 ns | 10.00 us | 0.218 % |

Every step settled. The same runs at the eight crossings (`make
crossings-conversion` on 22085f8, five at a time beside other runs):

| Crossing | Gain error | Reading error | Wake-up | Hold CM | VOP - VCM / VCM - VON | Quiet time | Unsettled steps | Test gain error | Test unsettled |
|---|---|---|---|---|---|---|---|---|---|
| ss_3v0_hot | 0.233 % | 0.512 mV | 13.75 us | 3.0 mV | 231.2 / 225.5 mV | 41.47 ns | 0 | 0.207 % | 0 |
| ff_3v0_hot | 0.220 % | 0.477 mV | 10.00 us | 5.1 mV | 239.2 / 229.1 mV | 41.10 ns | 0 | 0.210 % | 0 |
| ss_3v6_cold | 0.154 % | 0.331 mV | 12.50 us | -5.2 mV | 223.1 / 233.2 mV | 41.03 ns | 0 | 0.111 % | 0 |
| ff_3v6_cold | 0.209 % | 0.411 mV | 11.25 us | -2.8 mV | 226.1 / 231.5 mV | 40.87 ns | 0 | 0.178 % | 0 |
| sf | 0.236 % | 0.515 mV | 11.25 us | 1.5 mV | 229.5 / 226.7 mV | 41.08 ns | 1 (-0.2, 48.6 uV) | 0.220 % | 1 (-0.2, 81.7 uV) |
| fs | 0.197 % | 0.442 mV | 10.00 us | -1.1 mV | 224.5 / 226.7 mV | 41.06 ns | 1 (+0.2, 48.2 uV) | 0.177 % | 0 |
| tt_wcs | 0.222 % | 0.534 mV | 12.50 us | -0.8 mV | 224.9 / 226.8 mV | 41.07 ns | 0 | 0.193 % | 0 |
| tt_bcs | 0.219 % | 0.446 mV | 10.00 us | 1.6 mV | 230.7 / 227.7 mV | 41.03 ns | 0 | 0.189 % | 0 |

The three unsettled steps missed the 45 uV band by the solver's wander of
single samples (notes, settled pairs that still wandered). One run each of
the same decks with one option changed: the channel at fs at chgtol 1e-14
settled to 4.7 / 2.7 / 0.8 uV with 59 % more time points (gain error
0.206 %); at reltol 3e-5 the channel at fs settled to 11.5 / 2.9 / 0.2 uV with
12 % more, the channel at sf to 5.2 / 8.4 / 2.0 uV (0.214 %) and test mode at
sf to 1.9 / 7.6 uV (0.200 %) with 13 % more. The decks now run at 3e-5.

The model bench at the two hot 3.0 V crossings on c411d27 (`signoff sim
runs/crossings.toml model --corner C -j 1`): agreement 0.163 % at ss_3v0_hot,
transistor Vo 180.29 mV after 12 samples with the last pairs 142 uV apart,
and 0.218 % at ff_3v0_hot, 180.39 mV after 9 samples, 48 uV apart; both
settled, against 1.431 % and 0.682 % with both unsettled before.

## Runs before the read where VALID falls

This tree (up to commit e5791af) adds to the one below a settle check on every step of the
channel and test-mode staircases, with steps sized for the slow corner, a
breakpoint 30 ps after every clock crossing in the whole-channel transients,
reltol 5e-5 in the channel and test-mode transients (test mode since the
crossings below), the gm_offset bench's phases from PWL
sources generated from the sequencer's RTL in place of the co-simulated
sequencer, and a model bench that reads an unsettled transistor run at its
worse pair instead of stopping and runs it only as long as its L needs. The
analog blocks and the sequencer are unchanged.

### Sign-off runs of CI

`/usr/bin/time -v bash .ci/run` in a clean clone, with the shared documents
beside it, HOME set to an empty folder and CI=true, with nothing else
running:

| Commit | Cores | Wall time | CPU (user + system) | Verdicts |
|---|---|---|---|---|
| 1031a30 | 8 | 19 min 56 s | 115.2 min (6853 s + 56 s) | gm and laucap SIGNOFF PASS |
| c2e2cc9 | 8 | 27 min 38 s | 157.5 min (9380 s + 69 s) | gm and laucap SIGNOFF PASS |
| 1031a30 | 2 (`taskset -c 0,1`) | 1 h 6 min 28 s | 130.1 min (7750 s + 57 s) | gm and laucap SIGNOFF PASS |
| e13c401 | 8 | 23 min 16 s | 128.4 min (7640 s + 61 s) | gm and laucap SIGNOFF PASS |
| 3cccb3b | 8 | 21 min 20 s | 127.5 min (7592 s + 60 s) | gm and laucap SIGNOFF PASS |

The 2-core run printed the same figures as the 8-core run of 1031a30, row
for row and corner for corner (values.csv compared whole); its rows took
3251 s and its planted faults 698 s of wall time. e13c401 changed only
documents and the pending list, and printed the same figures as 1031a30.
3cccb3b runs the test-mode transient at reltol 5e-5 (crossings of the
ranges, below); its figures are those of 1031a30 except the test-mode gain
error, 0.193 / 0.390 / 0.240 % at typical / slow / fast against 0.181 /
0.432 / 0.181 %, with test-mode settle figures of at most 10.8 uV. Its 2-core
time was not measured; the test-mode runs cost it about 5 minutes of CPU
more, which the run-to-run spread of this machine hides in its total.

c2e2cc9 differs from 1031a30 in the model bench (breakpoints at the clock
crossings, and a run one sample longer at slow and at fast) and in a channel
first step one sample longer, together about 5 minutes of CPU. By the
times of the run folders, every bench took 30 to 50 % longer in the earlier
run (a channel run at typical 18.8 against 14.3 minutes, a gm_offset seed 58
against 38 s), so the machine ran that much slower then. `make test` passed
195 tests in both. In the run of 1031a30 the benches took, summed from their
run folders: channel 42.9 minutes, testmode 27.5, gm_offset 12.6, model 9.6,
the two model faults 16.1, flow 1.9 and the rest 3.7. Its figures are in the
README's table and the datasheet, and beside them it gave:

| Bench | Corner | Figures |
|---|---|---|
| channel | typ / slow / fast | Vo at +0.25 225.43 / 226.10 / 225.49 mV, at +0.2 180.37 / 180.79 / 180.40 mV, at -0.2 -180.35 / -180.77 / -180.39 mV; offset_mv 0.006 / 0.010 / 0.008; settle figures at most 3.8 / 8.0 / 8.2 uV; valid_error_mv 0.014 / 0.031 / 0.007; hold CM offset 5.6 / 10.0 / 10.1 mV |
| testmode | typ / slow / fast | Vo at +0.2 180.32 / 180.83 / 180.33 mV, at -0.2 -180.32 / -180.81 / -180.32 mV; settle figures at most 10.3 / 10.7 / 2.2 uV |
| model | typ / slow / fast | transistor Vo 180.24 / 180.98 / 180.62 mV against the model's 180.00 after 9 / 11 / 9 samples, last pairs 146 / 263 / 119 uV apart; L 0.931 / 0.770 / 1.117 |
| model, fault `hold_miller_size` | typ / slow / fast | agreement 1.106 / 1.813 / 1.043 %, last pairs 1.29 / 1.16 / 0.37 mV apart |
| model, fault `hold_output_source` | typ / slow / fast | agreement 1.132 / 31.36 / 0.395 %, last pairs 0.04 / 58.6 / 0.25 mV apart |
| gm_offset | typ, 20 seeds | offset_mv 0.0066 to 0.1173, the seeds as in the table under gm_offset phases |
| flow | (its own slow and fast corners) | setup 3.186 ns, hold 0.115 ns, 0 violations, 174 uW at the fast Liberty corner, vectorless |
| logic | typ | failures 0, unknown_outputs 0 |

Row by row against the sign-off run before these changes (`signoff run
signoff/laucap.toml` on 7e4ebdc, pinned to 2 cores: 68 min 8 s and 127.5
minutes of CPU, with the same figures as the CI run of 3d60494), typical /
slow / fast:

| Row | Before | After |
|---|---|---|
| gain_error | 0.225 / 0.396 / 0.291 % | 0.204 / 0.413 / 0.221 % |
| gain_error_test | 0.144 / 0.347 / 0.138 % | 0.181 / 0.432 / 0.181 % |
| function (reading error) | 0.444 / 1.041 / 0.724 mV | 0.437 / 1.054 / 0.496 mV |
| model_agreement | 0.159 / 0.412 / 0.357 % | 0.135 / 0.541 / 0.343 % |
| offset, worst of 20 seeds | 0.1218 mV | 0.1173 mV |
| wakeup | 10.00 / 12.50 / 12.50 us | 10.00 / 12.50 / 10.00 us |
| power | 0.5896 mW | 0.5896 mW |
| nonlinearity, noise, powerdown (both), loops, bias, logic, flow, Gm core | as in the README | unchanged |
| channel_settled, testmode_settled, model_settled | (no row) | 0 at every corner |
| planted faults caught | 3 of 4 | 4 of 4 |

### Settled steps

The staircases before the settle check, run with `signoff sim
signoff/laucap.toml BENCH --corner C -j 1` on commit 7e4ebdc (smooth clock,
reltol 1e-4), with the last two pairs of each step and the CPU:

| Run | CPU | Last two pairs apart, mV (+0.25 / +0.2 / -0.2) | gain_error_pct |
|---|---|---|---|
| channel typ | 486 s | 0.165 / 0.006 / 0.317 | 0.225 |
| channel slow | 520 s | 0.089 / 0.406 / 3.875 | 0.396 |
| channel fast | 520 s | 0.214 / 0.361 / 0.568 | 0.291 |
| testmode typ | 343 s | (+0.2 / -0.2) 0.004 / 0.420 | 0.144 |
| testmode slow | 337 s | 0.501 / 4.803 | 0.347 |
| testmode fast | 316 s | 0.038 / 0.300 | 0.138 |

Copies of the decks with longer steps (channel 18, 16 and 16 pairs, test mode
18 and 18) gave the lengths that each step needs; a step needs the pairs from
its start after which its last two pairs stay within 45 uV.

| Run | Clock | CPU | Pairs needed (first / second / third step) | gain_error_pct |
|---|---|---|---|---|
| channel slow | pulse, 1 ns edges | 1344 s | never (pairs jump by up to 0.11 mV) / 16 / 11 | 0.401 |
| channel fast | pulse | 1317 s | 15 / 7 / never (0.078 mV in the last pair) | 0.221 |
| testmode slow | pulse | 986 s | never / 17 | 0.384 |
| testmode fast | pulse | 958 s | 16 / 16 | 0.254 |
| channel slow | breakpoints after each crossing | 1045 s | 16 / 9 / 11 | 0.427 |
| channel fast | breakpoints | 879 s | 15 / never / never (a four-sample swing of up to 0.25 mV) | 0.250 |
| testmode slow | breakpoints | 728 s | 15 / 11 | 0.430 |
| testmode fast | breakpoints | 619 s | 15 / 8 | 0.176 |

Test mode at fast with the deck's lengths before the settle check, run side
by side to compare the clocks: smooth 295 s, breakpoints 333 s and pulse 422 s
of CPU, with gain_error_pct 0.138, 0.187 and 0.258 %. The smooth run's last
two -0.2 pairs lay 0.30 mV apart and the breakpoint run's 2 uV.

The channel deck as set (17, 10 and 12 pairs, breakpoints) at fast, each on a
copy of the configuration or the deck with one setting changed:

| Setting | CPU | settle_mv (+0.25 / +0.2 / -0.2) | gain_error_pct |
|---|---|---|---|
| reltol 1e-4, unused sensor capacitors tied to their stators | 835 s | 0.0016 / 0.213 / 0.172 | 0.293 |
| reltol 5e-5 (the deck's) | 907 s | 0.0010 / 0.0107 / 0.0026 | 0.221 |
| reltol 1e-5 | 1421 s | 0.0058 / 0.0002 / 0.0014 | 0.225 |
| chgtol 1e-14 | 1185 s | 0.0003 / 0.0019 / 0.0020 | 0.226 |

At typical the same deck took 858 s at reltol 1e-4 (gain_error_pct 0.198,
settle figures at most 1.5 uV) and 1048 s at 5e-5 (0.203 %); at slow 1069 s
at 5e-5 (0.407 %, settle figures 2.3 / 2.6 / 12.9 uV). Test mode as set (16
and 12 pairs, breakpoints, reltol 1e-4) took 591 / 658 / 605 s at typical /
slow / fast and read 0.181 / 0.432 / 0.181 %, with settle figures of at most
10.7 uV. The notes on the unsettled steps and on the pair wander give the
causes.

### Model bench and its faults

The model bench with its run length from L and the breakpoints, each with
`signoff sim signoff/laucap.toml model --corner C -j 1` beside five other
runs: agreement 0.177 / 0.382 / 0.299 % at typical / slow / fast after 9 / 12
/ 10 samples from EN, last pairs 114 / 103 / 15 uV apart, in 246 / 303 / 252
s. On copies with the planted faults, at slow: the hold stage's output
sources at a quarter read 33.5 % at the worse of two pairs 61.6 mV apart
(253 s), and the Miller capacitors at 6 pF read 1.82 % at the worse of two
pairs 0.65 mV apart (318 s). Before, the Miller slip at slow ran its channel a
second time to 20 samples and read 1.57 % in 637 s.

The bench then went back to the smooth clock, which took 239 s at typical
against 257 s with the breakpoints (agreement 0.135 against 0.177 %, last
pairs 146 against 114 uV), and its run length to the last two pairs agreeing
within 0.4 mV in place of 0.2 mV (9 / 11 / 9 samples from EN). In the
sign-off run of CI at 1031a30 it read 0.135 / 0.541 / 0.343 % with the last
pairs 146 / 263 / 119 uV apart; at slow the run now ends on the slight
overshoot of Vo that the hold stage's common mode leaves, 0.29 mV above the
value that the 12-sample run read.

### gm_offset phases from generated sources

The gm_offset bench takes its 15 phases from PWL sources that
`benches/gm_offset_phases.py` generates from the sequencer's RTL in Icarus,
in place of the co-simulated sequencer, over 9 samples with a 3 ns largest
step and a 3 pC charge floor (notes, gm offset step control). Every edge
of the drivers' outputs matched the co-simulated bench's slot for slot, to
14 ps. Side by side with `signoff sim signoff/laucap.toml gm_offset --corner
typ --samples 2 -j 1`, the old bench took 129 s of CPU a seed and the new one
48 s (14,550 Newton iterations against 39,482). The 20 seeds at typical,
before (7e4ebdc) and after, in mV and gain per sample:

| Seed | Before | After | Gain before | Gain after |
|---|---|---|---|---|
| 1 | 0.0139 | 0.0136 | 4.0943 | 4.0908 |
| 2 | 0.1218 | 0.1173 | 3.9905 | 3.9950 |
| 3 | 0.0197 | 0.0188 | 3.9321 | 3.9298 |
| 4 | 0.0088 | 0.0066 | 4.0786 | 4.0760 |
| 5 | 0.0298 | 0.0289 | 3.9466 | 3.9440 |
| 6 | 0.0698 | 0.0689 | 4.0322 | 4.0280 |
| 7 | 0.0308 | 0.0309 | 4.0606 | 4.0616 |
| 8 | 0.0542 | 0.0488 | 3.8320 | 3.8360 |
| 9 | 0.0493 | 0.0467 | 3.8476 | 3.8440 |
| 10 | 0.0724 | 0.0701 | 3.8142 | 3.8120 |
| 11 | 0.0284 | 0.0220 | 4.1123 | 4.1184 |
| 12 | 0.0320 | 0.0286 | 4.1945 | 4.1974 |
| 13 | 0.0416 | 0.0385 | 4.0940 | 4.0919 |
| 14 | 0.0394 | 0.0408 | 3.9009 | 3.8972 |
| 15 | 0.0851 | 0.0776 | 3.8630 | 3.8632 |
| 16 | 0.0361 | 0.0318 | 3.9800 | 3.9810 |
| 17 | 0.0608 | 0.0613 | 3.9648 | 3.9645 |
| 18 | 0.0259 | 0.0315 | 3.8793 | 3.8921 |
| 19 | 0.0161 | 0.0134 | 4.0694 | 4.0668 |
| 20 | 0.0766 | 0.0733 | 4.1632 | 4.1655 |

Its settle figure read 0.2 to 2.9 uV against the 10 uV bound. Seeds 2, 5, 8,
11, 15 and 18 run at reltol 1e-5, chgtol 1e-14 and steps of at most 1 ns lay
within 0.0065 mV of the new figures and within 0.0062 mV of the old ones. At
the slow and fast nominal the bench reads 0.0968 and 0.0191 mV, against
0.0821 and 0.0280 mV at those tight settings, because of the charge floor;
the row is set at typical alone.

### Crossings of the ranges

The channel and test-mode benches were run at the eight crossings of
`runs/crossings.toml`, each with `signoff sim runs/crossings.toml BENCH
--corner CROSSING -j 1` in its own folder, eight at a time, on the decks of
commit e13c401 (the channel at reltol 5e-5, test mode at 1e-4). Gain error,
reading error, the hold stage's common-mode offset and the settle figures of
the steps (the last two pairs' difference, +0.25 / +0.2 / -0.2 in the
channel and +0.2 / -0.2 in test mode):

| Crossing | Channel gain error | Reading error | Wake-up | Hold CM | Settle, uV | Test gain error | Test settle, uV |
|---|---|---|---|---|---|---|---|
| ss_3v0_hot (ss, 3.0 V, 125 C, wcs) | 1.321 % | 2.847 mV | 13.75 us | 46.7 mV | 19.5 / 23.3 / 16.7 | 1.297 % | 11.6 / 21.1 |
| ff_3v0_hot (ff, 3.0 V, 125 C, bcs) | 0.257 % | 0.566 mV | 10.00 us | 33.7 mV | 17.6 / 9.3 / 0.5 | 0.192 % | 2.7 / 0.6 |
| ss_3v6_cold (ss, 3.6 V, -40 C, wcs) | 0.155 % | 0.349 mV | 12.50 us | -0.1 mV | 37.6 / 13.5 / 20.5 | 0.151 % | 6.4 / 1.6 |
| ff_3v6_cold (ff, 3.6 V, -40 C, bcs) | 0.202 % | 0.424 mV | 11.25 us | 2.6 mV | 5.9 / 2.0 / 0.8 | 0.161 % | 2.6 / 100.3 (unsettled) |
| sf (3.3 V, 27 C) | 0.221 % | 0.425 mV | 11.25 us | 6.8 mV | 2.1 / 5.7 / 1.2 | 0.234 % | 0.4 / 1.4 |
| fs (3.3 V, 27 C) | 0.199 % | 0.430 mV | 10.00 us | 4.7 mV | 25.8 / 2.2 / 0.1 | 0.203 % | 2.8 / 1.0 |
| tt_wcs (3.3 V, 27 C) | 0.221 % | 0.485 mV | 12.50 us | 4.0 mV | 6.9 / 9.8 / 2.1 | 0.137 % | 7.3 / 10.0 |
| tt_bcs (3.3 V, 27 C) | 0.214 % | 0.482 mV | 10.00 us | 7.5 mV | 4.1 / 8.7 / 1.4 | 0.202 % | 1.1 / 1.4 |

Every channel step settled, the first one at ss_3v6_cold with the least
room (37.6 uV against the 45 uV band). VALID first rose 14.59 us after EN at
every crossing, and the channel drew 0.510 to 0.746 mW. At ss_3v0_hot the
gain error misses the specification's 1 % in both modes, with every step
settled; the pending list holds it. ff_3v0_hot, where the landed tree's
channel bench had stopped with its first step unsettled, now settles and
meets every row at reltol 5e-5.

The largest single-sample |VOP - VCM| and |VON - VCM| after the first four
samples, read from the same runs' data files by a one-off script that is not
part of the project, were 291 / 245 mV at ss_3v0_hot, 281 / 236 mV at
ff_3v0_hot and 252 / 243 mV at ff_3v6_cold, against the output port's
VCM ± 0.25 V, and 226 to 246 mV at the other crossings and 220 to 250 mV at
the locked corners (the CI run at e13c401). The pending list holds the three.

Test mode at ff_3v6_cold left its -0.2 step unsettled: its pairs stayed
within 8 uV for ten samples, then the last single sample moved by 0.2 mV
(notes, settled pairs that still wandered). With the test-mode deck at
reltol 5e-5, as the channel's, the same eleven runs (`signoff sim
runs/crossings.toml testmode` at the crossings and `signoff sim
signoff/laucap.toml testmode` at the locked corners, seven at a time) gave:

| Corner | Test gain error | Reading error | Hold CM | Settle, uV | CPU |
|---|---|---|---|---|---|
| typical | 0.193 % | 0.354 mV | 5.6 mV | 0.0 / 0.7 | 708 s |
| slow | 0.390 % | 0.703 mV | 10.4 mV | 8.3 / 2.6 | 703 s |
| fast | 0.240 % | 0.438 mV | 10.1 mV | 10.8 / 1.7 | 687 s |
| ss_3v0_hot | 1.299 % | 2.344 mV | 47.2 mV | 11.0 / 17.7 | 640 s |
| ff_3v0_hot | 0.228 % | 0.429 mV | 33.8 mV | 9.7 / 6.0 | 634 s |
| ss_3v6_cold | 0.137 % | 0.251 mV | 0.1 mV | 33.1 / 4.5 | 747 s |
| ff_3v6_cold | 0.202 % | 0.374 mV | 2.5 mV | 6.3 / 0.9 | 714 s |
| sf | 0.208 % | 0.381 mV | 6.8 mV | 4.7 / 8.6 | 698 s |
| fs | 0.183 % | 0.336 mV | 4.8 mV | 3.4 / 5.9 | 656 s |
| tt_wcs | 0.196 % | 0.357 mV | 4.1 mV | 5.4 / 0.1 | 726 s |
| tt_bcs | 0.218 % | 0.398 mV | 7.5 mV | 1.0 / 0.3 | 711 s |

The test-mode gain error moved by up to 0.06 % between the two tolerances
(fast 0.181 against 0.240 %, slow 0.432 against 0.390 %), the simulator's own
spread at this size of step. The runs at 1e-4 took 520 to 576 s of CPU each
and those at 5e-5 the times in the table.

The model bench, added to `runs/crossings.toml` as it stands in the
sign-off configuration, run the same way at each crossing:

| Crossing | Agreement | Transistor Vo at 0.2 | Samples after EN | Last pairs apart | Unsettled | L | CPU |
|---|---|---|---|---|---|---|---|
| ss_3v0_hot | 1.431 % | 181.98 mV | 12 | 634 uV | 1 | 0.729 | 237 s |
| ff_3v0_hot | 0.682 % | 180.48 mV | 9 | 752 uV | 1 | 1.096 | 125 s |
| ss_3v6_cold | 0.054 % | 180.10 mV | 11 | 52 uV | 0 | 0.789 | 271 s |
| ff_3v6_cold | 0.062 % | 180.11 mV | 10 | 32 uV | 0 | 1.191 | 211 s |
| sf | 0.210 % | 180.38 mV | 9 | 311 uV | 0 | 0.925 | 197 s |
| fs | 0.283 % | 180.51 mV | 9 | 156 uV | 0 | 0.938 | 187 s |
| tt_wcs | 0.185 % | 180.33 mV | 11 | 74 uV | 0 | 0.781 | 220 s |
| tt_bcs | 0.091 % | 180.16 mV | 10 | 10 uV | 0 | 1.131 | 207 s |

The model reads 180.00 mV at every crossing. At ss_3v0_hot the agreement
misses 1 %, because the transistors there read the 1.3 % gain error above,
and at both hot 3.0 V crossings the transistor run ends with its pairs still
ringing (0.63 and 0.75 mV between the last two pairs), so the row
`model_settled` would fail there; the pending list holds both.

`JOBS=8 make crossings` ran the short benches at the same crossings on the
same tree. Every figure meets its row or budget; gm_offset now runs on the
generated phase sources:

| Crossing | shifter delay, ns | shifter skew, ns | bias start, us | power-down, uA | VDDL absent, uA | integrator PM, deg | integrator CMFB PM, deg | hold PM, deg | hold CMFB PM, deg | Gm auto-zero PM, deg | Gm offset, mV |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_3v0_hot | 2.027 | 1.502 | 0.179 | 0.01377 | 0.009692 | 78.61 | 92.62 | 72.23 | 68.96 | 103.6 | 0.0778 |
| ff_3v0_hot | 1.449 | 1.134 | 0.151 | 0.05443 | 0.04477 | 76.02 | 91.75 | 70.81 | 65.44 | 101.8 | 0.137 |
| ss_3v6_cold | 1.776 | 1.336 | 0.147 | 0.006152 | 0.004814 | 77.97 | 90.79 | 73.79 | 71.08 | 95.96 | 0.03337 |
| ff_3v6_cold | 1.043 | 0.8005 | 0.123 | 0.01455 | 0.005173 | 75.86 | 90.42 | 72.53 | 67.86 | 96.01 | 0.01132 |
| sf | 1.589 | 1.209 | 0.147 | 0.01046 | 0.004595 | 77.36 | 91.26 | 72.14 | 68.48 | 98.33 | 0.07407 |
| fs | 1.294 | 0.9448 | 0.147 | 0.007301 | 0.004983 | 77.19 | 91.14 | 72.53 | 68.33 | 97.97 | 0.01301 |
| tt_wcs | 1.426 | 1.058 | 0.159 | 0.008642 | 0.0046 | 78.23 | 91.2 | 73.05 | 70.07 | 97.7 | 0.04578 |
| tt_bcs | 1.385 | 1.031 | 0.135 | 0.008647 | 0.004605 | 76.19 | 91.21 | 71.62 | 66.63 | 98.68 | 0.0372 |

## Runs before the settle check

This tree (up to commit 7e4ebdc) adds to the one in the next section the
channel model and its bench, the test sequencer with synchronisers on every
test pin, its self-checking bench, reset test and OpenROAD flow, VALID eight
samples after the reset instead of seven, and the stators resting on the
references in test mode. The analog blocks are unchanged. Its last changes are
a charge floor of 0.1 pC (chgtol 1e-13) in the channel, test-mode and model
transients, a 10 ns step in the power-down bench, a second run of the model
bench's channel when its last pairs still creep, and a second planted model
fault (the hold stage's Miller capacitors at 6 pF), and a pulse clock in the
gm_offset bench. The runs below were made on it, each with `-j 1`, and most
beside other runs.

### Sign-off run of CI

`/usr/bin/time -v bash .ci/run` in a clean clone of commit 3d60494, with the
shared documents beside it, HOME set to an empty folder and CI=true, on 8
cores with nothing else running: exit status 0, 42 min 13 s of wall time and
220 minutes of CPU (13,115 s user, 90 s system). `make test` passed 178
tests. `signoff run signoff/gm.toml` ended SIGNOFF PASS. `signoff run
signoff/laucap.toml` met all 23 rows and ended SIGNOFF OPEN: three of the
four planted faults were caught (the hold stage's Miller capacitors at a
tenth and at six times their size, and the logic fault). The fourth, the hold
stage's output sources at a quarter of their current, was not: its bench
stopped at slow, where the faulty channel's last pairs were 65 mV apart. It
stands on the pending list. Its figures are in the README's table and the
datasheet; beside them it gave:

| Bench | Corner | Figures |
|---|---|---|
| channel | typ / slow / fast | Vo at +0.25 225.31 / 226.09 / 225.29 mV, at +0.2 180.44 / 180.93 / 180.72 mV, at -0.2 -180.36 / -180.57 / -180.32 mV; offset_mv 0.039 / 0.177 / 0.201; valid_after_en_us 14.59; valid_error_mv 0.118 / 0.048 / 0.166; L 0.75 / 0.73 / 0.58; hold CM offset 5.7 / 10.8 / 10.5 mV |
| testmode | typ / slow / fast | reading_error_mv 0.262 / 0.769 / 0.385, offset_mv 0.002 / 0.143 / -0.137 |
| model | typ / slow / fast | transistor Vo 180.29 / 180.74 / 180.64 mV against the model's 180.00; last pairs 18 / 235 / 25 uV apart; L 0.931 / 0.770 / 1.117 |
| model, fault `hold_miller_size` | typ / slow / fast | agreement 1.152 / 1.648 / 0.985 %; transistor Vo 182.10 / 183.02 / 181.79 mV; slow ran a second time, to 20 samples after EN |
| model, fault `hold_output_source` | typ / slow / fast | agreement 1.162 % / not settled, last pairs 65.3 mV apart / 0.411 % |
| gm_offset | typ, 20 seeds | offset_mv 0.0088 to 0.1218 |
| flow | (its own slow and fast corners) | setup 3.186 ns, hold 0.115 ns, 0 violations, 174 uW at the fast Liberty corner, vectorless |
| logic | typ | failures 0, unknown_outputs 0 |

The CI run of commit 247ca60 also had a pulse clock in the model bench's
channel run. It took 49 min 59 s and 252 minutes of CPU (15,050 s user), with
the same rows and faults met and missed; its model bench read 0.210 / 0.359 /
0.235 % of agreement, the Miller fault 1.102 / 1.609 / 0.838 % and the
output-source fault 1.070 % at typical and 55.8 mV apart at slow.

The CI run of commit 3bcf170, with the smooth clock in every bench and
gm_offset at the default charge floor, took 43 min 58 s and 226 minutes of
CPU (13,496 s user). Its gm_offset read 0.0041 to 0.1276 mV; its other
figures were those above.

The CI run of commit eefa460, before the charge floor and the second model
fault, met the same 23 rows in 47 min 31 s and 249 minutes of CPU (14,820 s
user). There the channel read Vo at +0.25 / +0.2 / -0.2 as 225.33 / 180.33 /
-180.38 mV at typical, 225.91 / 180.82 / -180.51 mV at slow and 225.23 /
180.24 / -180.22 mV at fast, with gain errors of 0.201 / 0.348 / 0.132 %, and
the model's transistors read 180.34 / 180.57 / 180.70 mV. An earlier run of
f39f512, before the split F select, took 58 min 15 s and 267 minutes of CPU.

### Mismatch, three seeds at typical

`make run-mismatch`, run as `signoff sim runs/mismatch.toml channel testmode
--corner typ -j 6 --out build/mismatch` on the sources of commit 3bcf170,
whose channel and test-mode decks differ from the present ones only in
comments, extracted core, 70 minutes of CPU for the six runs:

| Seed | Channel gain_error_pct | reading_error_mv | offset_mv | hold CM offset, mV | valid_error_mv | Test gain_error_pct | reading_error_mv | hold CM offset, mV |
|---|---|---|---|---|---|---|---|---|
| 1 | 0.301 | 0.615 | -0.074 | 11.38 | 0.076 | 0.031 | 0.057 | 11.64 |
| 2 | 0.196 | 0.403 | -0.003 | -2.18 | 0.094 | 0.120 | 0.237 | -1.91 |
| 3 | 0.153 | 0.305 | -0.019 | -5.56 | 0.122 | 0.166 | 0.335 | -5.73 |

### Model, logic and flow

| Run | Command | Figures |
|---|---|---|
| model-typ | `signoff sim signoff/laucap.toml model --corner typ` | agreement_pct 0.146, nonlinearity_pct 7.2e-7, 525 s of CPU |
| logic | `signoff sim signoff/laucap.toml logic --corner typ` | failures 0 (about 471,000 checks), unknown_outputs 0 |
| logic fault | the logic bench on a copy with `tests/faults/logic_phi1_length.patch` | failures 99637 |
| flow | `signoff sim signoff/laucap.toml flow --corner typ` on the sequencer before the test sequence | setup_slack_ns 3.205, hold_slack_ns 0.114, route_violations 0, power_uw 141 (fast Liberty, vectorless), 2.9 minutes of CPU, 253 cells on a 134.3 um square die |
| flow | the same on the sequencer with the test sequence | setup_slack_ns 3.227, hold_slack_ns 0.114, route_violations 0, power_uw 173, 330 cells on a 149.9 um square die |

### Model fault candidates

Each was run as `signoff sim signoff/laucap.toml model --corner typ,slow,fast`
on a copy of the tree with the hold stage's output sources narrowed. The
model bench fails a run whose last two pairs of samples differ by more than
0.4 mV, and sign-off counts such an error as no catch.

| Output sources | typ | slow | fast |
|---|---|---|---|
| a quarter (7.6 um, the planted fault) | agreement 1.39 % with one F control, 1.098 % in the CI of eefa460 | not settled: 86 mV apart in the CI of f39f512, 49 mV in the CI of eefa460 | agreement 0.279 % in the CI of eefa460 |
| a third (10.4 um) | the hold noise deck's operating point needed ngspice's transient fallback | not settled, 0.92 mV | agreement 0.384 % |
| a half (15.2 um) | agreement 0.214 % | agreement 0.194 % | agreement 0.391 % |

The same command was run on copies with other slips in the hold stage. The
first three rows ran before the charge floor and the model bench's second
run; the last ran with both.

| Slip | typ | slow | fast |
|---|---|---|---|
| first-stage tail at a quarter (3.2 um) | not settled, 2.47 mV | not settled, 1.38 mV | not settled, 5.10 mV |
| Miller capacitors at 4 pF (51.6 um a side) | agreement 0.773 % | not settled, 0.44 mV (pairs near 182.6 mV) | agreement 0.512 % |
| Miller capacitors at 6 pF (63.2 um a side) | agreement 1.082 % | not settled, 0.44 mV (pairs near 183.3 mV) | agreement 0.860 % |
| Miller capacitors at 6 pF, the planted `hold_miller_size` | agreement 1.152 %, last pairs 337 uV apart after 10 samples | agreement 1.648 %, 0.4 uV apart after a second run of 20 samples | agreement 0.985 % |

### Transient tolerance and matrix solver

To cut the CI time, the transients were tried with other simulator settings,
each on a copy of signoff/laucap.toml with only its options changed.

| Run | Setting | CPU | Figures |
|---|---|---|---|
| channel at typ | reltol 1e-3 | 11.5 min | gain_error_pct 0.050, Vo 225.30 / 180.09 / -180.08 mV |
| channel at typ | reltol 1e-4 (the configuration's, sign-off run of CI at 553d80b) | about 20 min | gain_error_pct 0.176, Vo 225.53 / 180.27 / -180.35 mV |
| channel at typ | reltol 2e-4 | 20.0 min | gain_error_pct 0.149, Vo 225.28 / 180.24 / -180.28 mV |
| channel at typ | reltol 1e-5 | 40.4 min | gain_error_pct 0.200, Vo 225.46 / 180.41 / -180.29 mV |
| gm_offset at typ, nominal | reltol 1e-4, sparse | 238 s | offset_mv 0.0439, gain_per_sample 4.245 |
| gm_offset at typ, nominal | reltol 1e-4, KLU | 220 s | offset_mv 0.0450, gain_per_sample 4.144 |
| gm_offset at typ, nominal | reltol 2e-4 | 213 s | offset_mv 0.0065, gain_per_sample 4.124 |

Only reltol 1e-3 was much faster, and it moved Vo by up to 0.32 mV from the
1e-5 reference and read the gain error 0.15 % low. The configuration keeps
1e-4, which lies within 0.14 mV of the reference.

### Charge floor

A 4 us copy of the gm_offset deck at typical (no mismatch, EN taken at the
second boundary) was run by hand with `rusage all` under each setting below,
several at a time on the 8 cores, so its times compare only roughly.

| Setting | CPU | Time points | Iterations |
|---|---|---|---|
| reltol 1e-4 (the configuration) | 39 s | 2170 | 8639 |
| reltol 3e-4 | 32 s | 1631 | 7061 |
| reltol 1e-3 | 24 s | 1104 | 5187 |
| trtol 14 | 36 s | 1786 | 7612 |
| method=trap | 37 s | 1702 | 7201 |
| chgtol 1e-13 | 24 s | 1287 | 6074 |
| chgtol 3e-13 | 22 s | 953 | 4878 |
| chgtol 1e-12, abstol 1e-10 | 21 s | 762 | 4023 |
| EN held low (no phase edges) | 17 s | 605 | 3064 |

The whole benches were then run with `signoff sim ... --corner typ` on copies
of the configuration with the setting added to its options, and the decks
with it set in their control blocks:

| Run | Setting | CPU | Figures |
|---|---|---|---|
| channel at typ | chgtol 1e-13 | 687 s | gain_error_pct 0.225, Vo 225.31 / 180.44 / -180.36 mV, L 0.75, hold CM offset 5.67 mV |
| channel at typ | chgtol 3e-13 | 511 s | gain_error_pct 0.255, Vo 225.27 / 180.42 / -180.49 mV |
| channel at typ | chgtol 1e-12, abstol 1e-10 | 393 s | gain_error_pct 0.282, Vo 225.54 / 180.54 / -180.50 mV, hold CM offset 11.5 mV |
| testmode at typ | chgtol 1e-13 in the deck | 469 s | gain_error_pct 0.144, Vo 180.25 / -180.25 mV |
| model at typ / slow / fast | chgtol 1e-13 in the channel deck | 990 s for the three | agreement 0.159 / 0.412 / 0.357 %, last pairs 18 / 235 / 25 uV apart |
| gm_offset at typ, seeds 1 and 2 | chgtol 1e-13 | 262 s for the two | offset_mv 0.0093 / 0.425, gain_per_sample 4.55 / 2.60 |
| powerdown at fast, VDDL up and at 0 | a 10 ns step and trtol 7 in place of a 2 ns step | 86 s for the two | 0.080323 / 0.056714 uA |

### Clock source

The same 4 us deck, extended to 6 us, with the smooth clock and with a pulse
clock of 1 ns edges (its corners are breakpoints): 83 s and 4092 time points
against 107 s and 7087 points, and 89 s with the pulse clock and chgtol 1e-13.
The smooth clock's sample period read 1252.7 and 1251.9 ns, the pulse
clock's 1250.000 ns. gm_offset at typical, seeds 1 and 2, with
`signoff sim ... gm_offset --corner typ --samples 2` on copies of the
configuration:

| Clock | Setting | CPU for the two | offset_mv | gain_per_sample |
|---|---|---|---|---|
| smooth | reltol 1e-4 (CI at 3bcf170) | about 440 s | 0.0386 / 0.0203 | 3.25 / 4.58 |
| smooth | chgtol 1e-13 | 262 s | 0.0093 / 0.425 | 4.55 / 2.60 |
| smooth | reltol 1e-5 | 856 s | 0.122 / 0.667 | 4.37 / 2.21 |
| smooth | chgtol 1e-15 | 681 s | 0.082 / 0.810 | 3.79 / 1.84 |
| smooth | chgtol 1e-16 | 899 s | 0.115 / 0.028 | 3.97 / 4.39 |
| pulse | reltol 1e-4 | 610 s | 0.0125 / 0.1175 | 4.09 / 4.00 |
| pulse | chgtol 1e-13 | 437 s | 0.0139 / 0.1218 | 4.09 / 3.99 |
| pulse | reltol 1e-5 | 988 s | 0.0099 / 0.1164 | 4.09 / 3.99 |
| pulse | chgtol 1e-15 | 849 s | 0.0098 / 0.1169 | 4.09 / 3.99 |

With the pulse clock and the 0.1 pC floor, `signoff sim` at typical read the
channel as Vo 225.30 / 180.37 / -180.35 mV with a gain error of 0.205 % in
1038 s, test mode as 180.37 / -180.34 mV and 0.202 % in 696 s, and the model
bench's transistors as 180.38 mV (agreement 0.210 %) in 425 s; the channel
and test mode keep the smooth clock (notes, clock edge timing).

The channel at fast with the smooth clock and reltol 1e-5 (2259 s) read Vo
225.48 / 180.30 / -180.52 mV and a gain error of 0.233 %, against 225.23 /
180.24 / -180.22 mV and 0.132 % at reltol 1e-4 (CI at eefa460) and 225.29 /
180.72 / -180.32 mV and 0.291 % at chgtol 1e-13 (CI at 3bcf170).

The CI run of eefa460 (reltol 1e-4 alone) read the channel at typical as
225.33 / 180.33 / -180.38 mV with a gain error of 0.201 %, test mode as
180.33 / -180.30 mV, gm_offset's seeds 1 and 2 as 0.0386 / 0.0203 mV (gain
per sample 3.25 / 4.58), and power-down as 0.0803237 / 0.0567162 uA in 252 s.
The transients of the channel, test mode and model took chgtol 1e-13 at
first, and gm_offset kept the default until its clock was changed (below, and
notes, transient tolerance).

## Runs before the model and the test sequencer

These runs were made on the tree before, with VALID seven samples after the
reset and the stators at F in test mode, each with `-j 1` per run and often
beside other runs; channel transients took 19 to 25 minutes of one core that
way. Where they give the present tree's analog figures, the sign-off run of
CI above repeats them.

### Sign-off run of CI before the model

`/usr/bin/time -v bash .ci/run` in a clean clone of commit 553d80b, with the
shared documents beside it, HOME set to an empty folder and CI=true, on 8
cores: exit status 0, 27 min 45 s of wall time and 188 minutes of CPU (11,239
s user, 53 s system), against the 140 minutes that the simulation budget
allows this step. Three recorded runs shared the machine for its first ten
minutes. `make test` passed 65 tests. `signoff run signoff/gm.toml` ended
SIGNOFF PASS (DRC, LVS, extraction, the transconductance row at its three
corners, the planted load-finger fault caught by LVS), and `signoff run
signoff/laucap.toml` SIGNOFF OPEN with 16 of 23 rows met and the others on the
pending list, and the planted Miller-capacitor fault caught. Its channel,
loops, bias, noise and power-down figures are the ones in the tables below to
the last digit; beside them it gave:

| Bench | Corner | Figures |
|---|---|---|
| testmode | typ / slow / fast | gain_error_pct 0.315 / 0.345 / 0.401, reading_error_mv 0.759 / 1.058 / 0.855, L 0.74 / 0.70 / 1.52, hold CM offset 5.8 / 8.2 / 10.1 mV |
| gm_offset | typ, 20 seeds | offset_mv 0.0001 to 0.268; summing-node CM -8.2 to 14.3 mV, drift -0.35 to 0.18 mV |
| bias | typ / slow / fast | start_us 0.147 / 0.153 / 0.145 |
| gm_core (gm) | typ / slow / fast | gm_us 25.05 and 25.34 / 22.66 and 22.93 / 27.16 and 27.46 |

### Channel rows, extracted core

| Run | Command | Figures |
|---|---|---|
| channel-typ | `signoff sim signoff/laucap.toml channel --corner typ` | gain_error_pct 0.176, reading_error_mv 0.534, wakeup_us 11.25, valid_after_en_us 13.34, valid_error_mv 0.111, power_mw 0.590, L 0.61, hold CM offset 5.57 mV, Vo 225.53 / 180.27 / -180.35 mV at +0.25 / +0.2 / -0.2 |
| channel-slow | the same at `--corner slow` | gain_error_pct 0.226, reading_error_mv 0.885, wakeup_us 13.76, valid_error_mv 0.190, power_mw 0.401, L 0.71, hold CM offset 8.25 mV |
| channel-fast | the same at `--corner fast` | gain_error_pct 0.326, reading_error_mv 0.611, wakeup_us 12.50, valid_error_mv 0.099, power_mw 0.931, L 1.08, hold CM offset 9.97 mV |
| channel-weak-crossing | `signoff sim signoff/laucap.toml channel --corner slow --at vdd=3.0 --at temp=125` | gain_error_pct 0.287, reading_error_mv 1.237, wakeup_us 15.00, valid_error_mv 0.385, power_mw 0.572, L 0.69, hold CM offset 36.3 mV, Vo 226.25 / 180.91 / -180.13 mV |
| testmode-typ | `signoff sim signoff/laucap.toml testmode --corner typ` | gain_error_pct 0.315, reading_error_mv 0.759, L 0.74, hold CM offset 5.83 mV |
| testmode-uncoupled | `make run-testmode-uncoupled` | gain_error_pct 0.192, reading_error_mv 0.402, L 0.90, hold CM offset 5.82 mV |

L is the median ratio of successive single-sample errors in the first step
and moves by 0.2 to 0.4 from run to run with the hold stage's common-mode
wander, so it is only a guide. At the weak crossing the first VALID comes
0.385 mV (0.17 % of full scale) from the settled Vo, outside the 0.1 % that
VALID is meant to mark. The test-mode pair is 0.12 % apart, outside the
0.05 % that R4 asks of it; the first cut had them 0.022 % apart.

### Short benches, extracted core

| Run | Command | Figures |
|---|---|---|
| loops | `signoff sim signoff/laucap.toml loops --corner typ,slow,fast` | integrator 77.3 / 78.0 / 76.3 deg, its CMFB 91.2 / 91.5 / 91.2; hold 72.3 / 73.1 / 71.2, its CMFB 68.4 / 70.7 / 65.6; Gm auto-zero 98.2 / 98.8 / 98.7; Gm common mode 99.0 / 101.0 / 95.6; integrator dc gain 91.6 / 91.5 / 91.1 dB |
| gm-offset | `signoff sim signoff/laucap.toml gm_offset --corner typ,fast --samples 0` | offset_mv 0.044 / 0.022 at nominal models, gain_per_sample 4.25 / 4.81 |
| powerdown | `signoff sim signoff/laucap.toml powerdown --corner typ,fast` | supply_current_ua 0.0087 / 0.081; with VDDL at 0: 0.0047 / 0.058 |
| supply-order | `make run-supply-order` | 0.058 uA before VDDL rises, 0.081 uA from 6 to 10 us after |
| gm-cm-current | `make run-gm-cm-current` | summing-node CM 5.44 mV from VCM with 100 nA in each, drift -1.0 mV over the two quiet samples; offset_mv 0.020 |
| noise-slow-125 | `make noise` | output_uv_rthz 0.790: Gm 0.250, hold 0.739, PM kT/C 0.122, plate kT/C 0.016; C_PM 4.36 pF, PM switch 6.42 kohm |

### Seeded noise transient

`make run-noise-transient` (28 minutes of one core) injected seeded white PWL
noise of 5.93 mV rms in series with PM and read 25 samples of Vo. Its first
analysis fitted Vo[k+1] - Vo[k] = a e[k] - L Vo[k] + c and gave a transfer
ratio of 0.635 with L = 1.84, because a single sample carries the hold
stage's common-mode offset with the sign of the chop. With that term in the
fit (`python3 -m benches.noise_transient analyse FOLDER 3.3 1.2` on the same
run folder) the ratio of the transistors' transfer to the estimator's was
0.997, inside 20 %, with L = 0.913 against the estimator's 0.890 and a
residual of 114 uV.

### Mismatch, three seeds at typical, stators at F in test mode

`make run-mismatch`, run as `signoff sim runs/mismatch.toml channel testmode
--corner typ -j 5`, extracted core:

| Seed | Channel gain_error_pct | reading_error_mv | hold CM offset, mV | valid_error_mv | Test gain_error_pct | reading_error_mv | hold CM offset, mV |
|---|---|---|---|---|---|---|---|
| 1 | 0.157 | 0.467 | 12.64 | 0.098 | 0.171 | 0.353 | 12.95 |
| 2 | 0.187 | 0.660 | 2.04 | 0.124 | 0.342 | 0.734 | 2.30 |
| 3 | 0.063 | 0.505 | 14.92 | 0.137 | 0.046 | 0.100 | 15.17 |

### Crossings

`JOBS=2 make crossings` ran the short benches of `runs/crossings.toml` at its
eight crossings, each in its own folder under `build/crossings`; gm_offset
runs there at the nominal models. VDDL is 1.08 V at 3.0 V, 1.32 V at 3.6 V and
1.2 V at 3.3 V.

| Crossing | shifter delay, ns | shifter skew, ns | bias start, us | power-down, uA | VDDL absent, uA | integrator PM, deg | integrator CMFB PM, deg | hold PM, deg | hold CMFB PM, deg | Gm auto-zero PM, deg | Gm offset, mV |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_3v0_hot | 2.027 | 1.502 | 0.179 | 0.01379 | 0.009723 | 78.61 | 92.62 | 72.23 | 68.96 | 103.6 | 0.07803 |
| ff_3v0_hot | 1.449 | 1.134 | 0.151 | 0.05552 | 0.04586 | 76.02 | 91.75 | 70.81 | 65.44 | 101.8 | 0.1444 |
| ss_3v6_cold | 1.776 | 1.336 | 0.147 | 0.006227 | 0.004903 | 77.97 | 90.79 | 73.79 | 71.08 | 95.96 | 0.1071 |
| ff_3v6_cold | 1.043 | 0.8005 | 0.123 | 0.01456 | 0.005194 | 75.86 | 90.42 | 72.53 | 67.86 | 96.01 | 0.0346 |
| sf | 1.589 | 1.209 | 0.147 | 0.0105 | 0.004646 | 77.36 | 91.26 | 72.14 | 68.48 | 98.33 | 0.08842 |
| fs | 1.294 | 0.9448 | 0.147 | 0.007373 | 0.005084 | 77.19 | 91.14 | 72.53 | 68.33 | 97.97 | 0.004498 |
| tt_wcs | 1.426 | 1.058 | 0.159 | 0.008706 | 0.004675 | 78.23 | 91.2 | 73.05 | 70.07 | 97.7 | 0.02881 |
| tt_bcs | 1.385 | 1.031 | 0.135 | 0.008711 | 0.00468 | 76.19 | 91.21 | 71.62 | 66.63 | 98.68 | 0.0412 |

Every figure meets its locked row or budget. The loops bench at tt_wcs first
found no operating point for its hold group (the starting guesses sent ngspice
to nan after 9 minutes); the bench now tries such a group once more without
them, and `signoff sim runs/crossings.toml loops --corner tt_wcs` gave the
margins in its row.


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
