Design notes
============

Each note keeps a failure met while the first circuit was brought up, its
cause and its fix. Figures are from the schematic, run with ``signoff sim`` on
one bench at one corner unless a note says otherwise.

Mirror current lost to the drain voltage
----------------------------------------

M1 ran at 1.95 mA instead of 3.0 mA at tt, and M2 was short by the same
share. The diode's drain sits at its gate voltage (0.75 V) while M1's drain
sits at d1 (0.28 V), and at L = 0.15 um that difference alone moves the current
by a third.

Each diode now sits under a finger of M3 whose gate is VC, so its drain is held
where d1 (or M2's drain) sits. M1 then ran at 3.16 mA and M2 at 3.30 mA.

Range switch too weak
---------------------

The first switch (pfet_01v8, 60 um) left a range step of only 4.4 dB, because
its on-resistance was about 57 ohm against Rb = 100 ohm. The low-threshold pfet
would switch harder, but its least length is 0.35 um.

The switch is now 160 um of pfet_01v8 and Ra is 40 ohm against Rb = 100 ohm.
The step is 7.2 to 7.4 dB at tt and 6.3 to 6.5 dB at ss_hot, where the switch is
weakest.

Dead operating point of the bias
--------------------------------

Three of 40 mismatch seeds at tt gave an amplifier about 40 dB down. The copy
of IBIAS that fed the pfet mirror was cascoded by a device gated by VC, and VC
came from that same pfet mirror. With VC at 0 V no current flows in the loop,
and the operating point can settle there.

The pfet mirror is now fed from a long-channel reference (L = 1 um) with no
cascode, so VC no longer gates its own supply. All 40 seeds then passed at tt
and at ss_cold.

M2 at the edge of saturation at ss_hot
--------------------------------------

Without mismatch, OUTP was 2 dB below OUTN at ss_hot. The cascode gate put d1
at 0.20 V there, which left M2 with 0.18 V across it against a saturation
voltage of 0.17 V.

The resistor under the VC replica went from 2.5 to 3.5 kohm, so d1 and M2's
drain sit near 0.35 V.

Balance product short with the tables' widths
---------------------------------------------

M2 sized at 8 S/A from the tables (taken at Vds = 0.6 V) ran at about 6.5 S/A
in the circuit, where its drain is near 0.3 V, and OUTP was 2.5 dB low. M2's
finger went from 2.45 to 4.0 um, and Cc was set by the balance bench to
0.65 pF with Rb2 at 1.3 kohm. The result at tt is 0.35 dB and 3.2 degrees
without mismatch.

Still open
----------

These were seen in the CI sign-off run of 2026-12-23 (schematic) and are on the
pending list or inside their limits with little margin.

* Without mismatch the balance drifts to 0.77 dB at ss_cold, 0.78 dB at ss_hot
  and 0.57 dB at ff_cold, and to 4.04 degrees at ss_hot. The two ranges also
  differ by about 0.6 dB at every corner, because half A's output resistance
  is lower than half B's (M3's source sees d1, which Cc loads).
* NF at the top of the L2 band is 4.64 dB at ss_cold. With the capacitors
  high, the L2-C2 tank moves down towards 1.26 GHz and its loss adds noise at
  1227.6 MHz. At ss_hot the tank moves up and NF at 1561 MHz is 4.61 dB.
