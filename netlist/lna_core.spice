* LNA core

.include sizes.spice
.include lna_half_a.spice
.include lna_half_b.spice
.include lna_load.spice
.include lna_range.spice
.include lna_enable.spice
.include lna_bias.spice

.param cc=1.41p
.param csh=0.40p

.subckt lna_core G1 S1 OUTP OUTN RANGE EN IBIAS VDD VSS

* amplifying halves
xa G1 S1 d1 OUTN vc VSS lna_half_a
xb g2 OUTP vc VSS lna_half_b

* balun coupling
* Sets Cc/(Cc + Csh + Cg2) against gm2/(gm3 + gmb3), so the halves carry equal and opposite
* currents. The met3 bottom plate faces d1, a low-impedance cascode node, because its substrate
* capacitance on g2 would add to Cg2.
xcc g2 d1 sky130_fd_pr__cap_mim_m3_1 w={cc_side} l={cc_side}

* balun shunt
* A MIM on g2 makes the divider mostly MIM over MIM, so it no longer follows the MIM corner against
* M2's gate oxide (0.23 pF of the 2.0 pF that Cc sees). A larger shunt leaves the balance spread where
* it is, which the devices then set, and loads d1 more. Bottom plate on VSS.
xcsh g2 VSS sky130_fd_pr__cap_mim_m3_1 w={csh_side} l={csh_side}

* loads, range and enable
xloadn OUTN VDD range_b VSS lna_load
xloadp OUTP VDD range_b VSS lna_load
xrange RANGE range_b VDD VSS lna_range
xenable EN en_b VDD VSS lna_enable

* bias
xbias IBIAS G1 g2 vc range_b EN en_b VDD VSS lna_bias
.ends lna_core
