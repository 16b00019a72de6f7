Design review
=============

The plan was reviewed twice before design work, by reading and hand arithmetic
only. Each finding below is kept with the case that showed it, its severity, the
fix carried by the circuit and the test or run that covers it. The status column
says what the last run of that test showed, and names the run.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 10 24 20 16

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - Two inverters in series put RANGE itself on the load switches, so the
       high-gain range lost 6 to 10 dB.
     - blocks rows
     - One inverter drives the switch gates (RANGE_B is NOT RANGE).
     - ac bench in both ranges, project rows ``range_step_min`` and
       ``range_step_max`` (6 to 10 dB) at tt.
     - held: 7.20 to 7.43 dB at tt, 6.34 to 8.04 dB over the four corners (CI sign-off run of 2026-12-23, schematic)
   * - R2
     - At equal current density half B needs 4.2 to 4.9 mA to balance, because
       gmb3 adds 20 to 30 % to gm3. Balance failed on every seed, or the supply
       current passed 8 mA.
     - blocks a row
     - M2 and M3 run at low gm/ID with M2's a little above M3's, so the balance
       product is one at about equal currents. ``make size`` prints the product.
     - balance bench without mismatch, project rows ``balance_amp_nominal`` and
       ``balance_phase_nominal``, and the supply bench.
     - held at tt: 0.36 dB, supply 6.33 mA. Open at the other corners (0.57 to 0.78 dB), listed as pending (CI sign-off run of 2026-12-23, schematic)
   * - R3
     - The noise split left out M3 and understated M2 and the coils. NF reached
       4 to 4.8 dB at tt and 5 to 7 dB at ss_hot with Ct = 1.8 pF.
     - blocks a row
     - M2, M3 and M4 at low gm/ID, Ct of 1.2 to 1.5 pF, and the split kept as
       F - 1 terms, which ``make size`` prints at tt and ss_hot.
     - noise bench at every corner with the largest device contributions, and
       the split of ``make size``.
     - held for the 5 dB row: NF 3.25 and 3.52 dB at tt, at most 4.64 dB over the corners. The split is not yet within budget: M1 0.47, M2 0.28, M3 0.08 at the L1 centre at tt (CI sign-off run of 2026-12-23, schematic)
   * - R4
     - Half B has one pole more than half A (M4's source), about 5 to 7 degrees
       of lag at 1.6 GHz.
     - risks a row
     - Rb2 with Cc + Cg2 gives a phase lead that cancels the lag at the L1
       centre and halves it in the L2 band. M3 and M4 are the same device with
       the same load, so no dummy was needed on OUTN.
     - balance bench without mismatch at ss_hot and ff_cold.
     - held at tt (3.18 degrees) and ff_cold (2.62 degrees); 4.04 degrees at ss_hot, listed as pending (CI sign-off run of 2026-12-23, schematic)
   * - R5
     - A model IIP3 from M1 alone misses M2's third-order term, and RANGE moves
       neither gate swing.
     - risks rows
     - The model takes M1, M2 and M3 and the output stage in each range.
     - The model is not built yet. The finding stays open on the pending list.
     - open
   * - R6
     - DC-coupled 50 ohm output ports crushed the operating point of the
       stability bench.
     - makes a row meaningless
     - Each output port is joined through a 1 nF bench capacitor.
     - stability bench, project row ``stability_op_shift`` (within 10 mV of the
       ac bench's fixture).
     - held: the shift prints as 0 mV at every corner (CI sign-off run of 2026-12-23, schematic)
   * - R7
     - The plan's fixed match values gave -8.2 dB at 1561 MHz at ff_cold.
     - risks a row
     - No fixed values. ``make size`` solves the match and keeps the worst S11
       over the capacitor and gm spreads at or below -10 dB.
     - the corner table of ``make size``, and ``s11`` at every corner.
     - held: S11 at most -11.38 dB over the corners; make size gives -11.0 dB worst over its 27 cases (CI sign-off run of 2026-12-23, schematic)
   * - R8
     - The corner pairing hid the 25 % lower load at ss_hot and the highest gain
       at ff_cold.
     - risks rows
     - ss_hot pairs low resistance and capacitance, ff_cold and ss_cold high.
     - the sign-off run at the four corners.
     - run at the four locked corners (CI sign-off run of 2026-12-23, schematic); the crossings are not run yet and are listed as pending
   * - R9
     - A fixed series resistance gave Q = 11.6 in the L2 band.
     - minor
     - Series and parallel losses chosen for Q = 15 at both band centres.
     - ``tests/test_coil.py`` (Q within 15 +/- 0.5 at 1217 and 1582 MHz).
     - held: tests/test_coil.py passes in pytest
   * - R10
     - The tank's peak impedance of about 60 ohm limits the notch at 1400 MHz
       to 4 to 6 dB, short of the 10 dB stretch row.
     - minor (stretch)
     - None. The row stays a stretch row and prints its figure.
     - ``notch`` from the ac bench at tt.
     - as expected: the notch is 2.31 dB at tt, a stretch row that is printed (CI sign-off run of 2026-12-23, schematic)

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 10 24 20 16

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - S1
     - One mirror diode set the same Vgs on M1 and M2. With M2 at 6 to 8 S/A,
       M1 ran at about 21 mS and M2 with M3 added 0.54 to F against 0.3, for an
       NF near 3.7 dB at tt and 5 dB at ss_hot.
     - blocks a row
     - M1 has its own diode, one finger of M1 at M1's current density, fed by a
       mirrored copy of IBIAS, and M2 has its own diode, one finger of M2. Each
       diode sits under a finger of M3 gated by VC, so its drain voltage is
       M1's (or M2's). In layout each diode is to sit in its device's array.
     - noise bench at tt and ss_hot, and the NF split of ``make size``.
     - fixed: M1 runs at 100 uA a finger (14 S/A in the tables) from its own diode. The noise bench gives F - 1 terms of 0.47 for M1 and 0.37 for M2 and M3 together at the L1 centre at tt, so NF in the L1 band is at most 3.52 dB, under the 5 dB row but over the split's 0.25 and 0.3 (CI sign-off run of 2026-12-23, schematic)

Review of the first circuit
---------------------------

The first whole circuit was read as at a design review, with two-tone
transients and operating points run on copies of its benches.

.. list-table::
   :header-rows: 1
   :widths: 4 26 10 24 20 16

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - F1
     - Two-tone IIP3 in RANGE=1 was -9.5 dBm at ss_hot in the L2 band, under
       -8 dBm, because M2's drain sat near triode and the loads never set the
       input devices' swing.
     - blocks a row
     - The block fits of ``make blocks`` named M2. In RANGE=1 a switch adds
       2 kohm under the VC replica, which lifts d1 and d2 by 0.13 to 0.22 V.
     - im3 bench (two tones of -25 dBm, 100 ns window, slope at -35 dBm),
       project rows ``tone_iip3_l2``, ``tone_iip3_l1`` and the two slope rows
       at every corner.
     - @F1@
   * - F2
     - NF had 0.36 dB left before extraction (4.64 dB at ss_cold, 4.61 dB at
       ss_hot), and make size solved S11 but not NF over the capacitor spread.
       The tank comment gave the wrong frequency.
     - risks a row
     - ``make size`` takes NF at the locked corners with their own passives
       and at both capacitor extremes at tt into its cost, prints NF beside
       S11 and holds hot devices with high capacitors under 4.8 dB. The tank
       comment gives the solved frequency.
     - noise bench at every corner, the corner table of ``make size``.
     - @F2@
   * - F3
     - The bias reference ran out of headroom at ss_cold. The copies carried
       80 to 90 uA and M1 ran at 2.64 to 2.69 mA.
     - risks rows
     - nfet reference at 64/2 um, pfet mirror at 480/1 um in weak inversion,
       each with a drain resistor that centres the copies' drain-voltage error.
     - bias bench (lna_bias on its own) with project row ``bias_copy``
       (at most 5 %) at every corner.
     - @F3@
   * - F4
     - The match's MIM bottom plates were never simulated (about 0.26 pF on
       each of nodes a and b), which took S11 at ss_hot to -9.1 dB.
     - risks a row
     - Each MIM of lna_match carries an estimate of its met3 plate from the
       kit's Magic figures. Cb's plate faces a, C2's faces b and Cex's faces
       S1, chosen by the worst NF of the re-solved match.
     - ac and noise benches at every corner, ``tests/test_sizing.py``.
     - @F4@
   * - F5
     - K alone passes a potentially unstable two-port (K = 1.25 with
       \|Delta\| = 2).
     - minor
     - A project row on \|Delta\| beside K.
     - stability bench, project row ``stability_delta`` (at most 1) at every
       corner.
     - @F5@
   * - F6
     - Rb2's noise was 0.066 of F - 1 at tt against 0.05 for the whole bias,
       and d2 had no wire load.
     - minor
     - ``make size`` prints Rb2's own term with the phase lead it buys, and
       Rb2 is 1.4 kohm. d2 carried an estimated wire load until the core was
       drawn, and now carries the extracted one.
     - noise bench's split and the balance bench without mismatch.
     - @F6@
   * - F7
     - ``make sim`` ignored RANGE and paired ff at 105 C with high passives,
       so the crossings could not be run.
     - minor
     - ``make sim`` passes RANGE to the single-range benches and takes
       PASSIVES, with corners of its own in crossings/lna.toml. ``make
       crossings`` runs the benches at the crossings.
     - ``make sim RANGE=1``, doc/crossings.rst.
     - @F7@

Review of the high-linearity boost
----------------------------------

The cascode boost of F1 added devices and a port to lna_bias, so the change
was reviewed again by reading the specification and the changed netlists, with
runs on a copy of the schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 26 10 24 20 16

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - B1
     - With Cc cut to 0.55 pF the phase without mismatch reached 4.94 degrees
       at ss_hot (L2, RANGE=1), over the project's 4 degrees.
     - risks a row
     - Rb2 was re-chosen with the new match (1.4 kohm) and Cc re-centred at
       0.52 pF on the extracted core.
     - balance bench without mismatch, project row ``balance_phase_nominal``.
     - @B1@
   * - B2
     - The bias row misses at 1.98 V and 105 C at every process (5.4 to
       7.2 %), because each diode's drain follows the other rail from its
       copies.
     - risks a row (crossings only)
     - Twice the length at the same W/L halves the error, at four times the
       mirror's area. Not done, because no locked corner combines 1.98 V with
       heat and M1's current moves gain by under 0.3 dB there.
     - bias bench at the crossings (doc/crossings.rst).
     - @B2@
   * - B3
     - NF in the L2 band reached 6.35 to 6.46 dB with hot devices and high
       passives (before the match was re-solved).
     - blocks a row at the crossings
     - ``make size`` holds that case under 4.8 dB in its cost.
     - noise bench at the crossings.
     - @B3@
   * - B4
     - Balance under mismatch gave 21 to 23 of 40 seeds with fast devices and
       low passives, where the nominal amplitude is -1.3 to -1.4 dB.
     - minor (crossings only)
     - None beyond the Cc re-centring. The binding mismatch row holds at
       ss_cold, and the case is listed.
     - the crossings, and the listed miss in signoff/pending.
     - @B4@

Also checked and found sound by the review of the boost: headroom of every
device at every process, supply and temperature in both ranges, a single
operating point of the bias loop from forced starts and a 1 us supply ramp,
VC settling within 135 ns of either RANGE edge, and the small-signal and
transient RANGE=1 gains agreeing at ff_cold.
