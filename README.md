# laucap

Laucap is a charge-balanced capacitive readout channel for the MEMS
accelerometer of a duty-cycled sensor chip, on IHP SG13G2. The reference steps
on both stators of the sensor bridge, and the held output is fed back to them,
so the proof-mass charge balances when Vo = Vref (C1 - C2)/(C1 + C2). A Gm
stage samples the proof mass by boxcar integration into a fully differential
integrator, and a hold stage with two flip-around pairs drives the stators and
the next stage. The fed-back output alternates between VOP and VON every
sample, so the hold stage's common-mode error and the constant part of every
switch charge move to fs/2. A production test mode replaces the sensor by
cap_cmim banks, and a SystemVerilog sequencer on sg13g2_stdcell makes the
phases. Every analog device is an sg13_hv device, a cap_cmim or an rppd.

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

Schematic (pre-layout) figures with estimated wire loads. Each names the run
that made it.

| Figure | Limit | Typical | Run |
|---|---|---|---|
| RESULTS | | | |

## Sign-off

The project needs `signoff`, the sign-off tool installed on the project's
machines. It runs every bench at the typical, slow and fast corners and holds
each figure to the specification. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
listed in `signoff/pending`, with its reason.

## Use

The main job, the whole channel converting the bench sensor at the typical
corner, printing Vo at each step and its figures:

    make channel

The tests:

    make test

`make signoff` runs the whole sign-off, and `bash .ci/run` what CI runs.
