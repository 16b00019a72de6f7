* LNA half B

.subckt lna_half_b G2 OUTP VC VSS

* balun device
* One finger of m2_wf for each 100 uA of M1 (m2_nf), so half B carries M1's current and M2 runs
* at M3's gm/ID, which carries gm2 Cc / ((gm3 + gmb3)(Cc + Cg2)) to one with the bleed. One finger
* of it is the M2 diode in lna_bias. Its gate, poly contacted at both ends and one contact a
* finger, comes to about 8 ohm against M2's own gate capacitance of about 0.15 pF, under a degree
* at 1.6 GHz, so it is left out.
xm2 d2 G2 VSS VSS sky130_fd_pr__nfet_01v8 w={m2_nf*m2_wf} l=0.15 nf={m2_nf}
+ ad={floor((m2_nf+1)/2)*m2_wf*0.29} as={(floor(m2_nf/2)+1)*m2_wf*0.29}
+ pd={floor((m2_nf+1)/2)*2*(m2_wf+0.29)} ps={(floor(m2_nf/2)+1)*2*(m2_wf+0.29)}

* cascode
* M3's count and length with wider fingers (m4_wf). Its lower Vgs lifts d2 about 50 mV over d1,
* and its larger input conductance takes more of M2's current from M2's own gds. The dummy in
* lna_core matches the extra width on OUTN.
xm4 OUTP VC d2 VSS sky130_fd_pr__nfet_01v8 w={m3_nf*m4_wf} l={m3_l} nf={m3_nf}
+ ad={floor((m3_nf+1)/2)*m4_wf*0.29} as={(floor(m3_nf/2)+1)*m4_wf*0.29}
+ pd={floor((m3_nf+1)/2)*2*(m4_wf+0.29)} ps={(floor(m3_nf/2)+1)*2*(m4_wf+0.29)}
.ends lna_half_b
