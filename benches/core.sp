Daula LNA core bench
.include ../netlist/lna_core.spice

.param ibias_ua=100
.param enable=1

xdut g1 0 outp outn range en ibias vdd 0 lna_core
vdd vdd 0 dc {vdd}

* feed G1 through the source and a bench coupling capacitor
vsrc src 0 dc 0 ac 1
rsrc src src_r 50
cbench src_r g1 10p

* load with the mixer
cloadp outp 0 150f
cloadn outn 0 150f

* sink the bias reference
ibias vdd ibias dc {ibias_ua*1u}
rbias vdd ibias 1meg

* hold the high-gain range
vrange range_drive 0 dc 0
rrange range_drive range 100

* hold the enable
ven en_drive 0 dc {enable*vdd}
ren en_drive en 100

.control
set num_threads=1
save v(g1) v(outp) v(outn) vdd#branch

* take the supply current
op
let idd_ma = -vdd#branch*1e3
print idd_ma

* take the gain from G1 at the L1 centre
ac lin 1 1575.42e6 1575.42e6
let gain_g1_db = vecmax(db((v(outp)-v(outn))/v(g1)))
print gain_g1_db
.endc
.end
