* LNA half A

.subckt lna_half_a G1 S1 D1 OUTN VC VSS

* input device
* Fingers of 4.8 um at 50 uA (gm/ID 14 S/A), 64 of them, give gm1 near 47 mS at tt. Short
* fingers keep the poly gate near 2 ohm (m1_rg in lna), and the 0.2 mA over 30 fingers of 100 uA
* buys NF at ss_hot within the supply row. Its diode in lna_bias is two of these fingers.
xm1 D1 G1 S1 VSS sky130_fd_pr__nfet_01v8 w={m1_wf*m1_nf} l={m1_l} nf={m1_nf}
+ ad={floor((m1_nf+1)/2)*m1_wf*0.29} as={(floor(m1_nf/2)+1)*m1_wf*0.29}
+ pd={floor((m1_nf+1)/2)*2*(m1_wf+0.29)} ps={(floor(m1_nf/2)+1)*2*(m1_wf+0.29)}

* cascode
* Low gm/ID (about 6 S/A), so that its noise through d1, Cc and M2 stays small and
* gm2/(gm3+gmb3) leaves room for Cc. Same finger as M4 and the diode cascodes in lna_bias, one for
* each 100 uA of M1 (m3_nf).
xm3 OUTN VC D1 VSS sky130_fd_pr__nfet_01v8 w={m3_nf*1.55} l=0.15 nf={m3_nf}
+ ad={floor((m3_nf+1)/2)*1.55*0.29} as={(floor(m3_nf/2)+1)*1.55*0.29}
+ pd={floor((m3_nf+1)/2)*2*(1.55+0.29)} ps={(floor(m3_nf/2)+1)*2*(1.55+0.29)}
.ends lna_half_a
