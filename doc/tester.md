# Production test

The channel is tested at wafer sort with no MEMS attached. Its test mode
replaces the sensor by two banks of cap_cmim units on the die (six 200 fF units
in bank A, four in bank B, and a 2 pF dummy on PM), so the tester sees the
same loop gain and the same Vo equation as in normal mode with a nominal dC/C
of exactly 0.2. Gain and offset are read from the held output, and the
supplies and the logic pins are checked on the way.

## Set-up

| Pin | Tester connection |
|---|---|
| VDDA | 3.3 V supply with a current meter (range 1 uA and 1 mA) |
| VDDL | 1.2 V supply |
| VSS | ground |
| REFP, REFN, VCM | 2.4 V, 0.6 V and 1.5 V, each buffered, with REFP - REFN measured by the tester's voltmeter |
| S1, S2, PM | left open (probe and pad capacitance only) |
| VOP, VON | differential digitiser, 1 pF or less a side, strobed by VALID and done sampling within 10 ns after VALID falls |
| CLK | 25.6 MHz, 1.2 V swing |
| RST_N, EN, TEST_EN, TEST_SIGN, TEST_RUN | digital drivers at 1.2 V |
| TEST_DONE, VALID | digital comparators at 0.6 V |

The test temperature is 25 C. Vref is taken as (REFP - REFN)/2 as measured,
so the references need no trim.

## Sequence

1. Power-up with RST_N and EN low. After 1 ms, IDDA is the power-down current.
2. RST_N high, EN high with TEST_EN high and TEST_SIGN high. VALID must rise
   13.3 to 14.7 us after EN (two samples of reset and eight of settling,
   after a wait of up to one sample for the next boundary). IDDA is then the
   active current.
3. By-pin test: with TEST_SIGN high, wait 16 samples and average VOP - VON
   over the next 48 samples at VALID. Set TEST_SIGN low and repeat. Half of
   each average is Vo+ and Vo-.
4. Sequenced test: raise TEST_RUN. The banks switch to +dC at the sample
   boundary after the synchroniser, stay there for 64 samples and then
   switch to -dC for 64 samples. Average Vo over samples 17 to 64 of each
   half. TEST_DONE must rise between 160 and 163 us after TEST_RUN and stay
   high until TEST_RUN falls. Lower TEST_RUN and check that TEST_DONE falls
   within three clock periods.
5. EN low: IDDA must fall back to the power-down figure within 10 us.

The by-pin and sequenced tests read the same quantities. The sequenced test
needs only one pin edge from the tester, which suits a parallel site count,
and the by-pin test is kept for debug and characterisation.

## Figures and limits

The gain error is |(Vo+ - Vo-)/(2 x 0.2 Vref) - 1| and the offset is
(Vo+ + Vo-)/2.

| Test | Limit at sort | Specification | Design spread |
|---|---|---|---|
| Power-down IDDA, 25 C | at most 0.3 uA | 2 uA at 3.6 V, 125 C, fast | 0.009 uA at typical, 27 C (recorded run); 0.080 uA at fast, 3.6 V, 125 C (sign-off run of CI) |
| Active IDDA, 3.3 V, 25 C | 110 to 330 uA | 1.5 mW at 3.3 V, typical | 134 uA (slow, 3.0 V, -40 C) to 259 uA (fast, 3.6 V, 125 C); 179 uA at typical |
| VALID after EN | 13.3 to 14.7 us | wake-up at most 40 us | at most 375.5 clock periods after EN, whatever its phase and with RST_N released with it |
| Test gain error | at most 0.65 % | 1 % in both modes | 0.210 / 0.174 / 0.229 % at typical / slow / fast; 0.135 to 0.228 % at the crossings of the ranges; 0.031 to 0.166 % in three mismatch seeds at typical, on the benches before the settle check |
| Offset | within ±2.0 mV | reading error at most 4.5 mV | 0.010 / 0.015 / 0.009 mV at typical / slow / fast |
| TEST_DONE after TEST_RUN | 160 to 163 us | 64 + 64 samples | 128 samples plus the synchroniser and the wait for a boundary |

The guard bands come from the corner runs of the channel and of its test mode
in the sign-off run of CI, and from three mismatch seeds of both at typical
(`make run-mismatch`, run on the benches before each step was checked for
settling), all in the project's runs record. The normal-mode gain error was at
most 0.039 % above the test-mode gain error at any corner (slow; 0.153 % on
the benches before the settle check), at most 0.028 % at the crossings of the
ranges (recorded runs), and 0.270 % above it in the first
mismatch seed, and the tester adds about
0.07 % (Vref read to 0.1 mV, VOP - VON read to 50 uV, and the output noise of
about 0.5 mV rms a sample averaged over 48 samples). A test gain error of at
most 0.65 % therefore holds the normal-mode gain error within 1 % in every
case that was run. Three seeds are too few to set the band statistically, so
it rests on the worst case that was run. The offset
limit leaves 2.0 mV of the 4.5 mV reading error for gain at full scale (0.65 %
of 225 mV is 1.5 mV) and the rest for the tester.
The power-down current rises about fivefold from 25 C to 125 C at the fast
corner, so 0.3 uA at sort holds 2 uA at 125 C with margin. The active current
window is the corner spread at 3.3 V with about 20 % on each side, and catches
a bias that did not start as well as a short.

## Test time

| Step | Time |
|---|---|
| Power-up and power-down current | 1.5 ms |
| Wake-up, VALID and active current | 0.5 ms |
| By-pin test | 0.16 ms |
| Sequenced test | 0.17 ms |
| Power-down check | 0.05 ms |
| Total | about 2.4 ms a site |

The current measurements set the test time. The conversions themselves take
under 0.4 ms.
