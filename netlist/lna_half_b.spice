* LNA half B

.subckt lna_half_b G2 OUTP VC VSS

* balun device
* gm/ID near 8 S/A against M3's 6, so gm2 Cc / ((gm3 + gmb3)(Cc + Csh + Cg2)) reaches one at half
* A's current: one finger for each 100 uA of M1 (m2_nf), and one finger of it is the M2 diode in
* lna_bias. Its poly gate, contacted at both ends, is about 48.2 ohm/sq * 4.0 / (0.15 * 32 * 12) =
* 3.3 ohm, in series with g2's 2.0 pF (about 50 ohm at 1.6 GHz), so it is left out.
xm2 d2 G2 VSS VSS sky130_fd_pr__nfet_01v8 w={m2_nf*4.0} l=0.15 nf={m2_nf}
+ ad={floor((m2_nf+1)/2)*4.0*0.29} as={(floor(m2_nf/2)+1)*4.0*0.29}
+ pd={floor((m2_nf+1)/2)*2*(4.0+0.29)} ps={(floor(m2_nf/2)+1)*2*(4.0+0.29)}

* cascode, a copy of M3 (m3_nf)
xm4 OUTP VC d2 VSS sky130_fd_pr__nfet_01v8 w={m3_nf*1.55} l=0.15 nf={m3_nf}
+ ad={floor((m3_nf+1)/2)*1.55*0.29} as={(floor(m3_nf/2)+1)*1.55*0.29}
+ pd={floor((m3_nf+1)/2)*2*(1.55+0.29)} ps={(floor(m3_nf/2)+1)*2*(1.55+0.29)}
.ends lna_half_b
