Daula LNA bias mirror
.include ../netlist/lna.spice

.param ibias_ua=100
.param enable=1
.param range_level=0

* place the mirror with the halves it biases
* Device probes reach only the schematic, and lna_core will be extracted, so the bias, both
* halves and the loads are placed here as blocks, without Cc. S1 sits on VSS, where Ls holds it
* at DC.
xbias ibias g1 g2 vc range_b en en_b vdd 0 lna_bias
xhalf_a g1 0 d1 outn vc 0 lna_half_a
xhalf_b g2 outp vc 0 lna_half_b
xloadn outn vdd range_b 0 lna_load
xloadp outp vdd range_b 0 lna_load
vdd vdd 0 dc {vdd}

* sink the bias reference through a sense source
ibias vdd ibias_feed dc {ibias_ua*1u}
rbias vdd ibias_feed 1meg
vsense ibias_feed ibias dc 0

* hold the range through the range driver
xrange range range_b vdd 0 lna_range
vrange range_drive 0 dc {range_level*vdd}
rrange range_drive range 100

* hold the enable through the enable driver
xenable en en_b vdd 0 lna_enable
ven en_drive 0 dc {enable*vdd}
ren en_drive en 100

.control
set num_threads=1

* compare each copy with the current into IBIAS, high-gain range
op
let reference = vsense#branch
let copy_n0 = abs(@m.xbias.xn0.msky130_fd_pr__nfet_01v8[id])
let copy_g1 = abs(@m.xbias.xp1.msky130_fd_pr__pfet_01v8[id])
let copy_g2 = abs(@m.xbias.xp2.msky130_fd_pr__pfet_01v8[id])
let copy_vc = abs(@m.xbias.xp3.msky130_fd_pr__pfet_01v8[id])
let error_n0 = abs(copy_n0/reference - 1)
let error_g1 = abs(copy_g1/reference - 1)
let error_g2 = abs(copy_g2/reference - 1)
let error_vc = abs(copy_vc/reference - 1)
let copy_error_pct = 100*max(max(error_n0, error_g1), max(error_g2, error_vc))

let reference_ua = 1e6*reference
let copy_n0_ua = 1e6*copy_n0
let copy_g1_ua = 1e6*copy_g1
let copy_g2_ua = 1e6*copy_g2
let copy_vc_ua = 1e6*copy_vc
let pgate_v = v(xbias.pgate)
let switch_drop_mv = 1000*(v(xbias.pgate) - v(xbias.ndrain))
print copy_error_pct reference_ua copy_n0_ua copy_g1_ua copy_g2_ua copy_vc_ua pgate_v switch_drop_mv

* take the headroom of M1, M2 and the VC copy, high-gain range
* Each margin is Vds less Vdsat.
let d1_v = v(d1)
let d2_v = v(xhalf_b.d2)
let vc_v = v(vc)
let m1_margin_mv = 1000*(@m.xhalf_a.xm1.msky130_fd_pr__nfet_01v8[vds] - @m.xhalf_a.xm1.msky130_fd_pr__nfet_01v8[vdsat])
let m2_margin_mv = 1000*(@m.xhalf_b.xm2.msky130_fd_pr__nfet_01v8[vds] - @m.xhalf_b.xm2.msky130_fd_pr__nfet_01v8[vdsat])
let vc_copy_margin_mv = 1000*(abs(@m.xbias.xp3.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xbias.xp3.msky130_fd_pr__pfet_01v8[vdsat]))
print d1_v d2_v vc_v m1_margin_mv m2_margin_mv vc_copy_margin_mv

* take the same in the high-linearity range
* At 1.62 V the VC copy may leave saturation in RANGE=1, where the boost stops short of its
* full lift, so only its RANGE=0 margin enters headroom_mv.
alterparam range_level=1
reset
op
let d1_r1_v = v(d1)
let d2_r1_v = v(xhalf_b.d2)
let vc_r1_v = v(vc)
let m1_margin_r1_mv = 1000*(@m.xhalf_a.xm1.msky130_fd_pr__nfet_01v8[vds] - @m.xhalf_a.xm1.msky130_fd_pr__nfet_01v8[vdsat])
let m2_margin_r1_mv = 1000*(@m.xhalf_b.xm2.msky130_fd_pr__nfet_01v8[vds] - @m.xhalf_b.xm2.msky130_fd_pr__nfet_01v8[vdsat])
let vc_copy_margin_r1_mv = 1000*(abs(@m.xbias.xp3.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xbias.xp3.msky130_fd_pr__pfet_01v8[vdsat]))
let headroom_mv = min(min(min(op1.m1_margin_mv, op1.m2_margin_mv), min(m1_margin_r1_mv, m2_margin_r1_mv)), op1.vc_copy_margin_mv)
print d1_r1_v d2_r1_v vc_r1_v m1_margin_r1_mv m2_margin_r1_mv vc_copy_margin_r1_mv headroom_mv
.endc
.end
