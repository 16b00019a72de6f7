* Switched load

.param rload=133.33

.subckt lna_load OUT VDD RANGE_B VSS

* Rb, shorted in the high-linearity range
* Two units of 1.5 rload (200 ohm) in parallel (100 ohm). Wide units keep the 3 mA drop and the head
* resistance spread small, and every load resistor is the same unit for matching.
xrb_1 VDD mid VSS sky130_fd_pr__res_high_po w=5.73 l={rload_unit_l}
xrb_2 VDD mid VSS sky130_fd_pr__res_high_po w=5.73 l={rload_unit_l}

* Ra, six units in parallel (33 ohm)
xra_1 mid OUT VSS sky130_fd_pr__res_high_po w=5.73 l={rload_unit_l}
xra_2 mid OUT VSS sky130_fd_pr__res_high_po w=5.73 l={rload_unit_l}
xra_3 mid OUT VSS sky130_fd_pr__res_high_po w=5.73 l={rload_unit_l}
xra_4 mid OUT VSS sky130_fd_pr__res_high_po w=5.73 l={rload_unit_l}
xra_5 mid OUT VSS sky130_fd_pr__res_high_po w=5.73 l={rload_unit_l}
xra_6 mid OUT VSS sky130_fd_pr__res_high_po w=5.73 l={rload_unit_l}

* range switch
* About 17 ohm on with its gate at 0 V, which leaves a step of about 8.5 dB at tt. The step
* shrinks by about 1 dB at ss_hot, where the switch is weakest and the cascode boost adds gain.
xsw mid RANGE_B VDD VDD sky130_fd_pr__pfet_01v8 w={60*4} l=0.15 nf=60
+ ad={30*4*0.29} as={31*4*0.29} pd={30*2*(4+0.29)} ps={31*2*(4+0.29)}
.ends lna_load
