Design review
=============

The plan of the channel was reviewed before design work by working concrete
cases through it, and again later for one more case. Each finding below gives
the failing case, its severity, the fix taken and the test or run that covers
it. Figures in the last column come from the runs named there; where the
covering test is part of later work, the table says so.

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
       plate switches, after which the shift was 0.0014 mV); channel
       ``gain_error_pct`` at every corner. The
       plate's row in the noise estimate comes with the noise bench, which
       is later work.
   * - R2
     - In test mode at the fast corner, an rhigh bias resistor and the smaller
       C_PM without a sensor raised L to 1.95, close to a limit cycle.
     - major
     - The bias core runs on rppd and the Gm input pair copies its unit device
       at the same current density, so gm follows 1/R; the 2 pF dummy keeps
       C_PM and L equal in both modes.
     - ``channel`` and ``testmode`` print ``loop_gain`` (L) from the ratio of
       successive errors during wake-up, to lie within 0.4 to 1.5: 0.562 and
       0.557 at typical, 0.459 to 0.676 over the corners (sign-off run of
       CI).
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
       must move ``reading_error_mv`` by less than 0.2 mV: on the final tree
       it moved by 0.167 mV while the common-mode offset moved by 9.95 mV.
   * - R4
     - Stator pad and bond-wire coupling to PM added to the 1 pF of test banks
       while the stators kept stepping in test mode: 1 % of gain for 10 fF.
     - major
     - In test mode S1 and S2 are parked at F in every phase, and the banks
       have their own drive switches.
     - ``testmode`` carries 20 fF from each stator to PM;
       ``make run-testmode-uncoupled`` repeats it without them, and
       ``gain_error_pct`` must agree within 0.05 %: 0.030 % against 0.053 %
       on the final tree.
   * - R5
     - The frozen-phase noise decks had floating nodes and left out the
       second boxcar window, the plate, the hold's common mode and the hold
       output seen in phi2.
     - major
     - Per-phase decks hold floating nodes through noiseless resistors, add
       both windows and a table of released nodes.
     - The noise estimate and its known-answer tests are later work and stand
       in the pending list.
   * - R6
     - The wake-up budget summed to exactly 40 us, and to 41 to 43 us with
       the sample alignment and synchroniser.
     - major
     - The 10-sample reset counts from the enabled sample boundary in
       parallel with the bias start-up, and L stays above 0.4.
     - ``channel`` ``wakeup_us`` with EN rising 2 ns after a sample
       boundary, so that it waits one whole sample: 26.2 us at typical and
       30.0 us at the slow corner (sign-off run of CI).
   * - R7
     - A reader latching on a VALID high in phi1 saw the 80 mV kick that the
       stators and the next stage draw from VOP.
     - minor
     - VALID is high during phi3 (slots 43 to 63) and the next stage samples
       then.
     - ``channel`` reads Vo 1 ns before VALID falls, with the 1 pF a side of
       the next stage switched by VALID.
   * - R8
     - With no restoring force (sensor absent, or CLK stopped in phi2 or
       phi3) F drifts to a rail and the stators leave the drive range; right
       after EN the stators stepped against an unpowered F.
     - minor
     - During the 10-sample wake-up reset S1, S2 and PM stay at F and the
       integrator is held at zero. The datasheet states the drift and EN low
       as the remedy.
     - The recorded run with the sensor removed for 2 ms comes with the
       datasheet, later work.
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
       fast 0.346 uA with the detector; ``make run-supply-order`` (0.058 uA
       before VDDL rises, 0.346 uA after); ``level_shifter`` delay and skew
       1.55 and 1.14 ns at the slow corner.
   * - R16
     - At dC/C = 0.25 the F swap of 450 mV did not settle through the PM
       switch into C_PM at ss, 3.0 V, 125 C, and the channel read 0.156 %
       gain error there.
     - minor
     - The PM switch is twice as wide (1 um NMOS, 2.4 um PMOS), with the
       same ratio, so its resistance at the crossing fell from 10.4 to
       5.2 kohm.
     - ``channel`` at ss, 3.0 V, 125 C: 0.048 % gain error. At typical the
       gain error rose from 0.069 to 0.145 % because the signal-dependent
       charge of the wider switch lands on C_PM; this stays open.
