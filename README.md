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

Every figure is from the schematic with estimated wire loads and bottom-plate
parasitics; the Gm core is not drawn yet. The run that made each figure is
named in the last column and recorded in `doc/runs.md`.

RESULTS_TABLE

## Files

| Path | Contents |
|---|---|
| `analog/` | one SPICE subcircuit a block: bias, gm, integrator, hold, bridge, testcap, level_shifter; `laucap_control.sp` (sequencer, buffers, level shifters) and `laucap.sp` (the channel) join them |
| `logic/` | the phase sequencer in SystemVerilog, and the one-vector wrapper that ngspice's d_cosim runs |
| `benches/` | the ngspice decks of every transistor row, and `measure.py`, which reads their data files |
| `signoff/` | the sign-off configuration, its locked limits and the pending list |
| `tests/` | tests of the measurements, and the planted faults |
| `doc/` | the design review table, the recorded runs and the notes on design failures |

## Sign-off

The project needs `signoff`, the sign-off tool installed on the project's
machines (with ngspice 45, Icarus Verilog 13 and the IHP SG13G2 kit under
`PDK_ROOT`). It runs every bench at the typical, slow and fast corners and
holds each figure to the specification. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
listed in `signoff/pending` with its reason.

## Use

The main job, the whole channel converting the bench sensor at the typical
corner, printing Vo at each step and its figures (about 15 minutes on one
thread):

    make channel

The tests:

    make test

`make signoff` runs the whole sign-off, and `bash .ci/run` what CI runs.
