* Bias mirror

.param rb1=10k
.param rb2=1.4k
.param rvc=3.5k

.subckt lna_bias IBIAS G1 G2 VC VDD VSS

* reference
* Long devices, so the drain voltage of the copy barely moves its current. No cascode here,
* because a cascode gated by VC would give the loop through VC a second, dead operating point.
xd0 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1
+ ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
xn0 pgate IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1
+ ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}

* pfet mirror
* Long and wide, so a 0.15 V drop across each output still holds 100 uA at ss_cold
xp0 pgate pgate VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4
+ ad={2*5*0.29} as={3*5*0.29} pd={2*2*(5+0.29)} ps={3*2*(5+0.29)}
xp1 gate1 pgate VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4
+ ad={2*5*0.29} as={3*5*0.29} pd={2*2*(5+0.29)} ps={3*2*(5+0.29)}
xp2 gate2 pgate VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4
+ ad={2*5*0.29} as={3*5*0.29} pd={2*2*(5+0.29)} ps={3*2*(5+0.29)}
xp3 VC pgate VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4
+ ad={2*5*0.29} as={3*5*0.29} pd={2*2*(5+0.29)} ps={3*2*(5+0.29)}

* M1 diode
* One finger of M1 at M1's 100 uA, so M1 mirrors it 30:1 at its own gm/ID. A finger of M3 on
* top holds its drain where d1 sits, because at L = 0.15 um the drain voltage alone moves the
* current by a third.
xcas1 gate1 VC dd1 VSS sky130_fd_pr__nfet_01v8 w=1.55 l=0.15 nf=1
+ ad={1.55*0.29} as={1.55*0.29} pd={2*(1.55+0.29)} ps={2*(1.55+0.29)}
xd1 dd1 gate1 VSS VSS sky130_fd_pr__nfet_01v8 w={m1_wf} l={m1_l} nf=1
+ ad={m1_wf*0.29} as={m1_wf*0.29} pd={2*(m1_wf+0.29)} ps={2*(m1_wf+0.29)}
xcd1_1 gate1 VSS sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3
xrb1 gate1 G1 VSS sky130_fd_pr__res_high_po w=0.69 l={hipo_length(rb1, 0.69)}

* M2 diode
* One finger of M2 under a finger of M4, so M2 runs at its own gm/ID rather than M1's
xcas2 gate2 VC dd2 VSS sky130_fd_pr__nfet_01v8 w=1.55 l=0.15 nf=1
+ ad={1.55*0.29} as={1.55*0.29} pd={2*(1.55+0.29)} ps={2*(1.55+0.29)}
xd2 dd2 gate2 VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 nf=1
+ ad={4.0*0.29} as={4.0*0.29} pd={2*(4.0+0.29)} ps={2*(4.0+0.29)}
xcd2_1 gate2 VSS sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3
xcd2_2 gate2 VSS sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3

* Rb2 with Cc + Cg2 leads by about 5 degrees at 1582 MHz, which cancels most of half B's
* extra lag in both bands
xrb2 gate2 G2 VSS sky130_fd_pr__res_high_po w=0.69 l={hipo_length(rb2, 0.69)}

* cascode gate
* A finger of M3 over 3.5 kohm: the replica's source sits where M1's drain must, so d1 is
* about 0.35 V, with M3's body effect copied, which keeps M1 and M2 saturated at ss_hot.
xd3 VC VC vcs VSS sky130_fd_pr__nfet_01v8 w=1.55 l=0.15 nf=1
+ ad={1.55*0.29} as={1.55*0.29} pd={2*(1.55+0.29)} ps={2*(1.55+0.29)}
xrvc vcs VSS VSS sky130_fd_pr__res_high_po w=0.69 l={hipo_length(rvc, 0.69)}
xcvc_1 VC VSS sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3
xcvc_2 VC VSS sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3
xcvc_3 VC VSS sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3
xcvc_4 VC VSS sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3
.ends lna_bias
