* LNA half A

.subckt lna_half_a G1 S1 D1 OUTN VC VSS

* input device
* 30 fingers of 100 uA at gm/ID 14 S/A give gm1 near 40 mS, which keeps the M2 and M3 noise
* terms under 0.3 of F at Ct = 1.2 pF. Its diode in lna_bias is one of these fingers.
xm1 D1 G1 S1 VSS sky130_fd_pr__nfet_01v8 w={m1_wf*m1_nf} l={m1_l} nf={m1_nf}
+ ad={floor((m1_nf+1)/2)*m1_wf*0.29} as={(floor(m1_nf/2)+1)*m1_wf*0.29}
+ pd={floor((m1_nf+1)/2)*2*(m1_wf+0.29)} ps={(floor(m1_nf/2)+1)*2*(m1_wf+0.29)}

* cascode
* Low gm/ID (about 6 S/A), so that its noise through d1, Cc and M2 stays small and
* gm2/(gm3+gmb3) leaves room for Cc. Same finger as M4 and the diode cascodes in lna_bias.
xm3 OUTN VC D1 VSS sky130_fd_pr__nfet_01v8 w={30*1.55} l=0.15 nf=30
+ ad={15*1.55*0.29} as={16*1.55*0.29} pd={15*2*(1.55+0.29)} ps={16*2*(1.55+0.29)}
.ends lna_half_a
