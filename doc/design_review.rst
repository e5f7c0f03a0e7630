Design review
=============

The plan of the channel was reviewed before design work by working concrete
cases through it, and again later for one more case. The landed channel was
reviewed after its first cut and again after the operating-range work, and
the plan of the digitiser before any design work on it. Each finding below
gives the failing case, its severity, the fix taken and the test or run that
covers it. Figures in the last column come from the runs named there; where
the covering test is part of later work, the table says so. A finding whose
repair has not landed is marked open, with its reason, and stands in the
pending list of the sign-off configuration under the key named.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The Coff_gm input plate floated alone through phi2 on about 0.16 pF and
       joined PM in phi3, so the plate switch's charge and kT/C reached Vo
       multiplied by about 30: 0.7 to 3 mV at the Gm input, about 0.7 % of gain
       error and twice the noise budget.
     - blocker
     - The plate stays at F through phi1 and phi2 (``pl_f``, slots 1 to 41),
       leaves F at slot 42 and joins PM at slot 43 (``pl_pm``), so its charge
       spreads over all of C_PM.
     - ``gm_offset`` with 4.6 pF on PM, worst of 20 seeds at typical; the
       plate switch at twice its width (``make run-plate-double``, which
       first failed with a 0.183 mV shift and led to the 0.6 um PMOS of the
       plate switches, after which the shift was 0.0014 mV; on the present
       tree, with the drawn core's schematic, 0.051 against 0.124 mV, a
       shift of 0.073 mV); channel ``gain_error_pct`` at every corner; the
       plate's kT/C in the noise estimate (0.016 uV/rtHz at slow, 125 C).
   * - R2
     - In test mode at the fast corner, an rhigh bias resistor and the smaller
       C_PM without a sensor raised L to 1.95, close to a limit cycle.
     - major
     - The bias core runs on rppd and the Gm input pair copies its unit device
       at the same current density, so gm follows 1/R; the 2 pF dummy keeps
       C_PM and L equal in both modes.
     - ``channel`` and ``testmode`` print ``loop_gain`` (L) from the ratio of
       successive errors during wake-up, to lie within 0.4 to 1.5: 0.562 and
       0.557 at typical, 0.459 to 0.676 over the corners on the first cut.
       That estimate wanders with the hold stage's common mode, so the
       ``model`` bench now prints L from its block runs at every corner
       (0.93 / 0.77 / 1.12 at typical, slow and fast in the sign-off run of CI); the test banks and the dummy keep
       C_PM, and so L, the same in test mode.
   * - R3
     - Feeding back only VOP let the hold stage's common-mode error reach Vo
       one for one (2 to 4.5 mV).
     - major
     - F alternates between VOP and VON every sample, the references swap and
       the Gm sign flips on odd samples, and Vo is the mean of an even and an
       odd sample ("Low-Noise Readout Circuit for an Automotive MEMS
       Accelerometer", Section III.A).
     - ``channel`` prints ``hold_cm_offset_mv`` beside ``reading_error_mv``;
       ``make run-vcm-shift`` moves VCM 10 mV off the reference midpoint and
       must move ``reading_error_mv`` by less than 0.2 mV: on the first cut
       it moved by 0.167 mV while the common-mode offset moved by 9.95 mV,
       and on the present tree by 0.031 mV (0.534 to 0.565 mV) while the
       common-mode offset moved by 9.9 mV.
   * - R4
     - Stator pad and bond-wire coupling to PM added to the 1 pF of test banks
       while the stators kept stepping in test mode: 1 % of gain for 10 fF.
     - major
     - In test mode S1 and S2 rest on the references in every phase (S1 on
       REFP, S2 on REFN), so a stator's coupling to PM is only a fixed part of
       C_PM, and the banks have their own drive switches. The first fix
       parked the stators at F, which still moves after PM is released.
     - ``testmode`` carries 20 fF from each stator to PM;
       ``make run-testmode-uncoupled`` repeats it without them, and
       ``gain_error_pct`` must agree within 0.05 %: 0.030 % against 0.053 %
       on the first cut, and 0.315 % against 0.192 % with the stators at F
       and the drawn core. With the stators on the references they read
       0.167 % against 0.163 % at typical (recorded runs).
   * - R5
     - The frozen-phase noise decks had floating nodes and left out the
       second boxcar window, the plate, the hold's common mode and the hold
       output seen in phi2.
     - major
     - Per-phase decks hold floating nodes through noiseless resistors, add
       both windows and a table of released nodes.
     - ``noise`` at the slow corner and 125 C, with the known-answer tests of
       the estimator in the test suite: 0.790 uV/rtHz, of which the hold
       stage gives 0.739.
   * - R6
     - The wake-up budget summed to exactly 40 us, and to 41 to 43 us with
       the sample alignment and synchroniser.
     - major
     - The wake-up reset counts from the enabled sample boundary in
       parallel with the bias start-up, and L stays above 0.4. The reset
       was later cut from 10 samples to 2 (R19).
     - ``channel`` ``wakeup_us`` with EN rising 2 ns after a sample
       boundary, so that it waits one whole sample, on a full-scale first
       step since R17 (see R17 for the figures).
   * - R7
     - A reader latching on a VALID high in phi1 saw the 80 mV kick that the
       stators and the next stage draw from VOP.
     - minor
     - VALID is high during phi3 (slots 43 to 63) and the next stage samples
       then.
     - ``channel`` reads Vo 1 ns before the plate-to-PM phase (the phi3
       window that VALID repeats once the output has settled, R13) ends, with
       the 1 pF a side of the next stage switched by VALID.
   * - R8
     - With no restoring force (sensor absent, or CLK stopped in phi2 or
       phi3) F drifts to a rail and the stators leave the drive range; right
       after EN the stators stepped against an unpowered F.
     - minor
     - During the wake-up reset (now two samples, R19) S1, S2 and PM stay at
       F and the integrator is held at zero. The datasheet states the drift and EN low
       as the remedy.
     - ``make run-open-sensor``: the sensor is removed for 24 samples while
       converting at dC/C = 0.2, then EN falls for two samples with the
       sensor back. Vo drifted by 0.466 mV a sample (15.6 mV in the 24) and
       was back within 0.1 % of full scale 9 samples after EN rose (limit
       16). A removal of 2 ms was not simulated (about 19 hours of one
       core); at that rate Vo reaches the drive range's edge in about 1.9 ms.
       The datasheet states the drift and EN low as the remedy.
   * - R9
     - One whole-channel transient was estimated at 3 to 12 minutes, and CI
       with one run per point at 20 to 40 minutes.
     - major
     - One staircase transient per mode, and faults aimed at short benches.
     - One channel transient took 14 min 44 s of CPU time on one thread at
       typical (59 us of staircase), and about 16 minutes once the steps
       were lengthened (69 us), over the 6 minutes of the budget; the causes
       found and the time still spent are in the notes. CI runs the corners
       in parallel and took 28 minutes in all.
   * - R10
     - Power, MIM area and the gm convention were understated; a plain pair
       gives half the gm into each side.
     - minor
     - Budgets raised to 0.8 mW and 31 pF; gm is the current into each
       integrator input per volt at the gate.
     - ``channel`` ``power_mw`` at typical (0.589 mW, sign-off run of CI),
       and ``loop_gain``.
   * - R11
     - Auto-zero nulls only one output quantity, so a tail-to-load mismatch
       leaves a common-mode output current that the sign swap does not
       reverse. At 1 % of 5 uA both Cint gain 5.4 mV a sample, and the
       integrator's CMFB fixes only its outputs, so its virtual grounds drift
       by 1 V in about 190 samples.
     - major
     - A common-mode loop in the Gm stage senses the integrator's virtual
       grounds with gate-only devices and corrects the Gm load currents.
     - ``loops`` prints ``gm_cm_pm_deg`` (113.8 deg at typical); ``gm_offset``
       prints the summing nodes' common mode and its drift over the last ten
       samples for every seed (within 9.4 mV of VCM and 0.13 mV of drift over
       20 seeds, sign-off run of CI); ``make run-gm-cm-current`` adds 100 nA to
       both summing nodes and leaves them 3.7 mV from VCM with 0.07 mV of
       drift. The signoff configuration has no row for these figures, since a
       goal there can bound only a row's figure.
   * - R12
     - With VDDA up and VDDL at 0 V the level shifters' latches had no
       pull-down, both outputs of each drifted to the same level, and the
       channel drew 3194 uA from VDDA at the fast corner.
     - major
     - A VDDL detector on VDDA holds every level shifter in its power-down
       state while VDDL is below about 0.7 to 0.95 V: enable and every phase
       low except ``pm_f`` and ``st_f``, so S1, S2 and PM stay tied to F.
     - Row ``powerdown_vddl_absent`` (0.058 uA at fast); ``powerdown`` at
       fast 0.081 uA with the detector and a static gm_sign (R15);
       ``make run-supply-order`` (0.058 uA before VDDL rises, 0.081 uA
       after); ``level_shifter`` delay and skew 1.55 and 1.14 ns at the slow
       corner, and at most 2.03 and 1.50 ns at the crossings.
   * - R13
     - VALID pulsed in every phi3 from the first active sample, through the
       integrator reset and the settling after it, so a next stage took about
       22 samples that were up to 225 mV wrong after each wake-up.
     - major
     - VALID is gated by a sample count: low through the two-sample reset
       and the eight samples after it. Seven were enough at the locked
       corners but not at ss, 3.0 V, 125 C.
     - ``channel`` prints ``valid_after_en_us`` and ``valid_error_mv``, the
       error of Vo at the first VALID against its settled value: 13.34 us
       and 0.11 / 0.19 / 0.10 mV at typical, slow and fast (channel runs of
       the present tree in the recorded runs; the full scale's 0.1 % is
       0.225 mV) with seven samples; at ss, 3.0 V, 125 C that read 0.385 mV.
       With eight samples VALID rises 14.6 us after EN, and the crossing
       reads 0.007 mV (recorded runs).
   * - R14
     - The F select changed at slot 1 with the new hold pair, and gm_sign on
       the edge on which the output gate opened.
     - minor
     - The Gm output gate is open for slots 21 to 41 and 43 to 63, and
       gm_sign changes at slot 42 with the gate open on both sides. The F
       select was first moved into the slot-0 gap, which upset the hold stage
       at the slow corner (2.71 mV of reading error), because neither hold
       pair is in feedback there. Each F gate now follows the control of the
       hold pair that drives its output, so the old gate opens at the sample
       boundary and the new one closes at slot 1 with the new pair.
     - ``channel`` and ``testmode`` rows at every corner (sign-off run of
       CI); the channel at slow read 0.348 % of gain error with the split
       select against 0.226 % with one control (recorded runs). The slot-0
       run and the split select are in the notes on design failures.
   * - R15
     - gm_sign toggled twice a sample while the channel was disabled, most
       of the 0.312 uA of power-down current at fast.
     - minor
     - gm_sign is gated by the enable like every other phase.
     - ``powerdown`` at fast: 0.081 uA, with the VDDL detector's 26 nA in
       it (recorded runs).
   * - R16
     - At dC/C = 0.25 the F swap of 450 mV did not settle through the PM
       switch into C_PM at ss, 3.0 V, 125 C, and the channel read 0.156 %
       gain error there.
     - minor
     - The PM switch is twice as wide (1 um NMOS, 2.4 um PMOS), with the
       same ratio, so its resistance at the crossing fell from 10.4 to
       5.2 kohm.
     - ``channel`` at ss, 3.0 V, 125 C: 0.048 % gain error against 0.156 %
       on the first cut's timing. At typical the gain error rose from 0.069
       to 0.145 % because the signal-dependent charge of the wider switch
       lands on C_PM. On the present tree the crossing reads 0.287 % and
       typical 0.176 %, both far inside 1 %.
   * - R17
     - The channel's first step after EN was dC/C = 0.2, so the wake-up
       figure came from a partial step; the logic's power was missing from
       the power row.
     - minor
     - The first step after EN is the full scale, dC/C = 0.25. The logic's
       power comes from the flow's power report and is added in the
       datasheet.
     - ``channel`` ``wakeup_us`` at every corner (11.3 / 13.8 / 12.5 us at
       typical, slow and fast in the recorded runs); ``flow`` prints
       ``power_uw`` (174 uW at the fast Liberty corner, vectorless), which
       the datasheet adds to ``power_mw``.
   * - R18
     - TEST_EN and TEST_SIGN were taken raw at the sample boundary, so a pin
       change on that clock edge could decode inconsistently for a period.
     - minor
     - TEST_EN, TEST_SIGN and TEST_RUN pass two-stage synchronisers, as EN
       does.
     - ``logic``: the self-checking bench toggles EN and every test pin in
       both directions in every half-period slot, just after each edge,
       mid-slot and just before the next, against a reference model of the
       sequencer (``failures`` 0 in the sign-off run of CI).
   * - R19
     - CI took 263 minutes of CPU, past what a 2-core machine finishes in the
       120 minutes a CI run may take.
     - major
     - The wake-up reset is two samples (the bias starts in 0.15 us and the
       loop settles after it anyway); Cint is 4.5 pF a side, which puts L
       near 1 at typical and 0.75 at slow, so a step settles in seven
       samples; the staircases hold 13, 7 and 7 samples; gm_offset reads an
       even and an odd sample on each side of its step and carries only the
       phase drivers of its blocks; the loops bench runs three small decks
       in place of one that needed gmin stepping.
     - The CPU and wall time of a whole CI run are in the recorded runs.
       After the model, test sequencer and flow joined, one run took 47 min
       31 s on 8 cores and 249 minutes of CPU. A charge floor of 0.1 pC in
       the transients then cut each by about 40 %, and with a second planted
       model fault and a pulse clock in gm_offset (R20) one run took
       42 min 13 s and 220 minutes of CPU, still over the 30
       minutes and 200 minutes asked; both stood on the pending list until
       the changes of R31 brought a run inside its budget.
       gm_offset's 20 seeds take about 74 minutes, and the two model faults
       rerun the model bench's channel transient at three corners after
       every other check. reltol 1e-3, 2e-4 and the KLU solver were tried as well: only
       reltol 1e-3 was much faster, and it read the gain error 0.15 % low,
       so it was not taken.
   * - R20
     - The benches' clock came from a smooth source without breakpoints, so
       the sequencer saw each edge up to a time step late and the sample
       period ran from 1244 to 1254 ns. gm_offset integrates open loop, and
       the same seed read 0.02, 0.67 or 0.81 mV of offset, against a 0.5 mV
       limit, as the simulator's tolerances changed.
     - major
     - gm_offset took a pulse clock with 1 ns edges, whose corners are
       breakpoints, and now takes its phases from PWL sources generated from
       the sequencer's RTL (R31). The channel, test-mode and model benches
       keep the smooth source, with a breakpoint 30 ps after every crossing
       (R23), which costs far less than a pulse source.
     - Seeds 1 and 2 of gm_offset read within 0.005 mV of each other at
       reltol 1e-4 and 1e-5 and at chgtol 1e-13 and 1e-15 with the pulse
       clock (recorded runs); the ``offset`` row read 0.122 mV, worst of 20
       seeds, in the sign-off run of CI.
   * - R21
     - At ss, 3.0 V, 125 C with worst-case passives the channel read a gain
       error of 1.32 % and test mode 1.30 %, every step settled, with the
       hold stage's common mode 47 mV off. The staircases read each sample
       1 ns before PL_PM fell, which with the slowest level shifters lay
       2 ns after VALID fell and inside the kick of the boundary's edges,
       and the F select, which follows the hold pair controls, kicks only
       the output it releases.
     - blocker
     - Each sample is read at the clock's falling edge where VALID falls,
       as the next stage takes it. VALID comes from one falling-edge flop
       and closes at slot 61, a period before the Gm output gate closes and
       a period and a half before the boundary, so the held output stays
       within 45 uV for 41 ns after it at every corner and crossing run.
       The rows ``output_hold`` (channel, every corner) and
       ``output_hold_hot`` (a short run from EN at ss, 3.0 V, 125 C) hold
       that time at 10 ns or more.
     - Known-answer tests of the read instant and of the quiet time in both
       orders; the logic bench checks that VALID closes a period before the
       Gm gate and the hold pairs switch. At ss, 3.0 V, 125 C the channel
       read 0.245 % with the hold stage unchanged and 0.230 % after R22, and
       test mode 0.202 % (``make crossings-conversion`` at c411d27, recorded
       runs).
   * - R22
     - At ff, 3.0 V, 125 C single samples alternated by about ±24 mV, VOP
       left VCM ± 0.25 V and wake-up could not be read. Read where VALID
       falls, the hold stage's common mode was 17 mV off there and 15 mV
       at ss, 3.0 V, 125 C, and VOP reached VCM + 0.265 V at full scale,
       because each sample carries twice the common-mode offset on the
       output that F does not sit on.
     - major
     - The hold stage's input pair is twice as wide with its bulk on the
       tail, which leaves the tail about 0.1 V more at 3.0 V, and its loads
       are 4.8 um wide, which centres the common-mode feedback's offset
       over the ranges. The channel bench prints the largest single-sample
       \|VOP - VCM\| and \|VON - VCM\| from the first VALID on, and the row
       ``output_window`` holds them at 250 mV.
     - The channel at the eight crossings (``make crossings-conversion`` at
       c411d27, recorded runs): hold common mode -5.1 to +5.1 mV, largest
       single sample VCM + 0.239 V at ff, 3.0 V, 125 C, wake-up 10.0 to
       13.75 us, every step settled. At the locked corners the largest settled
       single sample read 226.8 / 227.3 / 230.8 mV in the sign-off runs of CI at
       f48ca6d and de5a034. Hold phase margins 65.6 to
       71.4 degrees at every corner and crossing (recorded runs).
   * - R23
     - The channel and test-mode benches read each step at its last even-odd
       pair without checking it. In test mode at slow the -0.2 step still
       moved 4.8 mV every two samples when it was read, and the channel's
       gain error at slow read 0.396 % where the settled steps give about
       0.41 %.
     - major
     - A step is read only once its last two pairs agree within 45 uV, a
       fifth of the 0.1 % band; otherwise it is named, read at the worse of
       the two pairs and counted in ``unsettled_steps``, which the rows
       ``channel_settled`` and ``testmode_settled`` hold at zero. The channel's
       first step lasts the 16 pairs that slow needs and each other step one
       sample more (10 and 12 in the channel, 16 and 12 in test mode). The
       clock's crossings are breakpoints in both benches, and both run at
       reltol 5e-5, because the pairs of a settled step otherwise wandered
       by up to 0.36 mV (test mode by 0.10 mV at ff, 3.6 V, -40 C).
     - Known-answer tests of the check in both orders; long runs at slow and
       fast (recorded runs, settled steps); ``unsettled_steps`` was 0 at
       every corner in the sign-off runs of CI at 1031a30 and 3cccb3b, where
       the last two pairs of every step agreed within 11 uV, and at the eight
       crossings of the ranges in both modes once test mode ran at reltol
       5e-5 (recorded runs, crossings of the ranges).
   * - R24, R25
     - Tester limits (VALID by 14.6 us, TEST_DONE by two periods) rejected
       good dies; the datasheet let CLK stop with EN.
     - major
     - Limits from the count (14.7 us, three periods); CLK runs 35
       periods after EN falls.
     - Cycle count.
   * - R26
     - In test mode S1 and S2 rest on the references, so six of the eight
       stator switches and two level shifters are never switched at sort. A
       die with one stator switch open passes every sort limit.
     - major
     - Open, because the stator drive has no sort step yet. The planned
       step runs normal mode with no sensor and checks S1 and S2 against F,
       REFP and REFN in an even and an odd sample.
     - None yet (``sort-stator-drive``). The planned cover is a short bench
       of that step and a planted fault with one stator switch open.
   * - R27
     - VALID was the AND of two flops that changed on the same rising edge,
       so gate skew could give a runt pulse at the boundary before the first
       valid sample, while F swaps.
     - minor
     - VALID comes from one falling-edge flop, which closes at slot 61.
     - The logic testbench fails VALID outside phi3 and VALID not closed a
       period before the Gm output gate (0 failures in the sign-off run of
       CI at a9054c4). No check yet asserts that the flops behind every
       other output change on different edges.
   * - R28
     - The model has no switch-charge or settling-residue term, so its
       agreement figure is the transistors' own gain error and its
       nonlinearity is that of an ideal loop. The transistors at typical
       deviate from their best line by up to 0.087 % of full scale.
     - major
     - Open, because the model has not been extended yet. The planned model
       carries the PM, plate and stator switch charge, the F-swap residue
       and the hold stage's settling, each from block runs.
     - None yet (``model-mechanisms``). The planned cover is the model
       within 0.1 % of the transistors at every corner and a settled
       transistor sweep of at least 11 points at typical and slow.
   * - R29
     - With the hold stage's output sources at a quarter of their current
       the channel at slow does not settle, the model bench stopped there,
       and sign-off counted the stopped bench as no catch.
     - minor
     - An unsettled transistor run is read at whichever of its last two
       pairs lies farther from the model and flagged by
       ``transistor_unsettled``, which the row ``model_settled`` holds at
       zero; a settled run is read at its last pair as before.
     - Known-answer tests with a swinging record in both orders; the planted
       fault read 1.132 % of agreement at typical and 31.4 % at slow, where its
       last pairs lay 58.6 mV apart, in the sign-off run of CI at 1031a30,
       and was caught.
   * - R30
     - The datasheet gives the boxcar's first sinc notch at 2.33 MHz, from
       the phase length. The Gm output gate is open 20 half-periods
       (390.6 ns) a phase, which puts the notch at 2.56 MHz.
     - minor
     - Open, because the datasheet has not been corrected yet. The window
       and its notch are to be given from the gate timing.
     - None yet (``boxcar-notch-figure``).
   * - R31
     - CI took 209 minutes of CPU and 112 minutes on 2 cores, close to the
       120 minutes a CI run may take.
     - major
     - gm_offset drives the real phase drivers from PWL sources generated
       from the sequencer's RTL, over nine samples in place of the
       co-simulated sequencer (48 s of CPU a seed against 129 s); the
       model bench's channel run lasts as long as its L needs for the last
       pairs to agree within 0.4 mV, and no longer runs a second time.
     - Whole CI runs in clean clones (recorded runs): 19 min 56 s and 115.2
       minutes of CPU on 8 cores at 1031a30, and 27 min 38 s and 157.5
       minutes at c2e2cc9, a run in which every bench took 30 to 50 % longer
       on the same machine; 1 h 6 min 28 s and 130.1 minutes of CPU on 2
       cores (``taskset -c 0,1``) at 1031a30, with the same figures as the
       8-core run; 21 min 20 s and 127.5 minutes on 8 cores at 3cccb3b,
       where test mode runs at reltol 5e-5.
   * - R32
     - In six mismatch seeds at typical the test-mode gain error spread
       over -0.05 to +0.54 %, against +0.07 to +0.31 % in normal mode,
       mostly from the cap_cmim units of the two banks. The sort limit of
       0.65 % rests on three seeds.
     - major
     - Open, because the test's dC/C still depends on unit mismatch. The
       planned fix rotates the units between bank A and bank B over the
       sequenced test, or enlarges them, and derives the sort limit from at
       least 20 seeds.
     - None yet (``sort-limit-seeds``). The planned cover is test mode
       over at least 20 fixed seeds at typical with the test-mode minus
       normal-mode gain difference printed for each.
   * - R33
     - Mismatch moves the hold stage's common mode by about 11 mV (sigma)
       at typical, and the output that F does not sit on carries twice that
       error. In 7 of 20 DC seeds a single sample at dC/C = +0.25 left
       VCM ± 0.25 V.
     - major
     - Open, because the CMFB has not been redesigned yet. The planned
       CMFB sets the whole load current from its sense capacitors, or has
       enough gain and area that mirror mismatch no longer sets the common
       mode.
     - None yet (``hold-cm-mismatch``). The planned cover is a clocked
       short bench of the hold stage, at most 3 mV worst of 20 fixed seeds
       at typical and within ±3 mV nominal at every corner and crossing.
   * - R34
     - The settle check compares two pairs of the same parity, so a cycle
       at fs/4 reads settled in two of its four phases, and a 4 mV creep
       with a 200-sample time constant reads settled while 3.8 mV off.
     - minor
     - Open, because the check has not been replaced yet. The planned rule
       reads the last six samples, fails a cycle and a trend and passes the
       solver's wander of about ±35 uV, each with its bound.
     - None yet (``settle-check-rule``). The planned cover is known-answer
       tests in both orders and dC/C = +0.2 held for 200 samples at the fast
       corner.
   * - R35
     - Open findings of the review stood neither in this table nor in the
       pending list, so a release could have been cut with them open.
     - major
     - Every finding stands in this table as repaired, with its run, or as
       open, with its reason and the key under which it stands in the
       pending list.
     - This table and the pending list, read against every finding of the
       review.
   * - R36
     - The channel bench's loop gain reads 1.62 at typical and 1.59 at
       fast, against 0.93 and 1.12 from the model's block runs, because its
       median ratio follows the hold stage's common-mode refresh tail.
     - minor
     - Open, because the estimator has not been changed yet. The planned
       estimator takes L from the even-odd pairs where the loop's error
       dominates and prints the tail's ratio apart.
     - None yet (``loop-gain-reading``). The planned cover is a known-answer
       test with both modes of unequal ratios in both orders, and the
       channel's L within 10 % of the model's at the locked corners.
   * - R37
     - The digitiser as planned would have taken CI to about 190 minutes
       of CPU and more than 95 minutes on 2 cores.
     - blocker
     - The plan was fixed: about 24 samples a corner with PWL phases from
       the RTL, the whole chain as a recorded make target, and at most 10
       minutes of CPU for the digitiser's rows.
     - Later work (``digitiser``). The digitiser is not built.
   * - R38
     - A sample-by-sample check against a free-running model fails a
       correct circuit, because the ideal loop puts y at exactly zero about
       one sample in ten.
     - major
     - The plan was fixed: the model's DAC follows the transistors' bits,
       and a decision counts as wrong only outside the comparator's offset
       band.
     - Later work (``digitiser``). The digitiser is not built.
   * - R39
     - The noise budget of the digitiser left out the first integrator's
       flicker noise, 0.37 uV/rtHz on Vo, against a 0.25 uV/rtHz limit.
     - major
     - The plan was fixed: CDS on the first integrator's OTA, the limit at
       0.21 uV/rtHz, and a per-phase .noise row at slow, 125 C.
     - Later work (``digitiser``). The digitiser is not built.
   * - R40
     - A decimator clocked by CLK would draw about 0.4 mW, against 0.25 mW
       for the whole digitiser.
     - minor
     - The plan was fixed: the decimator is clocked once a sample from a
       sequencer output declared as a generated clock.
     - Later work (``digitiser``). The digitiser is not built.
   * - R41
     - A late comparator decision could reach the DAC and the decimator as
       different bits, an unshaped error of up to 0.75 % of full scale in
       one code.
     - minor
     - The plan was fixed: the comparator latches at a fixed slot, and one
       register at least three slots later drives both the DAC and the
       decimator.
     - Later work (``digitiser``). The digitiser is not built.
