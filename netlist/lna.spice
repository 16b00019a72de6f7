* Daula LNA

.include lna_match.spice
.include lna_core.spice

.subckt lna RFIN OUTP OUTN RANGE EN IBIAS VDD VSS
xmatch RFIN g1 s1 VSS lna_match
xcore g1 s1 OUTP OUTN RANGE EN IBIAS VDD VSS lna_core
.ends lna
