* Range driver

.subckt lna_range RANGE RANGE_B VDD VSS

* One inverter: RANGE=0 puts VDD on the switch gates, so the loads keep Ra + Rb
xp RANGE_B RANGE VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2
+ ad={1*2*0.29} as={2*2*0.29} pd={1*2*(2+0.29)} ps={2*2*(2+0.29)}
xn RANGE_B RANGE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2
+ ad={1*1*0.29} as={2*1*0.29} pd={1*2*(1+0.29)} ps={2*2*(1+0.29)}
.ends lna_range
