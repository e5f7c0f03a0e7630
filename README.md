# laucap

Laucap is a charge-balanced capacitive readout channel for the MEMS
accelerometer of a duty-cycled sensor chip, on IHP SG13G2. The reference steps
on both stators of the sensor bridge, and the held output is fed back to them,
so the proof-mass charge balances when Vo = Vref (C1 - C2)/(C1 + C2). A Gm
stage samples the proof mass by boxcar integration into a fully differential
integrator, and a hold stage with two flip-around pairs drives the stators and
the next stage. The fed-back output alternates between VOP and VON every
sample, so the hold stage's common-mode error and the constant part of every
switch charge move to fs/2, and Vo is the mean of an even and an odd sample
("Low-Noise Readout Circuit for an Automotive MEMS Accelerometer", Section
III.A). A production test mode replaces the sensor by cap_cmim banks, and a
SystemVerilog sequencer on sg13g2_stdcell makes the phases. Every analog
device is an sg13_hv transistor, a cap_cmim or an rppd.

```
 REFP REFN                                                phases at VDDA
   |   |     S1, S2                                                          VOP
 +--------+---------> sensor    +---------+   +-----+   +------------+   +---------+---->
 | bridge |                     | Coff_gm |   |     |   | integrator |   |  hold   |
 | switch |<--PM---------------+| plate   |-->| Gm  |==>| Cint, Coff |==>| A / B   |---->
 +--------+   test banks,      || AZ, CM  |   |     |   | SC CMFB    |   | Miller  |  VON
     ^        dummy (test)     |+---------+   +-----+   +------------+   +---------+
     +---------- F = VOP on even samples, VON on odd samples, in phi1 -------------+
 PTAT bias + start-up -> Gm, integrator, hold       sequencer (1.2 V) -> buffers -> level shifters
```

## Results

The figures below are from the sign-off run of CI on this tree (`bash
.ci/run`, which runs `signoff run signoff/laucap.toml`). Every one comes from
schematic netlists with estimated wire loads and bottom-plate parasitics,
taken before the Gm core was drawn. The design review's own runs and their
figures are in `doc/runs.md`.

| Row | Limit | Typical | Slow | Fast |
|---|---|---|---|---|
| Gain error, normal mode | at most 1 % | 0.069 % | 0.043 % | 0.063 % |
| Gain error, test mode by pins | at most 1 % | 0.030 % | 0.041 % | 0.108 % |
| Reading error, largest \|Vo - Vref dC/C\| | at most 4.5 mV | 0.139 mV | 0.139 mV | 0.189 mV |
| Wake-up from EN to 0.1 % of full scale | at most 40 us | 26.2 us | 30.0 us | 23.8 us |
| Active power | at most 1.5 mW (typical) | 0.589 mW | 0.400 mW | 0.930 mW |
| Power-down current at 3.6 V, 125 C | at most 2 uA (fast) | | | 0.312 uA |
| Gm residual offset, worst of 20 seeds | at most 0.5 mV (typical) | 0.317 mV | | |
| Integrator phase margin, differential / CMFB | at least 60 / 45 deg | 77.1 / 91.2 | 77.9 / 91.5 | 76.1 / 91.2 |
| Hold phase margin, differential / CMFB | at least 60 / 45 deg | 72.3 / 69.2 | 73.1 / 71.8 | 71.2 / 65.7 |
| Gm auto-zero loop phase margin | at least 60 deg | 99.0 | 99.6 | 99.9 |
| Bias start-up, worse of EN edge and supply ramp | at most 10 us | 0.147 us | 0.153 us | 0.145 us |
| Nonlinearity, model agreement, logic bench and flow | | not built yet | | |

Beside the rows, the channel bench read Vo = 180.14, -180.11 and 225.12 mV at
dC/C = +0.2, -0.2 and +0.25 at typical, L = 0.562 (0.461 slow, 0.676 fast;
test mode 0.557, 0.459, 0.658), and a hold common-mode offset of 6.5 mV that
the chop keeps out of Vo. The Gm stage's common-mode loop has 113.8 deg of
phase margin at typical and held the summing nodes within 9.4 mV of VCM over
the 20 seeds. Noise, the model, the sequencer's own bench and flow, the drawn
Gm core, the datasheet and the tester procedure are later work and stand in
`signoff/pending`. The output noise bench is built but has not yet been through
a sign-off run of CI. Its design runs (an estimate from per-phase .noise, 0.70
uV/rtHz at the slow corner and 125 C) are in `doc/runs.md`, and the method in
`doc/noise.md`.

![Vo of each sample and of each even-odd pair in the channel run at typical](doc/channel_typ.png)

## Files

| Path | Contents |
|---|---|
| `analog/` | one SPICE subcircuit a block: bias, gm_core (the drawn leaf) and its wrapper gm, integrator, hold, bridge, testcap, level_shifter, vddl_detector; `laucap_control.sp` (sequencer, VDDL detector and one phase driver, a buffer and a level shifter, a control) and `laucap.sp` (the channel) join them |
| `logic/` | the phase sequencer in SystemVerilog, and the one-vector wrapper that ngspice's d_cosim runs |
| `layout/` | the KLayout script that draws the Gm core from the kit's PCells |
| `benches/` | the ngspice decks and commands of every row, `measure.py`, which reads their data files, and the noise estimator |
| `signoff/` | the sign-off configurations of the channel and of the drawn Gm core, the channel's locked limits and the pending list |
| `runs/` | configurations of the recorded runs that CI does not make: the crossings of the ranges, the mismatch runs of the whole channel and the noise checks |
| `scripts/` | the plate-double and crossing runs, and the plots |
| `tests/` | tests of the measurements and the noise estimator, their input cases, and the planted faults |
| `doc/` | the design review table, the recorded runs, the noise estimate, the Gm core layout and the notes on design failures |

## Sign-off

The project needs `signoff`, the sign-off tool installed on the project's
machines (with ngspice 45, Icarus Verilog 13 and the IHP SG13G2 kit under
`PDK_ROOT`). It runs every bench at the typical, slow and fast corners and
holds each figure to the specification. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
listed in `signoff/pending` with its reason.

## Use

The main job, the whole channel converting the bench sensor at the typical
corner from EN, printing Vo at each step and its figures (about 20 minutes of
one core):

    make channel

The tests, which install numpy and pytest first where they are missing:

    make test

The output noise estimate at the slow corner and 125 C (seconds):

    make noise

The Gm core's layout (`build/gds/gm_core.gds`, which `make all` also makes)
and its own sign-off, with DRC, LVS, extraction, its transconductance at three
corners and the planted layout fault (about a minute):

    make layout
    signoff run signoff/gm.toml

`make signoff` runs the channel's sign-off, and `bash .ci/run` what CI runs.

Recorded runs, which CI does not make (their figures are in `doc/runs.md`):

| Target | Run |
|---|---|
| `make crossings` | the short benches (level_shifter, bias, powerdown with and without VDDL, loops, gm_offset at its nominal) at eight crossings of the ranges beside the locked corners; `JOBS=N` runs N at a time |
| `make run-mismatch` | the channel and test mode at typical with three fixed seeds each |
| `make run-supply-order` | power-down with VDDL rising 10 us after VDDA |
| `make run-noise-devices` | the thermal noise of the kit's switches and rppd in .noise |
| `make run-noise-transient` | a seeded noise transient of the loop against the estimator's transfer to Vo |
| `make run-vcm-shift`, `make run-testmode-uncoupled`, `make run-plate-double`, `make run-gm-cm-current` | the design review's runs of R3, R4, R1 and R11 |
