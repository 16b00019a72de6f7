* Dual-resonance input match

.include sizes.spice
.include coil.spice

* bottom plate estimate
* The match is never drawn, so no extraction adds the met3 plate of its MIM cells and the kit's
* model has none. Each cell's plate is its met3 (side plus the capm.3 enclosure) to substrate.
* cap_mim_m3_1 takes its top plate first, so each estimate sits on its cells' second node.
.func mim_plate(side) {mim_plate_area*(side + 2*mim_plate_enclosure)**2 + 4*mim_plate_fringe*(side + 2*mim_plate_enclosure)}

.subckt lna_match RFIN G1 S1 VSS

* Blocks the antenna's DC and sets the lower series resonance. Kept large (18 cells of at most
* 30 um) so that its corner spread barely moves either resonance
xcb_1 RFIN a sky130_fd_pr__cap_mim_m3_1 w={cb_side} l={cb_side}
xcb_2 RFIN a sky130_fd_pr__cap_mim_m3_1 w={cb_side} l={cb_side}
xcb_3 RFIN a sky130_fd_pr__cap_mim_m3_1 w={cb_side} l={cb_side}
xcb_4 RFIN a sky130_fd_pr__cap_mim_m3_1 w={cb_side} l={cb_side}
xcb_5 RFIN a sky130_fd_pr__cap_mim_m3_1 w={cb_side} l={cb_side}
xcb_6 RFIN a sky130_fd_pr__cap_mim_m3_1 w={cb_side} l={cb_side}
xcb_7 RFIN a sky130_fd_pr__cap_mim_m3_1 w={cb_side} l={cb_side}
xcb_8 RFIN a sky130_fd_pr__cap_mim_m3_1 w={cb_side} l={cb_side}
xcb_9 RFIN a sky130_fd_pr__cap_mim_m3_1 w={cb_side} l={cb_side}
xcb_10 RFIN a sky130_fd_pr__cap_mim_m3_1 w={cb_side} l={cb_side}
xcb_11 RFIN a sky130_fd_pr__cap_mim_m3_1 w={cb_side} l={cb_side}
xcb_12 RFIN a sky130_fd_pr__cap_mim_m3_1 w={cb_side} l={cb_side}
xcb_13 RFIN a sky130_fd_pr__cap_mim_m3_1 w={cb_side} l={cb_side}
xcb_14 RFIN a sky130_fd_pr__cap_mim_m3_1 w={cb_side} l={cb_side}
xcb_15 RFIN a sky130_fd_pr__cap_mim_m3_1 w={cb_side} l={cb_side}
xcb_16 RFIN a sky130_fd_pr__cap_mim_m3_1 w={cb_side} l={cb_side}
xcb_17 RFIN a sky130_fd_pr__cap_mim_m3_1 w={cb_side} l={cb_side}
xcb_18 RFIN a sky130_fd_pr__cap_mim_m3_1 w={cb_side} l={cb_side}

* estimated met3 plate of Cb
* Faces a rather than RFIN. Either way S11 and NF move by under 0.05 dB, and RFIN keeps the pad
* and its protection capacitance to itself.
cplate_cb a VSS {18*mim_plate(cb_side)}

* Tank between the bands (make size places it and prints where): inductive in L2, capacitive in L1,
* which pulls both series resonances onto the bands. A large C2 with a small L2 keeps the tank's
* Q-loss noise and its corner spread low
xc2_1 a b sky130_fd_pr__cap_mim_m3_1 w={c2_side} l={c2_side}
xc2_2 a b sky130_fd_pr__cap_mim_m3_1 w={c2_side} l={c2_side}
xc2_3 a b sky130_fd_pr__cap_mim_m3_1 w={c2_side} l={c2_side}
xc2_4 a b sky130_fd_pr__cap_mim_m3_1 w={c2_side} l={c2_side}
xc2_5 a b sky130_fd_pr__cap_mim_m3_1 w={c2_side} l={c2_side}
xc2_6 a b sky130_fd_pr__cap_mim_m3_1 w={c2_side} l={c2_side}
xc2_7 a b sky130_fd_pr__cap_mim_m3_1 w={c2_side} l={c2_side}
xc2_8 a b sky130_fd_pr__cap_mim_m3_1 w={c2_side} l={c2_side}
xc2_9 a b sky130_fd_pr__cap_mim_m3_1 w={c2_side} l={c2_side}
xc2_10 a b sky130_fd_pr__cap_mim_m3_1 w={c2_side} l={c2_side}
xc2_11 a b sky130_fd_pr__cap_mim_m3_1 w={c2_side} l={c2_side}
xc2_12 a b sky130_fd_pr__cap_mim_m3_1 w={c2_side} l={c2_side}
xc2_13 a b sky130_fd_pr__cap_mim_m3_1 w={c2_side} l={c2_side}
xc2_14 a b sky130_fd_pr__cap_mim_m3_1 w={c2_side} l={c2_side}
xc2_15 a b sky130_fd_pr__cap_mim_m3_1 w={c2_side} l={c2_side}
xc2_16 a b sky130_fd_pr__cap_mim_m3_1 w={c2_side} l={c2_side}
xc2_17 a b sky130_fd_pr__cap_mim_m3_1 w={c2_side} l={c2_side}
xc2_18 a b sky130_fd_pr__cap_mim_m3_1 w={c2_side} l={c2_side}
xl2 a b coil l={l2}

* estimated met3 plate of C2
* Faces b, because on a it costs about 0.1 dB of worst-corner NF
cplate_c2 b VSS {18*mim_plate(c2_side)}

* Series coil that resonates with Ct (Cex and Cgs1) across both bands
xl1 b G1 coil l={l1}

* estimated met3 plate of Cex
* Faces S1, which Ls already holds low. On G1 it adds to Ct and costs about 0.1 dB of worst-corner NF.
cplate_cex S1 VSS {1*mim_plate(cex_side)}

* Sets Ct with Cgs1. A small Ct lowers the M1 and M2 noise terms, and S11 over the capacitor
* corners sets how small make size can take it
xcex_1 G1 S1 sky130_fd_pr__cap_mim_m3_1 w={cex_side} l={cex_side}

* Source degeneration, gm1*Ls/Ct near 50 ohm less the coil losses
xls S1 VSS coil l={ls}
.ends lna_match
