* Daula LNA

.include lna_match.spice
.include lna_core.spice

.subckt lna RFIN OUTP OUTN RANGE EN IBIAS VDD VSS
xmatch RFIN g1 s1 VSS lna_match

* M1's gate poly and contacts
* The core's extraction holds capacitance only, so M1's gate resistance is estimated here, where
* every bench simulates it. m1_rg = 48.2 ohm/sq * m1_wf / (m1_l * m1_nf * 12) + 161.3 ohm / m1_nf,
* with each finger contacted at both ends (the distributed gate counts a twelfth of its squares, a
* third at one end) and one gate contact a finger in parallel (licon and mcon, 152 and 9.3 ohm in
* Magic's sky130A.tech). Cex stays on the match's side.
rg1 g1 gate1 {m1_rg}

xcore gate1 s1 OUTP OUTN RANGE EN IBIAS VDD VSS lna_core
.ends lna
