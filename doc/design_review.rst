Design review
=============

The plan was reviewed twice before design work, by reading and hand arithmetic
only. Each finding below is kept with the case that showed it, its severity, the
fix carried by the circuit and the test or run that covers it. The status column
says what the last run of that test showed, and names the run. Where it names
the CI run on a clean clone of 2026-12-23, the figures are that run's sign-off of
the LNA, with lna_core extracted from its layout and lna_match as SPICE.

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
     - held: 8.02 to 8.40 dB at tt, 7.09 to 8.63 dB over the four corners (CI run on a clean clone of 2026-12-23, lna_core extracted)
   * - R2
     - At equal current density half B needs 4.2 to 4.9 mA to balance, because
       gmb3 adds 20 to 30 % to gm3. Balance failed on every seed, or the supply
       current passed 8 mA.
     - blocks a row
     - M2 and M3 run at low gm/ID with M2's a little above M3's, so the balance
       product is one at about equal currents. ``make size`` prints the product.
     - balance bench without mismatch, project rows ``balance_amp_nominal`` and
       ``balance_phase_nominal``, and the supply bench.
     - held at tt (0.04 dB) and ff_cold (0.14 dB), supply 6.87 mA at tt. Open at ss_cold (0.61 dB) and ss_hot (0.59 dB) after three recorded attempts (design notes, amplitude balance over the corners), listed as pending (CI run on a clean clone of 2026-12-23, lna_core extracted)
   * - R3
     - The noise split left out M3 and understated M2 and the coils. NF reached
       4 to 4.8 dB at tt and 5 to 7 dB at ss_hot with Ct = 1.8 pF.
     - blocks a row
     - M2, M3 and M4 at low gm/ID, Ct of 1.2 to 1.5 pF, and the split kept as
       F - 1 terms, which ``make size`` prints at tt and ss_hot.
     - noise bench at every corner with the largest device contributions, and
       the split of ``make size``.
     - held for the 5 dB row: NF 2.63 and 2.99 dB at tt, at most 4.24 dB over the corners (ss_hot, L1). The split of ``make size`` in the same run (calibrated model) is over budget at 1602 MHz at tt in three terms, with coils at 0.28 against 0.2, M1 at 0.28 against 0.25 and the bias at 0.095 against 0.05. M2 and M3 give 0.27 against 0.3 and the loads 0.09 against 0.1 (CI run on a clean clone of 2026-12-23, lna_core extracted)
   * - R4
     - Half B has one pole more than half A (M4's source), about 5 to 7 degrees
       of lag at 1.6 GHz.
     - risks a row
     - Rb2 with Cc + Cg2 gives a phase lead that cancels the lag at the L1
       centre and halves it in the L2 band. M3 and M4 are the same device with
       the same load, so no dummy was needed on OUTN.
     - balance bench without mismatch at ss_hot and ff_cold.
     - held: 3.00, 3.29, 3.73 and 2.99 degrees at tt, ss_cold, ss_hot and ff_cold (CI run on a clean clone of 2026-12-23, lna_core extracted). At six of the eight crossings (doc/crossings.rst) the phase reaches 4.35 to 5.75 degrees, listed as pending
   * - R5
     - A model IIP3 from M1 alone misses M2's third-order term, and RANGE moves
       neither gate swing.
     - risks rows
     - The model (daula/model.py) takes M1, M3, M2 and M4, each as one polynomial in its gate and
       drain voltages, and both loads with their switches in each range, on the extracted core.
       The planned fault, the mirror diode with twice its fingers, raises the model's IIP3
       (design notes), so the planted fault kept Rboost out of circuit in RANGE=1, at first by
       the boost switch's drain strapped to VSS and in the redrawn core by its gate taken to EN.
       With the bleed the boost no longer sets the row, and the fault drops the VC diode's
       source to VSS.
     - model bench at every corner (rows ``iip3_l2``, ``iip3_l1`` and ``model_gain``), the
       agreement table of doc/model.rst (``make model``), and the fault ``vc_diode_source``.
     - fixed: the model's IIP3 lies within 0.81 dB of the two-tone bench at the four corners in
       both ranges (largest gap +0.81 dB at tt, RANGE=0, L2; RANGE=1 gaps -0.37 to +0.37 dB), and
       names M2 as the device that sets IM3 throughout (``make signoff`` at a7f1389, 2026-12-23,
       lna_core extracted). The fault run fails ``iip3_l2`` at ss_hot with -9.69 dBm, and
       ``boost_gate`` with -9.26 dBm on the redrawn core. On the core drawn for the bleed
       ``boost_gate`` gives -5.86 dBm and is not caught, and ``vc_diode_source`` gives
       -8.39 dBm (design notes)
   * - R6
     - DC-coupled 50 ohm output ports crushed the operating point of the
       stability bench.
     - makes a row meaningless
     - Each output port is joined through a 1 nF bench capacitor.
     - stability bench, project row ``stability_op_shift`` (within 10 mV of the
       ac bench's fixture).
     - held: the shift is under 0.001 mV at every corner (CI run on a clean clone of 2026-12-23, lna_core extracted)
   * - R7
     - The plan's fixed match values gave -8.2 dB at 1561 MHz at ff_cold.
     - risks a row
     - No fixed values. ``make size`` solves the match and keeps the worst S11
       over the capacitor and gm spreads at or below -10 dB.
     - the corner table of ``make size``, and ``s11`` at every corner.
     - held: S11 at most -10.50 dB over the corners (ff_cold), and ``make size`` gives -10.24 dB worst over its 27 cases (CI run on a clean clone of 2026-12-23, lna_core extracted)
   * - R8
     - The corner pairing hid the 25 % lower load at ss_hot and the highest gain
       at ff_cold.
     - risks rows
     - ss_hot pairs low resistance and capacitance, ff_cold and ss_cold high.
     - the sign-off run at the four corners.
     - run at the four locked corners (CI run on a clean clone of 2026-12-23, lna_core extracted) and at the eight crossings with ``make crossings`` (doc/crossings.rst, outside CI, 2026-12-23), where every row of the specification is met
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
     - as expected: the notch is 3.57 dB at tt, a stretch row that is printed (CI run on a clean clone of 2026-12-23, lna_core extracted)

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
     - fixed: M1 runs at 100 uA a finger (14 S/A in the tables) from its own diode, and NF in the L1 band is at most 2.99 dB at tt and 4.24 dB at ss_hot. The split of ``make size`` at 1602 MHz at tt gives M1 0.28 (budget 0.25) and M2 with M3 0.27 (budget 0.3) (CI run on a clean clone of 2026-12-23, lna_core extracted)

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
     - Block fits (a script since replaced by the model) named M2. In RANGE=1 a switch adds
       2 kohm under the VC replica, which lifts d1 and d2 by 0.13 to 0.22 V.
     - im3 bench (two tones of -25 dBm, 100 ns window, slope at -35 dBm),
       project rows ``tone_iip3_l2``, ``tone_iip3_l1`` and the two slope rows
       at every corner.
     - fixed: RANGE=1 IIP3 in L2 -3.95, -4.35, -6.84 and -3.97 dBm at tt, ss_cold, ss_hot and ff_cold, in L1 -1.99, -3.06, -4.15 and -2.64 dBm, so at least 1.16 dB above -8 dBm, with IM3 slopes of 2.93 to 3.02 (CI run on a clean clone of 2026-12-23, lna_core extracted). At the crossings the least is -5.51 dBm
   * - F2
     - NF had 0.36 dB left before extraction (4.64 dB at ss_cold, 4.61 dB at
       ss_hot), and make size solved S11 but not NF over the capacitor spread.
       The tank comment gave the wrong frequency.
     - risks a row
     - ``make size`` takes NF at the locked corners with their own passives
       and at both capacitor extremes at tt into its cost, prints NF beside
       S11 and holds hot devices with high capacitors under 4.8 dB. The tank
       comment says that ``make size`` places the tank and prints where.
     - noise bench at every corner, the corner table of ``make size``.
     - fixed: NF at most 4.24 dB (ss_hot, L1) on the extraction, under the 4.3 dB budget, after the match's S11 target moved from -10.5 to -10.3 dB (design notes, NF over its budget on the extracted core). S11 is at most -10.50 dB against the -9 dB budget (CI run on a clean clone of 2026-12-23, lna_core extracted). Hot devices with high passives give 4.60 dB at the crossings. The tank comment in lna_match says that ``make size`` places the tank, and the generated sizes give 1359 MHz at nominal
   * - F3
     - The bias reference ran out of headroom at ss_cold. The copies carried
       80 to 90 uA and M1 ran at 2.64 to 2.69 mA.
     - risks rows
     - nfet reference at 64/2 um, pfet mirror at 480/1 um in weak inversion,
       each with a drain resistor that centres the copies' drain-voltage error.
     - bias bench (lna_bias on its own) with project row ``bias_copy``
       (at most 5 %) at every corner.
     - fixed at the locked corners: every copy within 2.02 to 4.39 % of IBIAS (bias bench, lna_bias alone as SPICE, in the CI run on a clean clone of 2026-12-23), and 2.40 to 4.14 % at the crossings. At 1.98 V and 105 C the review of the boost found 5.4 to 7.2 % (B2), listed
   * - F4
     - The match's MIM bottom plates were never simulated (about 0.26 pF on
       each of nodes a and b), which took S11 at ss_hot to -9.1 dB.
     - risks a row
     - Each MIM of lna_match carries an estimate of its met3 plate from the
       kit's Magic figures. Cb's plate faces a, C2's faces b and Cex's faces
       S1, chosen by the worst NF of the re-solved match.
     - ac and noise benches at every corner, ``tests/test_sizing.py``.
     - fixed: the plates are in lna_match and in the cost of ``make size``, and tests/test_sizing.py passes (66 of 66 tests in the same run). S11 is at most -10.50 dB at the corners (CI run on a clean clone of 2026-12-23, lna_core extracted)
   * - F5
     - K alone passes a potentially unstable two-port (K = 1.25 with
       \|Delta\| = 2).
     - minor
     - A project row on \|Delta\| beside K.
     - stability bench, project row ``stability_delta`` (at most 1) at every
       corner.
     - fixed: \|Delta\| at most 0.58 (ff_cold) with K at least 12.6 at every corner (CI run on a clean clone of 2026-12-23, lna_core extracted), and at most 0.58 at the crossings
   * - F6
     - Rb2's noise was 0.066 of F - 1 at tt against 0.05 for the whole bias,
       and d2 had no wire load.
     - minor
     - ``make size`` prints Rb2's own term with the phase lead it buys, and
       Rb2 is 1.4 kohm. d2 carried an estimated wire load until the core was
       drawn, and now carries the extracted one.
     - noise bench's split and the balance bench without mismatch.
     - partly fixed: Rb2's term is printed with its lead (0.059 of F - 1 at tt, 0.092 at ss_hot, worst over both bands) and Rb2 stays at 1.4 kohm for the phase. The bias as a whole gives 0.095 at 1602 MHz at tt against its 0.05 budget, which is a budget of the plan and no row. d2 carries its extracted load (CI run on a clean clone of 2026-12-23, lna_core extracted)
   * - F7
     - ``make sim`` ignored RANGE and paired ff at 105 C with high passives,
       so the crossings could not be run.
     - minor
     - ``make sim`` passes RANGE to the single-range benches and takes
       PASSIVES, with corners of its own in crossings/lna.toml. ``make
       crossings`` runs the benches at the crossings.
     - ``make sim RANGE=1``, doc/crossings.rst.
     - fixed: ``make sim`` passes RANGE, ``make crossings`` ran all eight crossings and wrote doc/crossings.rst (2026-12-23, 0 of 8 runs failed)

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
     - fixed: at most 3.73 degrees (ss_hot) without mismatch at the four corners (CI run on a clean clone of 2026-12-23, lna_core extracted)
   * - B2
     - The bias row misses at 1.98 V and 105 C at every process (5.4 to
       7.2 %), because each diode's drain follows the other rail from its
       copies.
     - risks a row (crossings only)
     - Twice the length at the same W/L halves the error, at four times the
       mirror's area. Not done, because no locked corner combines 1.98 V with
       heat and M1's current moves gain by under 0.3 dB there.
     - bias bench at the crossings (doc/crossings.rst).
     - listed in signoff/pending: no crossing that was run combines 1.98 V with 105 C, and the bias bench gives at most 4.14 % at the eight crossings that were run (doc/crossings.rst)
   * - B3
     - NF in the L2 band reached 6.35 to 6.46 dB with hot devices and high
       passives (before the match was re-solved).
     - blocks a row at the crossings
     - ``make size`` holds that case under 4.8 dB in its cost.
     - noise bench at the crossings.
     - fixed: NF at most 4.60 dB at the crossings (L2, ff at 105 C and 1.62 V with high passives), and 4.31 dB in the L1 band with the same devices and low passives (doc/crossings.rst)
   * - B4
     - Balance under mismatch gave 21 to 23 of 40 seeds with fast devices and
       low passives, where the nominal amplitude is -1.3 to -1.4 dB.
     - minor (crossings only)
     - None beyond the Cc re-centring. The binding mismatch row holds at
       ss_cold, and the case is listed.
     - the crossings, and the listed miss in signoff/pending.
     - listed in signoff/pending: the crossings were run without mismatch, so this case was not run again. The mismatch row at ss_cold gives 40 of 40 seeds (worst 1.01 dB and 4.23 degrees) in the CI run on a clean clone of 2026-12-23. With the MIM shunt on g2 the case gives 20 of 40 seeds and -1.50 dB without mismatch (schematic, balance bench at ff_low at 884a816), because the rest of the error follows the resistor corner (design notes, balance at ff with low passives)

Also checked and found sound by the review of the boost: headroom of every
device at every process, supply and temperature in both ranges, a single
operating point of the bias loop from forced starts and a 1 us supply ramp,
VC settling within 135 ns of either RANGE edge, and the small-signal and
transient RANGE=1 gains agreeing at ff_cold.

Review of the drawn core and the model
--------------------------------------

The landing that drew lna_core and added the model was reviewed with runs on
copies of its benches. The rows below are those that the bias carries. The
others of that review (G2, G3, G4 and G6) are covered elsewhere.

.. list-table::
   :header-rows: 1
   :widths: 4 26 10 24 20 16

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - G1
     - d1 and d2 sat at about IBIAS times Rvc, so with 80 uA at ss_hot M2 neared
       triode and the nominal amplitude balance reached 1.44 dB (extracted).
     - blocks product use
     - VC from a wide-swing replica: a finger of M2 at gate2 in triode under a
       narrowed cascode diode, so d1 and d2 keep about 0.1 V over M2's
       saturation voltage at any IBIAS.
     - bias bench with project rows ``bias_headroom`` and
       ``bias_headroom_ibias`` (80 and 120 uA), ``bias_copy_ibias``, and the
       balance and im3 benches at 80 and 120 uA.
     - fixed on the schematic: M2 keeps 76 to 146 mV in RANGE=0 over the four
       corners and 80 to 120 uA, the balance at ss_hot with 80 uA is 0.74 dB and
       40 of 40 seeds pass there (design notes, cascode gate from a wide-swing
       replica). Balance still moves about 1 dB from 80 to 120 uA through the
       halves' gm, and the rows at 80 and 120 uA for gain, NF, S11, IIP3 and
       balance are not yet in the sign-off. Not yet run on the extracted core
   * - G5
     - With IBIAS removed the amplifier stayed half biased, and there was no
       power-down.
     - missing mode
     - An input EN: EN=0 lifts the pfet mirror's gate to VDD, opens a switch in
       the nfet copy's drain and clamps VC, gate1 and gate2 to VSS.
     - off and turnon benches, project rows ``off_current`` (at most 1 uA) and
       ``turn_on`` (within 0.5 dB 5 us after EN rises).
     - fixed on the schematic: at most 7.3 nA from VDD at the locked corners
       and 0.20 uA at the crossings, and a gain error under 0.001 dB at 5 us
       (design notes, enable). Not yet run on the extracted core

Review of the plan beyond the specification
-------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 10 24 20 16

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - H3
     - With EN=0 and IBIAS still sunk, xn0 would pull a copy of IBIAS from VDD
       through the held-high pfet gate, about 120 uA.
     - blocks a row of the plan
     - A 64/0.15 um nfet driven by EN in series with xn0's drain.
     - off bench at every corner with IBIAS at 120 uA, and ``bias_copy_ibias``.
     - fixed on the schematic: the switch drops 2 to 11 mV at 120 uA and the
       copies stay within 4.51 % of IBIAS at the locked corners
