# laucap capacitive accelerometer readout channel

Laucap reads a differential capacitive MEMS accelerometer by charge balance
and delivers a held differential voltage Vo = Vref (C1 - C2)/(C1 + C2). It is
built for the accelerometer of a duty-cycled sensor chip on IHP SG13G2. The
analog part runs from a 3.0 to 3.6 V supply on sg13_hv devices, and the phase
and test sequencer from a 1.08 to 1.32 V supply on sg13g2_stdcell. The channel
samples at 800 kHz from a 25.6 MHz clock, reads ±0.25 dC/C as ±225 mV with a
0.9 V reference, and its output noise, estimated from per-phase .noise, is
under 1 uV/rtHz at 125 C. A test
mode on cap_cmim capacitors lets a tester check its gain with no sensor
attached.

## Operation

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

The reference steps on both stators of the sensor bridge once a sample, and
the held output F is fed back to them as a common-mode term. A Gm stage
integrates the charge that the step leaves on the proof mass (PM) over a
boxcar window into a fully differential integrator, and a hold stage with two
flip-around capacitor pairs drives the stators, PM and the next stage. The
loop drives F until the step moves no charge onto PM, which happens when
Vo = Vref (C1 - C2)/(C1 + C2), with Vref = (REFP - REFN)/2.

Each sample lasts 32 clock periods (1.25 us) in three phases.

| Phase | Clock periods | What happens |
|---|---|---|
| phi1 | 10 | S1, S2, PM and the Gm input plate sit at F. The Gm stage auto-zeroes, and the integrator stores its own offset for correlated double sampling. |
| phi2 | 11 | The stators step to the references. The Gm stage integrates its own offset with sign -s while its plate stays at F. |
| phi3 | 11 | The plate joins PM, and the Gm stage integrates signal and offset with sign +s. The tracking hold pair samples the integrator at the end. VALID is high from slot 43 to slot 60. |

F is VOP on even samples and VON on odd ones, the references swap with it,
and s alternates between +1 and -1. The loop therefore forces VOP to
VMID + Vo and VON to VMID - Vo on alternate samples. The hold stage's common
mode offset and the fixed part of every switch charge appear at fs/2 and
leave Vo, which is read as (VOP - VON)/2 averaged over an even and an odd
sample. Because phi2 and phi3 are equally long and integrate with opposite
signs, the Gm offset and the kT/C noise of its input capacitor cancel, and
the first sinc notch of the boxcar lies at 2.33 MHz.

Every phase edge has a half-period (19.5 ns) gap. At the end of phi1 the
auto-zero switch opens first, then the PM switch, and the stators leave F
last. Between phi2 and phi3 the plate leaves F before it joins PM. The gates
that put F on VOP or VON follow the hold pair that drives each output, so the
old one opens at the sample boundary and the new one closes half a period
later, and VOP and VON are never joined through F.

## Pins

| Pin | Type | Level | Function |
|---|---|---|---|
| VDDA | supply | 3.0 to 3.6 V | analog supply |
| VSS | ground | 0 V | the only ground |
| VDDL | supply | 1.08 to 1.32 V | sequencer and level-shifter inputs |
| REFP, REFN | input | 2.4 V, 0.6 V | references, Vref = (REFP - REFN)/2 |
| VCM | input | 1.5 V | common-mode reference |
| S1, S2 | output | 0.6 to 2.4 V | stator drives |
| PM | input | near VCM | proof-mass sense node |
| VOP, VON | output | VCM ± 0.25 V | held output, to be sampled while VALID is high |
| CLK | input | VDDL | 25.6 MHz clock |
| RST_N | input | VDDL | sequencer reset, asserted asynchronously and released synchronously |
| EN | input | VDDL | enable; low is power-down |
| TEST_EN | input | VDDL | test mode |
| TEST_SIGN | input | VDDL | test capacitor sign in test mode by pins: 1 is +dC |
| TEST_RUN | input | VDDL | starts the sequenced test on its rising edge |
| TEST_DONE | output | VDDL | high at the end of the sequenced test until TEST_RUN falls |
| VALID | output | VDDL | high in phi3, slots 43 to 60, once the output has settled after wake-up |

EN, TEST_EN, TEST_SIGN and TEST_RUN pass two-stage synchronisers, so they can
change at any time. A change of EN, TEST_EN or TEST_SIGN takes effect at the
next sample boundary after the synchroniser.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDDA | 3.0 | 3.3 | 3.6 | V |
| VDDL | 1.08 | 1.2 | 1.32 | V |
| Junction temperature | -40 | 27 | 125 | C |
| REFP - REFN | | 1.8 | | V |
| CLK frequency | | 25.6 | | MHz |
| Sensor C1, C2 | | 1 | | pF |
| PM to substrate | | 2 | | pF |
| Next-stage load on VOP, VON | | 1 | | pF |
| Reference source impedance | | 50 | | ohm |

The sensor's C1 + C2 sets the loop gain together with the PM capacitance.
The loop converges for any L between 0 and 2 and is designed for 0.4 to 1.5.
The sensors that the channel supports are given under Supported sensor.

## Electrical characteristics

Every figure below comes from the sign-off run of CI named in the project's
runs record (commit de5a034, on 8 cores), at the corners of the specification: typical (tt,
3.3 V, 27 C), slow (ss, 3.0 V, -40 C, worst-case passives) and fast (ff,
3.6 V, 125 C, best-case passives), with VDDL at 1.2, 1.08 and 1.32 V. The
source column says what was simulated: "extracted" is the whole channel in
ngspice with the Gm core extracted from its layout and the other blocks as
schematics with estimated wire loads, "transistors" a bench of blocks at
transistor level, "model" the Python model of the channel with parameters
from block runs at the same corner, and "estimate" the per-phase .noise
estimate, since ngspice has no periodic noise analysis. A settled Vo is the
last even-odd pair of a step whose last two pairs agree within 45 uV.

| Parameter | Conditions | Limit | Typical | Slow | Fast | Source |
|---|---|---|---|---|---|---|
| Gain error, normal mode | dC/C = ±0.2, bench sensor | at most 1 % | 0.222 % | 0.213 % | 0.228 % | extracted |
| Gain error, test mode | by pins, ±dC, 20 fF stator coupling | at most 1 % | 0.210 % | 0.174 % | 0.229 % | extracted |
| Reading error | largest \|Vo - Vref dC/C\| at +0.25, +0.2, -0.2 | at most 4.5 mV | 0.467 mV | 0.458 mV | 0.526 mV | extracted |
| Offset | (Vo(+0.2) + Vo(-0.2))/2 | | 0.012 mV | 0.016 mV | 0.008 mV | extracted |
| Nonlinearity | ±0.25 dC/C, best-fit line, of 225 mV | at most 0.1 % (0.05 % stretch) | 7.2e-07 % | 6.8e-07 % | 1.7e-06 % | model |
| Model agreement | Vo at dC/C = 0.2, model against transistors | at most 1 % | 0.154 % | 0.165 % | 0.152 % | model and extracted |
| Loop gain L | from block runs | 0.4 to 1.5 (design window) | 0.93 | 0.77 | 1.12 | model |
| Output noise | 10 Hz to 1 kHz, 125 C | at most 1.5 uV/rtHz (1.0 stretch), slow | | 0.673 uV/rtHz | | estimate |
| Gm residual offset | worst of 20 fixed seeds | at most 0.5 mV, typical | 0.117 mV | | | transistors |
| Wake-up | EN to Vo within 0.1 % of full scale, full-scale step | at most 40 us | 10.00 us | 12.50 us | 10.00 us | extracted |
| First VALID after EN | EN 2 ns after a sample boundary | | 14.59 us | 14.59 us | 14.59 us | extracted |
| Vo error at the first VALID | against the settled Vo | 0.225 mV (0.1 % of full scale) | 0.013 mV | 0.024 mV | 0.016 mV | extracted |
| Output held after VALID falls | from the clock edge at which VALID falls until VOP or VON moves by 45 uV | at least 10 ns | 41.03 ns | 41.41 ns | 40.92 ns | extracted |
| Output held after VALID falls, ss, 3.0 V, 125 C | the same, output_hold bench | at least 10 ns | | 41.47 ns | | extracted |
| Largest single sample | \|VOP - VCM\| or \|VON - VCM\|, last two pairs of each step | at most 250 mV | 226.8 mV | 227.3 mV | 230.8 mV | extracted |
| Active power, channel | VDDA and VDDL, converting | at most 1.5 mW, typical | 0.588 mW | 0.400 mW | 0.928 mW | extracted |
| Active power, sequencer | 25.6 MHz, vectorless, fast Liberty | | 175 uW | | | routed flow |
| Power-down current | EN low, from VDDA | at most 2 uA, fast | | | 0.080 uA | extracted |
| Power-down current, VDDL absent | VDDL at 0 V | at most 2 uA, fast | | | 0.057 uA | extracted |
| Integrator phase margin, differential / CMFB | real load | at least 60 / 45 deg | 77.3 / 91.2 | 78.0 / 91.5 | 76.3 / 91.2 | transistors |
| Hold phase margin, differential / CMFB | real load | at least 60 / 45 deg | 69.1 / 68.7 | 69.8 / 71.0 | 68.1 / 65.8 | transistors |
| Gm auto-zero loop phase margin | | at least 60 deg | 98.2 | 98.8 | 98.7 | transistors |
| Bias start-up | to 5 % of final, worse of EN edge and supply ramp | at most 10 us | 0.147 us | 0.153 us | 0.145 us | transistors |
| Sequencer setup / hold slack | routed, slow and fast Liberty, 5 % derate | at least 0 ns | 3.334 / 0.112 ns | | | routed flow |
| Sequencer routing violations | DRC and antenna after detailed routing | 0 | 0 | | | routed flow |

The channel's active power leaves out the sequencer, because d_cosim draws no
supply current. The flow's figure for the sequencer is vectorless and taken
at the fast Liberty corner (1.32 V, -40 C), so it bounds the logic's share
from above: 0.175 mW, which brings the typical total to 0.763 mW.
The noise at slow and 125 C splits into the hold stage (0.613), the Gm
stage (0.250), PM kT/C (0.122) and the plate's kT/C (0.016), all
in uV/rtHz.

The channel and its test mode were also run at eight crossings of the
supply, temperature and process ranges (`make crossings-conversion`, recorded
runs, on the decks of commit c411d27). Every channel and test-mode row above
holds at each of them, with every step settled: the gain error is 0.157 to
0.230 % in normal mode and 0.135 to 0.228 % in test mode, the wake-up 10.0 to
13.75 us, the hold stage's common mode -5.1 to +5.1 mV, and single held
samples stay within VCM ± 0.239 V (ff, 3.0 V, 125 C).

![Vo and its error from the model, with the transistor points](model_typ.png)

![Output noise contributors](noise_slow_125.png)

![Wake-up and staircase of the channel at typical](channel_typ.png)

## Supported sensor

| Parameter | Min | Bench | Max | Unit |
|---|---|---|---|---|
| C1 + C2 at dC/C = 0 | 1.8 | 2 | 3 | pF |
| PM to substrate, pad included | | 2.3 | | pF |
| Each stator's pad to substrate | | 0.3 | 0.5 | pF |
| dC/C | -0.25 | | 0.25 | |

The loop gain follows from the sensor as

L = L_bench (C1 + C2) / 2 pF × 4.43 pF / (C1 + C2 + C_PM + 0.13 pF),

where C_PM is PM's capacitance to substrate with its pad, 0.13 pF is PM's own
wiring and switches with the Gm plate, and L_bench is the model's L with the
bench sensor, from the block runs at each corner. A sensor with another C_PM
is supported where its L lies between the two ends below at every corner.
The lowest L must still bring Vo within 0.1 % of full scale before the first
VALID, and the highest must settle the staircase's steps, as the runs below
show. The stator pads do not enter L, but they load F in phi1.

| Corner | L, bench sensor | L, C1 + C2 = 1.8 pF | L, C1 + C2 = 3 pF |
|---|---|---|---|
| typical | 0.93 | 0.88 | 1.14 |
| slow | 0.77 | 0.73 | 0.94 |
| fast | 1.12 | 1.05 | 1.37 |
| ss, 3.0 V, 125 C, wcs | 0.73 | 0.69 | 0.89 |
| ff, 3.0 V, 125 C, bcs | 1.10 | 1.03 | 1.34 |
| ss, 3.6 V, -40 C, wcs | 0.79 | 0.74 | 0.97 |
| ff, 3.6 V, -40 C, bcs | 1.19 | 1.12 | 1.46 |
| sf, 3.3 V, 27 C | 0.93 | 0.87 | 1.13 |
| fs, 3.3 V, 27 C | 0.94 | 0.88 | 1.15 |
| tt, wcs passives | 0.78 | 0.74 | 0.96 |
| tt, bcs passives | 1.13 | 1.07 | 1.38 |

The channel was run with each end of the range at the corners where it gives
its lowest and highest L (recorded runs, sensors at the ends of the loop
gain; `make run-sensor-ends`), with 0.5 pF on each stator pad and the
staircase's later steps lengthened to 16 samples. With 1.8 pF at slow and at
ss, 3.0 V, 125 C, and with 3 pF at fast, at ff, 3.0 V, 125 C and at
ff, 3.6 V, -40 C, every step settled and every channel row held: gain error
0.163 to 0.244 %, wake-up 13.75 us (15.0 us with 1.8 pF at ss, 3.0 V, 125 C,
where the first VALID marks a pair 0.097 mV from its settled value), and
single settled samples within VCM ± 0.244 V. With the bench's 10-sample
steps, 3 pF at ff, 3.6 V, -40 C is still closing by half its error a sample
at the end of its +0.2 step. L_bench is taken from the model bench's block
runs at each corner (the sign-off run of CI and the recorded crossing runs).

## Timing

| Event | Time after EN rises | Notes |
|---|---|---|
| Bias settled within 5 % | under 0.2 us | PTAT core with start-up, at every corner |
| Integrator reset ends | up to 3.75 us | up to one sample of wait for a boundary, then two samples of reset |
| Vo within 0.1 % of full scale | 10.0 to 12.5 us | full-scale step from EN, EN just after a boundary |
| First VALID | 14.6 us | eight samples after the reset, with EN just after a boundary; a count of samples, the same at every corner |

VALID is high from slot 43 to slot 60 of every sample once the channel has
settled, and falls on the clock's falling edge at slot 61, 58.6 ns before the
next sample begins. The next stage samples VOP and VON while VALID is high and
holds its value when VALID falls. The Gm output gate closes at slot 63 and the
hold pairs switch at the boundary, and both edges kick the outputs, so the
outputs are held within 45 uV for at least 40.9 ns after the clock edge at
which VALID falls, at every corner and crossing run. The next stage must end
its sampling within that time. A reading is the mean of two successive
samples.

## Power-down

EN low puts the channel into power-down at the next sample boundary. The bias,
its start-up and every tail current are off, every phase is static, S1, S2
and PM are tied together through their phi1 switches, and VOP and VON float.
A detector on VDDA holds every level shifter in its power-down state while
VDDL is missing, so the channel draws only leakage from VDDA whatever the
order in which the supplies rise. CLK must keep running for 35 clock periods
after EN falls, until that boundary has passed, and can then be stopped to
save the sequencer's power as well.

## Test modes

With TEST_EN high, S1 and S2 stop stepping and rest on the references (S1 on
REFP, S2 on REFN), so pin and bond-wire coupling from the stators to PM only
adds a fixed capacitance, and the test banks take the stators' place on PM. Bank A holds six 200 fF cap_cmim units and bank B
four, so C1 + C2 is 2 pF as with the sensor and dC/C is exactly 0.2. A 2 pF
dummy stands in for the proof mass's capacitance to substrate, so the loop
gain is the same as in normal mode.

| Mode | Pins | Behaviour |
|---|---|---|
| By pins | TEST_EN = 1, TEST_RUN = 0 | +dC with TEST_SIGN = 1, -dC with TEST_SIGN = 0 |
| Sequenced | TEST_EN = 1, TEST_RUN rises | +dC for 64 samples, then -dC for 64 samples; TEST_DONE then rises and stays high until TEST_RUN falls |

The sequenced test starts at the first sample boundary after the wake-up, so
every one of its samples is read while VALID is high. TEST_RUN falling clears
the sequence and TEST_DONE within three clock periods, and EN or TEST_EN
falling clears both at the next boundary; the banks then follow TEST_SIGN.
After the 128 samples the banks stay at -dC until TEST_RUN falls. The
production test procedure is in the tester document.

## Application notes

**Open sensor.** With the sensor absent in normal mode, the loop has no
restoring force, and the integrator drifts until F reaches a rail and the
stators leave their drive range. In the open-sensor run at typical
(`make run-open-sensor`, schematic blocks with the extracted Gm core) Vo
drifted by 0.47 mV a sample, which takes it to the edge of the drive range
about 1.9 ms after the sensor is lost. Taking EN low for one sample restores
the channel, because the wake-up reset clears the integrator. In that run Vo
was back within 0.1 % of full scale of its earlier reading 9 samples after EN
rose.

**References.** REFP, REFN and VCM carry the stators' step charge at 800 kHz
and must settle within a phase. The characteristics were simulated with 50
ohm in series with each.

**Output.** VOP and VON are driven by the hold stage only in their own
samples and move at every phase 1. Read them only while VALID is high, and
average an even and an odd sample. The hold stage's common-mode offset and
the constant part of the switch charges appear in single samples with
alternating sign: at the crossings of the ranges (recorded runs, on the
decks of c411d27) single samples of Vo alternated by up to ±8.7 mV around
their pair at ff, 3.0 V, 125 C and by at most ±3.7 mV at the others, and
each output by up to ±8.8 mV, while single samples stayed within
VCM ± 0.239 V. With the 3 pF sensor an instant step of dC/C from +0.2 to
-0.2, which no sensor makes within a sample, overshoots in its first sample
to VCM ± 0.263 V at fast (recorded runs, sensors at the ends of the loop
gain).

**Layout.** The Gm core is drawn and extracted. Route PM as a short, shielded
net: every femtofarad on it lowers the loop gain, and coupling from a stator
to PM enters the normal-mode gain (it does not enter the test-mode gain).

![Gm core layout](gm_core.png)
