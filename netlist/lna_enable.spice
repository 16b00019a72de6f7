* Enable driver

.subckt lna_enable EN EN_B VDD VSS

* One inverter, the same devices as the range driver: EN_B drives the clamps
* that hold VC, gate1 and gate2 at VSS while EN=0
xp EN_B EN VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2
+ ad={1*2*0.29} as={2*2*0.29} pd={1*2*(2+0.29)} ps={2*2*(2+0.29)}
xn EN_B EN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2
+ ad={1*1*0.29} as={2*1*0.29} pd={1*2*(1+0.29)} ps={2*2*(1+0.29)}
.ends lna_enable
