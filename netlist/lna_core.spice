* LNA core

* kit geometry
* Length of a res_high_po for a resistance (head plus body, nominal sheet), and the side of a
* square cap_mim_m3_1 for a capacitance (nominal area term and edge shrink)
.func hipo_length(ohms, width) {(ohms - 345.8312/(width + 0.1558))*width/325 - 0.247}
.func mim_side(farads) {sqrt(farads/2e-15) - 0.15}

.include sizes.spice
.include lna_half_a.spice
.include lna_half_b.spice
.include lna_load.spice
.include lna_range.spice
.include lna_bias.spice

.param cc=0.65p

.subckt lna_core G1 S1 OUTP OUTN RANGE IBIAS VDD VSS

* amplifying halves
xa G1 S1 d1 OUTN vc VSS lna_half_a
xb g2 OUTP vc VSS lna_half_b

* balun coupling
* Sets Cc/(Cc + Cg2) against gm2/(gm3 + gmb3), so the halves carry equal and opposite currents
xcc d1 g2 sky130_fd_pr__cap_mim_m3_1 w={mim_side(cc)} l={mim_side(cc)}

* loads and range
xloadn OUTN VDD range_b VSS lna_load
xloadp OUTP VDD range_b VSS lna_load
xrange RANGE range_b VDD VSS lna_range

* bias
xbias IBIAS G1 g2 vc VDD VSS lna_bias
.ends lna_core
