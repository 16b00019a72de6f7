Design notes
============

Each note keeps a failure met while the circuit was brought up and drawn, its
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

M2 near triode set IM3 in the high-linearity range
--------------------------------------------------

The two-tone bench gave an IIP3 of -9.50 dBm in the L2 band at ss_hot in
RANGE=1, under the project's -8 dBm row, and RANGE=1 bought only about 1 dB
over RANGE=0. Block fits, fifth-order fits over +/-50 mV from a script that
the model has since replaced, put each block's own IIP3 at +11.0 dBm for M1, -10.4 dBm for M2,
-5.1 dBm for M3 through d1 and +17.0 dBm for the load. M2 set IM3 in both bands
and both ranges, because its drain (M4's source) sat at 0.26 V, close to
triode, and the loads never set that swing.

In RANGE=1 a switch now opens under the VC replica and adds 2 kohm
(``xsw_boost`` and ``xrboost`` in lna_bias), which lifts d1 and d2 by 0.13 to
0.22 V. M2's third-order coefficient fell from -0.42 to -0.18 A/V3 at ss_hot and
the two-tone IIP3 there rose to -5.32 dBm. A lift of VC to VDD was tried first
and moved the amplitude balance by 1 dB at ff_cold, so the lift stops short.
These figures are from the schematic, one bench at one corner with
``signoff sim``. On the extracted core the worst RANGE=1 IIP3 is given in the
README.

Low-threshold pfet mirror
-------------------------

To lower the mirror's overdrive, pfet_01v8_lvt at 0.5 um was tried for the
pfet mirror. Its copies differed from the diode by up to 50 % with the drain
voltages of the circuit, because of channel-length modulation at that length.

The mirror is pfet_01v8 at 480/1 um in weak inversion, with 4.5 kohm (Rp) in
the diode's drain that places its drain voltage between those of the copies,
and the nfet reference is 64/2 um with 1.5 kohm (Rn). pgate is 0.457 V at
ss_cold and the worst copy is 4.4 % from IBIAS over the locked corners (bias
bench, schematic of lna_bias).

Mismatch yield lost to the boost
--------------------------------

With the cascode boost and Cc = 0.65 pF only 38 of 40 seeds met the balance
window at ss_cold. Cc went to 0.55 pF, which brought 40 of 40 back (schematic).

Noise-led match costs linearity
-------------------------------

With NF at the capacitor corners in the cost of ``make size``, the match moved
to Ct of about 0.85 pF and NF at ss_hot fell from 4.64 to 4.26 dB. The smaller
Ct raises the input network's voltage gain to M1's gate, so the RANGE=1 IIP3 at
ss_hot fell by about 1.2 dB (two-tone transients on copies of the bench,
schematic). The cascode boost leaves enough margin for this, so the match was
kept.

NF at hot devices with high capacitors
--------------------------------------

A crossing run of ff at 105 C and 1.62 V with high passives gave 6.6 dB of NF
at the top of the L2 band, over the 5 dB row. With the capacitors high the
L2-C2 tank moves down towards the band, and the heat adds to its loss and to
M1's noise. ``make size`` now holds NF at ss_hot devices with high capacitors
under 4.8 dB in its cost (model), without letting that case enter the locked
worst case. The simulated NF there fell from 4.88 to 4.48 dB on the schematic
(ss, 1.62 V, 105 C, high passives).

LVS cannot evaluate the netlist's functions
-------------------------------------------

The first LVS of the drawn core failed on every resistor and on Cc, because
the LVS could not evaluate the ``.func`` calls that turned a resistance or a
capacitance into a drawn length. ``make size`` now writes each drawn length and
Cc's side into netlist/sizes.spice as a number on the 0.01 um grid, and the
layout script reads the same numbers, so the schematic and the layout hold the
same devices.

Dummy fingers doubled the junction area
---------------------------------------

Dummy fingers at the ends of M1 and the cascode arrays, shorted to the device's
own nodes, made Magic give each dummy the node's whole diffusion area. S1 went
from 50 to 108 um2 and d1 from 58 to 118 um2, and the gain at ss_hot fell by
0.2 to 0.26 dB. Only M2's dummies, which sit on VSS, are kept.

Amplitude balance over the corners
----------------------------------

Without mismatch the amplitude balance on the extracted core runs from
-0.43 dB (ss_hot) to +0.74 dB (ss_cold) at Cc = 0.55 pF, a spread of 1.17 dB
that no single value of Cc can bring inside +/-0.5 dB. Most of it comes from
Cc being a MIM capacitor while Cg2 is gate oxide, so the divider Cc/(Cc + Cg2)
follows the MIM corner, and the rest from the temperature drift of
gm2/(gm3 + gmb3). Three changes were tried, each with the balance bench
without mismatch at the four locked corners:

1. Cc re-centred to 0.52 pF (extracted core): -0.59 to +0.61 dB, worst 0.61 dB.
   Kept, because it moves the worst amplitude from 0.74 to 0.61 dB and the
   worst phase stays at 3.7 degrees.
2. A 0.2 pF MIM shunt from g2 to VSS with Cc at 0.95 pF and Rb2 at 0.81 kohm,
   so that more of the divider is MIM (schematic only, because the shunt is not
   drawn): -0.47 to +0.52 dB, worst 0.52 dB, and 4.6 degrees at ss_hot in the
   L2 band. Not kept, because it adds a device and still misses.
3. VC raised through Rvc (3.6 and 4.0 kohm, Cc 0.52 and 0.49 pF, extracted
   core), which lowers M2's output conductance: spread 1.02 and 0.94 dB, worst
   0.78 and 0.76 dB. At 4.0 kohm the VC copy lost 7.0 % at ss_cold and the
   phase reached 4.09 degrees at ss_hot, so neither was kept.

The project row on amplitude balance without mismatch (0.5 dB) stays on the
pending list with its best figure. The binding mismatch row is met with 40 of
40 seeds.

NF over its budget on the extracted core
----------------------------------------

With lna_core extracted, the noise bench gave 4.35 dB at ss_hot in the L1 band
(CI run on a clean clone), over the architecture's 4.3 dB budget after
extraction, and ``make size`` predicted 4.34 dB. The match held S11 under
-10.5 dB over its 27 capacitor and gm cases, 0.5 dB inside the -10 dB it
checks, and that margin kept Ct at 0.862 pF. The solver's S11 target is now
-10.3 dB. Ct fell to 0.845 pF, and on the extracted core NF at ss_hot (L1) is
4.24 dB, S11 is at most -10.50 dB (ff_cold) and the RANGE=1 IIP3 at ss_hot in
the L2 band moved from -6.74 to -6.84 dBm (``signoff sim`` of the noise and ac
benches at the four corners, im3 at ss_hot). A target of -10.2 dB gave 4.21 dB
but -7.07 dBm, less than 1 dB above the -8 dBm row, and was not kept.

The mirror diode fault raises the model's IIP3
----------------------------------------------

The planned circuit fault, a mirror diode drawn with twice its fingers, was tried on the model
bench at ss_hot by adding a second diode finger to a copy of the extracted lna_core. With M1 at
half current the model's RANGE=1 IIP3 in L2 rose to -3.20 dBm, and with M2 at half current to
-1.97 dBm, because less gain ahead of M2, or less current through M2, lowers the IM3 that M2 sets.
Neither can fail a model row, so another slip must take its place. A strap that joins the boost
switch's drain stripe to its VSS strap, which keeps Rboost out of circuit in RANGE=1, was tried next
at ss_hot. d1 then stays at 0.28 V in RANGE=1, yet the model gives -6.17 dBm in L2, where the
two-tone bench of the first circuit's review gave -9.5 dBm without the boost. The model took M2's
gate and drain as separate polynomials and left out their cross term, which grows as M2 nears
triode (next note). With the cross terms in, the same strap gives -9.69 dBm in L2 at ss_hot
(the faults check of ``make signoff`` at a7f1389, 2026-12-23, on the patched, extracted core),
under the -8 dBm row, and it is the planted fault ``boost_strap``.

The model missed M2's cross term near triode
--------------------------------------------

The model first took each transistor as two one-dimensional polynomials, one in its gate voltage and
one in its drain voltage, from sweeps of one node at a time. Against the two-tone bench it read
0.35 to 0.71 dB high at tt, ss_cold and ff_cold, but 2.35 dB (L2) and 2.15 dB (L1) high at ss_hot in
RANGE=1 (CI run on a clean clone of 6903fc5, extracted core), where d2 sits nearest triode. The
terms in the product of gate and drain voltages were missing: at ss_hot in RANGE=1 M2's current
has 1.16e-2 A/V2 in vgs vds and 2.80e-2 A/V3 in vgs2 vds, against -9.93e-2 A/V3 in vgs3. Each
transistor is now one polynomial in its gate and drain voltages together, fitted over an 11 by 11
grid of +/-50 mV, and the cascodes take their gate and drain against d1 or d2 the same way. At
ss_hot in RANGE=1 the model now gives -6.47 dBm (L2) and -3.87 dBm (L1) against -6.84 and
-4.15 dBm on the transistors, gaps of +0.37 and +0.28 dB, and at the four corners in both ranges
the gaps lie within 0.81 dB (``make signoff`` at a7f1389, 2026-12-23, extracted core; doc/model.rst). Under the kit's HSPICE compatibility mode, which the sign-off sets, the
four grids take about 150 s a range at ss_hot, against 36 s without it.

Model gain against the circuit
------------------------------

The first model chain took M1, M2 and M3 from their DC polynomials and the node impedances from
the circuit's AC, and missed the circuit's gain at 1575.42 MHz by 1.40 dB at tt. M2's polynomial
had been swept with d2 free, so its DC slope already held M4's degeneration, which the chain then
counted again (1.22 dB once d2 was held). M1's drain current at RF also carries its gate and source
couplings into d1. The chain now takes M1 as a Norton source into d1 from a run of the core with d1
held, and its input admittance from the same run, which brought the error to 0.32 dB at tt.

Model OUTP low by M2's own loop
-------------------------------

With the gain error at 0.30 to 0.35 dB, the model's amplitude imbalance read 0.62 dB at tt and 1.28 dB
at ss_hot (RANGE=0), where the circuit's balance bench gives 0.04 and 0.59 dB, worst over both bands and ranges
(``make signoff`` at 55756d5, 2026-12-23, extracted core). The chain's d1, g2 and OUTN agreed with the circuit's AC to
0.01 dB, and OUTP alone was 0.69 to 0.72 dB low at both band centres and in both ranges. M2's own
current per volt at g2, from a deck run once at ss_hot with g2 driven and d2 held, had the
magnitude of its DC transconductance at 1580 MHz within 0.1 %, so the error lay in the output
transfer. A current put into d2 of the whole circuit lifts g2 through
M2's gate-drain capacitance, and M2 then takes part of that current back: the loop gain is about
0.08, in phase. The chain took M2's current from the actual g2 and then passed it through a transfer
that holds the same loop again. The chain now takes M2 as a Norton source into d2, from the held-d2
run, and divides the loop out of the transfer from d2. On the ss_hot run OUTP moved to within
0.03 dB of the circuit, the gain error fell from 0.35 to 0.01 dB, and the model's amplitude
imbalance became 0.58 dB (L2, RANGE=0) against the balance bench's 0.59 dB (``signoff sim`` of the
model bench, 2026-12-23, extracted core). The loop is 0.077 to 0.079 there, and the model prints it.
