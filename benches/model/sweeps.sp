* DC sweeps of each nonlinear element about the operating point

xcore g1 s1 outp outn range en ibias vdd 0 d1 vc g2 d2 lna_core_model
vdd vdd 0 dc {vdd}
ibias vdd ibias dc {ibias_ua*1u}
rbias vdd ibias 1meg
vrange range_drive 0 dc {range_level*vdd}
rrange range_drive range 100
.param enable=1
ven en_drive 0 dc {enable*vdd}
ren en_drive en 100

* hold every node at the operating point
* Each node is held by its own source behind a zero-volt sweep source, and the current that
* a holding source pushes into its node is the current leaving it through the core.
vop_g1 g1_op 0 dc {g1_op}
vsweep_g1 g1 g1_op dc 0
vop_s1 s1 0 dc {s1_op}
vop_d1 d1_op 0 dc {d1_op}
vsweep_d1 d1 d1_op dc 0
vop_vc vc 0 dc {vc_op}
vop_g2 g2_op 0 dc {g2_op}
vsweep_g2 g2 g2_op dc 0
vop_d2 d2_op 0 dc {d2_op}
vsweep_d2 d2 d2_op dc 0
vop_outn outn_op 0 dc {outn_op}
vsweep_outn outn outn_op dc 0
vop_outp outp_op 0 dc {outp_op}
vsweep_outp outp outp_op dc 0

* solve tightly
* At the default reltol of 1e-3 a few points of a sweep land microamperes off, which spoils c3.
* Tighter abstol and vntol as well sent ff_cold into source stepping for tens of minutes.
.options reltol=1e-7

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* sweep each device's two held nodes over a grid
* Each pair is a device's gate and drain, or a cascode's source and drain, so that the fit
* holds the cross terms of the two voltages as well as each alone. The first source of a
* nested dc is the inner loop. The outer loop takes 20 mV steps (6 points), which gave the
* same intercepts to 0.001 dB as 10 mV at tt and ss_hot, in 0.55 of the time.
dc vsweep_g1 -0.05 0.05 10m vsweep_d1 -0.05 0.05 20m
let into_d1 = -i(vsweep_d1)
let into_d2 = -i(vsweep_d2)
let into_outn = -i(vsweep_outn)
let into_outp = -i(vsweep_outp)
wrdata grid_g1_d1.txt v(g1) v(d1) v(g2) v(d2) v(outn) v(outp) into_d1 into_d2 into_outn into_outp
destroy
dc vsweep_d1 -0.05 0.05 10m vsweep_outn -0.05 0.05 20m
let into_d1 = -i(vsweep_d1)
let into_d2 = -i(vsweep_d2)
let into_outn = -i(vsweep_outn)
let into_outp = -i(vsweep_outp)
wrdata grid_d1_outn.txt v(g1) v(d1) v(g2) v(d2) v(outn) v(outp) into_d1 into_d2 into_outn into_outp
destroy
dc vsweep_g2 -0.05 0.05 10m vsweep_d2 -0.05 0.05 20m
let into_d1 = -i(vsweep_d1)
let into_d2 = -i(vsweep_d2)
let into_outn = -i(vsweep_outn)
let into_outp = -i(vsweep_outp)
wrdata grid_g2_d2.txt v(g1) v(d1) v(g2) v(d2) v(outn) v(outp) into_d1 into_d2 into_outn into_outp
destroy
dc vsweep_d2 -0.05 0.05 10m vsweep_outp -0.05 0.05 20m
let into_d1 = -i(vsweep_d1)
let into_d2 = -i(vsweep_d2)
let into_outn = -i(vsweep_outn)
let into_outp = -i(vsweep_outp)
wrdata grid_d2_outp.txt v(g1) v(d1) v(g2) v(d2) v(outn) v(outp) into_d1 into_d2 into_outn into_outp
destroy
.endc
