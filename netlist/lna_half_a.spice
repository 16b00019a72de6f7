* LNA half A

.subckt lna_half_a G1 S1 D1 OUTN VC VSS

* input device
* Fingers of 4.8 um at 50 uA (gm/ID 14 S/A), 68 of them, give gm1 near 50 mS at tt. Short
* fingers keep the poly gate near 2 ohm (m1_rg in lna), and the extra current buys NF at ss_hot
* within the supply row. Its diode in lna_bias is two of these fingers.
xm1 D1 G1 S1 VSS sky130_fd_pr__nfet_01v8 w={m1_wf*m1_nf} l={m1_l} nf={m1_nf}
+ ad={floor((m1_nf+1)/2)*m1_wf*0.29} as={(floor(m1_nf/2)+1)*m1_wf*0.29}
+ pd={floor((m1_nf+1)/2)*2*(m1_wf+0.29)} ps={(floor(m1_nf/2)+1)*2*(m1_wf+0.29)}

* cascode
* One finger for each 100 uA of M1 (m3_nf), of m3_wf at m3_l. With the bleed in lna_core it runs
* at M2's gm/ID, so its gm follows IBIAS and the corners as M2's does. At 0.15 um its gds against
* the RANGE=0 load held its current gain flat with IBIAS. The diode cascode over M1's diode is one
* such finger.
xm3 OUTN VC D1 VSS sky130_fd_pr__nfet_01v8 w={m3_nf*m3_wf} l={m3_l} nf={m3_nf}
+ ad={floor((m3_nf+1)/2)*m3_wf*0.29} as={(floor(m3_nf/2)+1)*m3_wf*0.29}
+ pd={floor((m3_nf+1)/2)*2*(m3_wf+0.29)} ps={(floor(m3_nf/2)+1)*2*(m3_wf+0.29)}
.ends lna_half_a
