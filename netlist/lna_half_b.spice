* LNA half B

.subckt lna_half_b G2 OUTP VC VSS

* balun device
* gm/ID near 8 S/A against M3's 6, so gm2 Cc / ((gm3 + gmb3)(Cc + Cg2)) reaches one at about
* half A's current. One finger of it is the M2 diode in lna_bias.
xm2 d2 G2 VSS VSS sky130_fd_pr__nfet_01v8 w={30*4.0} l=0.15 nf=30
+ ad={15*4.0*0.29} as={16*4.0*0.29} pd={15*2*(4.0+0.29)} ps={16*2*(4.0+0.29)}

* cascode, a copy of M3
xm4 OUTP VC d2 VSS sky130_fd_pr__nfet_01v8 w={30*1.55} l=0.15 nf=30
+ ad={15*1.55*0.29} as={16*1.55*0.29} pd={15*2*(1.55+0.29)} ps={16*2*(1.55+0.29)}
.ends lna_half_b
