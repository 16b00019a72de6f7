* LNA core

.include sizes.spice
.include lna_half_a.spice
.include lna_half_b.spice
.include lna_load.spice
.include lna_range.spice
.include lna_enable.spice
.include lna_bias.spice

.param cc=2.5p
.param rbleed=1.5k

.subckt lna_core G1 S1 OUTP OUTN RANGE EN IBIAS VDD VSS

* amplifying halves
xa G1 S1 d1 OUTN vc VSS lna_half_a
xb g2 OUTP vc VSS lna_half_b

* balun coupling
* Sets Cc/(Cc + Cg2) against gm2/(gm3 + gmb3), so the halves carry equal and opposite currents.
* Three cells, large against M2's gate, so the ratio barely follows the MIM corner against the gate
* oxide. The met3 bottom plates face d1, a low-impedance cascode node, because their substrate
* capacitance on g2 would add to Cg2.
xcc_1 g2 d1 sky130_fd_pr__cap_mim_m3_1 w={cc_side} l={cc_side}
xcc_2 g2 d1 sky130_fd_pr__cap_mim_m3_1 w={cc_side} l={cc_side}
xcc_3 g2 d1 sky130_fd_pr__cap_mim_m3_1 w={cc_side} l={cc_side}

* cascode bleed
* Feeds about 1 mA of M1's current to d1 from VDD, so M3 carries about 2.7 mA against M2's 3.4 mA.
* The halves then balance with M2 and M3 at one gm/ID, where their gm follow IBIAS and the corners
* alike, and M2 needs less gm. The bleed does not scale with IBIAS, so at 80 uA it takes a larger
* share and lowers M3's gm, which offsets what is left of M2's faster rise. Its noise is about 3 %
* of M1's. OUTN sits about 90 mV above OUTP at DC.
xrbleed VDD d1 VSS sky130_fd_pr__res_high_po w=0.69 l={rbleed_l}

* output dummy
* An off nfet on OUTN, as wide as M4's fingers exceed M3's, so both outputs carry the same
* junction and overlap capacitance. Without it OUTP's larger pole in RANGE=0 opens the phase
* error between the ranges by about 2 degrees.
xdummy OUTN VSS VSS VSS sky130_fd_pr__nfet_01v8 w={m3_nf*dummy_wf} l={m3_l} nf={m3_nf}
+ ad={floor((m3_nf+1)/2)*dummy_wf*0.29} as={(floor(m3_nf/2)+1)*dummy_wf*0.29}
+ pd={floor((m3_nf+1)/2)*2*(dummy_wf+0.29)} ps={(floor(m3_nf/2)+1)*2*(dummy_wf+0.29)}

* loads, range and enable
xloadn OUTN VDD range_b VSS lna_load
xloadp OUTP VDD range_b VSS lna_load
xrange RANGE range_b VDD VSS lna_range
xenable EN en_b VDD VSS lna_enable

* bias
xbias IBIAS G1 g2 vc range_b EN en_b VDD VSS lna_bias
.ends lna_core
