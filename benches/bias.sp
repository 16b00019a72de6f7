Daula LNA bias mirror
.include ../netlist/lna.spice

.param ibias_ua=100

* place the mirror on its own
* Device probes reach only the schematic, and lna_core will be extracted, so the mirror is
* placed here without the core. Its DC loads are inside it (G1, G2 and VC draw no DC current).
xbias ibias g1 g2 vc range_b vdd 0 lna_bias
vdd vdd 0 dc {vdd}

* sink the bias reference through a sense source
ibias vdd ibias_feed dc {ibias_ua*1u}
rbias vdd ibias_feed 1meg
vsense ibias_feed ibias dc 0

* hold the high-gain range through the range driver
xrange range range_b vdd 0 lna_range
vrange range_drive 0 dc 0
rrange range_drive range 100

.control
set num_threads=1
op

* compare each copy with the current into IBIAS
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
print copy_error_pct reference_ua copy_n0_ua copy_g1_ua copy_g2_ua copy_vc_ua pgate_v
.endc
.end
