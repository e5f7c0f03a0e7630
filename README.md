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

The figures below are from one run of `bash .ci/run` in a clean clone of this
tree (commit de5a034, on 8 cores, with the shared documents beside it, an
empty HOME and CI=true), which runs `signoff run` on `signoff/gm.toml` and
`signoff/laucap.toml`. Every channel row simulates the Gm core as extracted
from its layout, with the other blocks as schematics with estimated wire
loads; signoff's table calls such a mixed netlist "the schematic". The
datasheet (`doc/datasheet.md`) gives the same rows with their conditions, and
the recorded runs beside CI are in `doc/runs.md`.

| Row | Limit | Typical | Slow | Fast | Source |
|---|---|---|---|---|---|
| Gain error, normal mode | at most 1 % | 0.222 % | 0.213 % | 0.228 % | channel, extracted core |
| Gain error, test mode by pins | at most 1 % | 0.210 % | 0.174 % | 0.229 % | testmode, extracted core |
| Reading error, largest \|Vo - Vref dC/C\| | at most 4.5 mV | 0.467 mV | 0.458 mV | 0.526 mV | channel, extracted core |
| Nonlinearity over ±0.25 dC/C, of full scale | at most 0.1 % (0.05 % stretch) | 7.2e-07 % | 6.8e-07 % | 1.7e-06 % | model |
| Model against transistors at dC/C = 0.2 | at most 1 % | 0.154 % | 0.165 % | 0.152 % | model and channel, extracted core |
| Output noise at 125 C | at most 1.5 uV/rtHz (1.0 stretch), slow | | 0.673 uV/rtHz | | estimate from per-phase .noise |
| Gm residual offset, worst of 20 seeds | at most 0.5 mV, typical | 0.117 mV | | | gm_offset, transistors |
| Wake-up from EN to 0.1 % of full scale | at most 40 us | 10.00 us | 12.50 us | 10.00 us | channel, extracted core |
| Active power (sequencer not included) | at most 1.5 mW, typical | 0.588 mW | 0.400 mW | 0.928 mW | channel, extracted core |
| Power-down current at 3.6 V, 125 C | at most 2 uA, fast | | | 0.080 uA | powerdown, schematic |
| Power-down current with VDDL at 0 V | at most 2 uA, fast | | | 0.057 uA | powerdown, schematic |
| Integrator phase margin, differential / CMFB | at least 60 / 45 deg | 77.3 / 91.2 | 78.0 / 91.5 | 76.3 / 91.2 | loops, transistors |
| Hold phase margin, differential / CMFB | at least 60 / 45 deg | 69.1 / 68.7 | 69.8 / 71.0 | 68.1 / 65.8 | loops, transistors |
| Gm auto-zero loop phase margin | at least 60 deg | 98.2 | 98.8 | 98.7 | loops, transistors |
| Bias start-up, worse of EN edge and supply ramp | at most 10 us | 0.147 us | 0.153 us | 0.145 us | bias, transistors |
| Sequencer testbench failures | 0 | 0 | | | logic, RTL in Icarus |
| Unknown outputs after reset | 0 | 0 | | | logic, RTL in Icarus |
| Setup / hold slack, slow and fast Liberty, 5 % derate | at least 0 ns | 3.334 / 0.112 ns | | | flow, routed |
| Violations after detailed routing | 0 | 0 | | | flow, routed |
| Staircase steps not settled, channel / test mode | 0 | 0 / 0 | 0 / 0 | 0 / 0 | channel and testmode, extracted core |
| Output held after VALID falls, to 45 uV | at least 10 ns | 41.03 ns | 41.41 ns | 40.92 ns | channel, extracted core |
| Output held after VALID falls, ss, 3.0 V, 125 C | at least 10 ns | | 41.47 ns | | output_hold, extracted core |
| Largest settled single sample, \|VOP - VCM\| or \|VON - VCM\| | at most 250 mV | 226.8 mV | 227.3 mV | 230.8 mV | channel, extracted core |
| Model bench's transistor run not settled | 0 | 0 | 0 | 0 | model |
| Gm core transconductance, drawn core alone | 13 to 37 uS | 25.1 uS | 22.7 uS | 27.2 uS | gm.toml, extracted |

Beside the rows, the channel read Vo = 225.47 / 180.41 / -180.39 mV at dC/C =
+0.25, +0.2 and -0.2 at typical. Each sample is read at the clock's falling
edge where VALID falls, as the next stage takes it, and each step only once
its last two even-odd pairs agree within 45 uV, a fifth of the 0.1 % band;
they agreed within 24 uV at every corner in both benches. VALID first rose
14.59 us after EN, when Vo was within 0.013 / 0.024 / 0.016 mV of its settled
value. The hold stage's common mode was 0.2 / -1.7 / 1.9 mV off. The model
reads L = 0.93 / 0.77 / 1.12 from its block runs, inside the design window of
0.4 to 1.5. The sequencer's routed flow put its power at 175 uW (fast
Liberty, vectorless), which the datasheet adds to the channel's power. The
drawn Gm core is 115.4 um by 103.6 um, passes DRC and LVS, and the planted
layout fault (one load finger on the wrong side) is caught by LVS. The
planted circuit fault in the hold stage's Miller capacitors (a tenth of their
size) is caught by the loops bench, and the planted logic fault (phi1 decoded
one period long) by the logic testbench. Two planted faults aim at a figure
of the model, and both are caught at slow. With the Miller capacitors at six
times their size the model's agreement with the transistors read 0.894 /
1.698 / 0.695 %, and with the hold stage's output sources at a quarter of
their current 0.568 / 23.3 / 0.141 %, where the faulty channel swings and is
read at the worse of its last two pairs.

That CI run took 22 min 32 s on 8 cores and 129.9 minutes of CPU (7736 s
user and 58 s system), inside the 30 minutes and 150 minutes that the
simulation budget allows. The later run of a9054c4, which changes only the
production test procedure, the datasheet and the design review, printed the
same figures for every row in the table above in 14 min 47 s and 88.4 minutes
of CPU (5267 s user and 38 s system), on 8 cores in a clean clone. Its verdicts were SIGNOFF PASS for `gm` and for
`laucap`, where all 29 rows were met and all four planted faults were
caught, and `make test` passed 205 tests. The run before it, of f48ca6d,
which differs only in the hold noise deck's starting point and in
documents, printed the same figures in 27 min 27 s and 159.7 minutes of CPU,
with a crossing run beside it for its first minutes; the CPU figure of this
machine moves by 20 to 50 % from run to run, so the budget holds with little
room. Neither run was pinned to two cores. The channel and test-mode
transients run at reltol 3e-5, which settles their steps at every crossing
of the ranges, and their six runs took 81 minutes of wall time summed over
their run folders in the later run.

At the eight crossings of supply, temperature and process run beside the
locked corners (`make crossings-conversion`, recorded runs in `doc/runs.md`),
every channel and test-mode row held. The gain error
was 0.157 to 0.230 % in normal mode and 0.135 to 0.228 % in test mode, the
wake-up 10.0 to 13.75 us, the hold stage's common mode within ±5.1 mV, and
single held samples within VCM ± 0.239 V, with every step settled. The
channel supports sensors with C1 + C2 from 1.8 to 3 pF at 2.3 pF from PM to
substrate (datasheet, supported sensor).

![Vo of each sample and of each even-odd pair in the channel run at typical](doc/channel_typ.png)

## Files

| Path | Contents |
|---|---|
| `analog/` | one SPICE subcircuit a block: bias, gm_core (the drawn leaf) and its wrapper gm, integrator, hold, bridge, testcap, level_shifter, vddl_detector; `laucap_control.sp` (sequencer, VDDL detector and one phase driver, a buffer and a level shifter, a control) and `laucap.sp` (the channel) join them |
| `logic/` | the phase and test sequencer in SystemVerilog, the one-vector wrapper that ngspice's d_cosim runs, and the sequencer's reference model, self-checking testbench, reset test and the testbench that prints its outputs slot by slot |
| `model/` | the Python model of the channel (numpy only) and its parameter file format |
| `flow/` | the script, configuration and constraints that take the sequencer through the kit's stock OpenROAD flow |
| `layout/` | the KLayout script that draws the Gm core from the kit's PCells |
| `benches/` | the ngspice decks and commands of every row, `measure.py`, which reads their data files, the noise estimator, the model, logic and flow benches, and `gm_offset_phases.py`, which generates the gm_offset bench's phase sources (`gm_offset_phases.sp`) from the sequencer's RTL |
| `signoff/` | the sign-off configurations of the channel and of the drawn Gm core, the channel's locked limits and the pending list |
| `runs/` | configurations of the recorded runs that CI does not make: the crossings of the ranges, the mismatch runs of the whole channel, the noise checks and the open-sensor run |
| `scripts/` | the plate-double, crossing and sensor-end runs, and the plots |
| `tests/` | tests of the measurements and the noise estimator, their input cases, and the planted faults |
| `doc/` | the datasheet, the production test procedure, the design review table, the recorded runs, the noise estimate, the Gm core layout and the notes on design failures |

## Sign-off

The project needs `signoff`, the sign-off tool installed on the project's
machines (with ngspice 45, Icarus Verilog 13, Yosys, OpenROAD and
OpenROAD-flow-scripts under `FLOW_HOME`, and the IHP SG13G2 kit under
`PDK_ROOT`). It runs every bench at the typical, slow and fast corners and
holds each figure to the specification. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
listed in `signoff/pending` with its reason. That list also holds, under keys
without a colon, the parts not built yet and the open findings of the design
review (`doc/design_review.rst`), and no release is cut while it holds a row.

## Use

The run times below are those of the recorded runs in `doc/runs.md`, on one
core each.

The main job, the whole channel converting the bench sensor at the typical
corner from EN, printing Vo at each step and its figures (about 19 minutes of
one core):

    make channel

The tests, which install numpy and pytest first where they are missing:

    make test

The output noise estimate at the slow corner and 125 C (seconds):

    make noise

The sequencer's self-checking testbench and reset test in Icarus (under a
minute), and its OpenROAD flow to a routed block (about three minutes):

    signoff sim signoff/laucap.toml logic --corner typ
    make flow

The channel model with its block runs and one transistor run at dC/C = 0.2
(about four minutes of one core):

    signoff sim signoff/laucap.toml model --corner typ

The Gm core's layout (`build/gds/gm_core.gds`, which `make all` also makes)
and its own sign-off, with DRC, LVS, extraction, its transconductance at three
corners and the planted layout fault (about a minute):

    make layout
    signoff run signoff/gm.toml

`make signoff` runs the channel's sign-off, and `bash .ci/run` what CI runs.
The plots in `doc/` are made by `scripts/plot_*.py` from a run's folder, and
need matplotlib.

Recorded runs, which CI does not make (their figures are in `doc/runs.md`):

| Target | Run |
|---|---|
| `make crossings` | the short benches (level_shifter, bias, powerdown with and without VDDL, loops, gm_offset at its nominal) at eight crossings of the ranges beside the locked corners; `JOBS=N` runs N at a time |
| `make crossings-conversion` | the channel, test mode and the output_hold bench at the eight crossings, with a table of their figures; `JOBS=N` runs N at a time (about four hours of one core) |
| `make run-sensor-ends` | the channel with the supported sensor at the ends of its loop gain, each at the corners where that end is reached |
| `signoff sim runs/crossings.toml channel --corner ss_3v0_hot -j 1` | the channel at one crossing; testmode and model run the same way, each crossing in its own `--out` folder |
| `make run-mismatch` | the channel and test mode at typical with three fixed seeds each |
| `make run-supply-order` | power-down with VDDL rising 10 us after VDDA |
| `make run-open-sensor` | the sensor removed for 24 samples while converting, then EN toggled with it restored |
| `make run-noise-devices` | the thermal noise of the kit's switches and rppd in .noise |
| `make run-noise-transient` | a seeded noise transient of the loop against the estimator's transfer to Vo |
| `make run-vcm-shift`, `make run-testmode-uncoupled`, `make run-plate-double`, `make run-gm-cm-current` | the design review's runs of R3, R4, R1 and R11 |
