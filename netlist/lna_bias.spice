* Bias mirror

.param rb1=20k
.param rb2=500
.param rboost=1.5k
.param rdrain_n=1.5k
.param rdrain_p=4.5k

.subckt lna_bias IBIAS G1 G2 VC RANGE_B EN EN_B VDD VSS

* reference
* Wide and long, so the pair runs at low overdrive and keeps pgate high at ss_cold. No cascode
* here, because a cascode gated by VC would give the loop through VC a second, dead operating
* point. Rn lowers the diode's drain toward pgate, which halves the drain-voltage error of the copy.
xrn IBIAS nref VSS sky130_fd_pr__res_high_po w=0.69 l={rdrain_n_l}
xd0 nref IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=2 nf=16
+ ad={8*4*0.29} as={9*4*0.29} pd={8*2*(4+0.29)} ps={9*2*(4+0.29)}
xn0 ndrain IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=2 nf=16
+ ad={8*4*0.29} as={9*4*0.29} pd={8*2*(4+0.29)} ps={9*2*(4+0.29)}

* copy switch
* xn0 shares the reference's gate, so with EN=0 it would still pull a copy of IBIAS from VDD.
* Wide, so it drops only millivolts at 120 uA and the copy keeps its drain voltage.
xen pgate EN ndrain VSS sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=16
+ ad={8*4*0.29} as={9*4*0.29} pd={8*2*(4+0.29)} ps={9*2*(4+0.29)}

* pfet mirror
* Near weak inversion, so the diode needs about 1.16 V at ss_cold and the VC copy keeps its
* saturation voltage with VC up to about 1.5 V. Rp drops the diode's drain by 0.45 V to the
* middle of the copies' drain voltages, which splits the channel-length error between them.
xrp pdrain pgate VSS sky130_fd_pr__res_high_po w=0.69 l={rdrain_p_l}
xp0 pdrain pgate VDD VDD sky130_fd_pr__pfet_01v8 w=480 l=1 nf=96
+ ad={48*5*0.29} as={49*5*0.29} pd={48*2*(5+0.29)} ps={49*2*(5+0.29)}
xp1 gate1 pgate VDD VDD sky130_fd_pr__pfet_01v8 w=480 l=1 nf=96
+ ad={48*5*0.29} as={49*5*0.29} pd={48*2*(5+0.29)} ps={49*2*(5+0.29)}
xp2 gate2 pgate VDD VDD sky130_fd_pr__pfet_01v8 w=480 l=1 nf=96
+ ad={48*5*0.29} as={49*5*0.29} pd={48*2*(5+0.29)} ps={49*2*(5+0.29)}
xp3 VC pgate VDD VDD sky130_fd_pr__pfet_01v8 w=480 l=1 nf=96
+ ad={48*5*0.29} as={49*5*0.29} pd={48*2*(5+0.29)} ps={49*2*(5+0.29)}

* mirror off
* EN=0 lifts pgate to VDD, which turns every copy off
xpoff pgate EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}

* M1 diode
* Fingers of M1 sharing 100 uA at M1's own current a finger, so M1 mirrors it at its own gm/ID
* (m1_diode_nf in sizes.spice). A finger of M3 on top holds its drain where d1 sits, because at
* L = 0.15 um the drain voltage alone moves the current by a third.
xcas1 gate1 VC dd1 VSS sky130_fd_pr__nfet_01v8 w={m3_wf} l={m3_l} nf=1
+ ad={m3_wf*0.29} as={m3_wf*0.29} pd={2*(m3_wf+0.29)} ps={2*(m3_wf+0.29)}
xd1 dd1 gate1 VSS VSS sky130_fd_pr__nfet_01v8 w={m1_wf*m1_diode_nf} l={m1_l} nf={m1_diode_nf}
+ ad={floor((m1_diode_nf+1)/2)*m1_wf*0.29} as={(floor(m1_diode_nf/2)+1)*m1_wf*0.29}
+ pd={floor((m1_diode_nf+1)/2)*2*(m1_wf+0.29)} ps={(floor(m1_diode_nf/2)+1)*2*(m1_wf+0.29)}
xcd1_1 gate1 VSS sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3
* Rb1 at 20 kohm halves its noise against 10 kohm. With Cb it sets G1's settling at turn-on, about
* 0.45 us a time constant.
xrb1 gate1 G1 VSS sky130_fd_pr__res_high_po w=0.69 l={rb1_l}

* M2 diode
* One finger of M2 under a finger of M4, so M2 runs at its own gm/ID rather than M1's
xcas2 gate2 VC dd2 VSS sky130_fd_pr__nfet_01v8 w={m4_wf} l={m3_l} nf=1
+ ad={m4_wf*0.29} as={m4_wf*0.29} pd={2*(m4_wf+0.29)} ps={2*(m4_wf+0.29)}
xd2 dd2 gate2 VSS VSS sky130_fd_pr__nfet_01v8 w={m2_wf} l=0.15 nf=1
+ ad={m2_wf*0.29} as={m2_wf*0.29} pd={2*(m2_wf+0.29)} ps={2*(m2_wf+0.29)}
xcd2_1 gate2 VSS sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3
xcd2_2 gate2 VSS sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3

* Rb2 with Cc + Cg2 leads by about 4 degrees at 1582 MHz, which cancels most of half B's extra
* lag in both bands. It takes the load unit's width, so the body rather than the head contact sets
* most of its 500 ohm. At 0.69 um the heads alone come to about 410 ohm.
xrb2 gate2 G2 VSS sky130_fd_pr__res_high_po w=5.73 l={rb2_l}

* cascode gate
* A finger of M2 at gate2, 5.36 um against M2's 3.3 um (a ratio of 1.625), carries
* IBIAS at about 60 % of its own saturation current, so it sits in triode and its drain voltage
* follows M2's saturation voltage over IBIAS and the corners. The diode-connected cascode above it,
* 1.25/0.3 um against M3's 2.5/0.2 um fingers, needs more Vgs than M3 and M4, and that excess puts d1
* and d2 about 0.2 V above M2's saturation voltage. A 1.1 um width would leave the VC copy
* only 45 mV at ss_hot with 120 uA. Its source sits near d2, which copies the cascodes' body effect
* into VC. Its 0.3 um length keeps the mismatch spread of d2 near 15 mV, against about 40 mV
* with a 0.15 um finger.
xd3 VC VC vcs VSS sky130_fd_pr__nfet_01v8 w=1.25 l=0.3 nf=1
+ ad={1.25*0.29} as={1.25*0.29} pd={2*(1.25+0.29)} ps={2*(1.25+0.29)}
xr2 rep gate2 VSS VSS sky130_fd_pr__nfet_01v8 w=5.36 l=0.15 nf=1
+ ad={5.36*0.29} as={5.36*0.29} pd={2*(5.36+0.29)} ps={2*(5.36+0.29)}

* cascode gate boost
* RANGE=1 opens the switch and puts 1.5 kohm between the diode and the replica, which lifts d1 and
* d2 by IBIAS times 1.5 kohm. Near triode M2 sets IM3 at ss_hot. At 1.62 V the VC copy leaves
* saturation in this range and VC stops short of the full lift, which is intended, because a
* larger lift moves the balance at ff_cold.
xrboost vcs rep VSS sky130_fd_pr__res_high_po w=0.69 l={rboost_l}
xsw_boost vcs RANGE_B rep VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2
+ ad={1*5*0.29} as={2*5*0.29} pd={1*2*(5+0.29)} ps={2*2*(5+0.29)}

* power-down clamps
* EN=0 holds VC, gate1 and gate2 at VSS, so M1 to M4 are off. Narrow, because they only
* hold nodes that the copies no longer feed.
xoff_vc VC EN_B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
xoff_g1 gate1 EN_B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
xoff_g2 gate2 EN_B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}

* decoupling
xcvc_1 VC VSS sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3
xcvc_2 VC VSS sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3
xcvc_3 VC VSS sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3
xcvc_4 VC VSS sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3
.ends lna_bias
