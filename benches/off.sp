Daula LNA off current
.include ../netlist/lna.spice

* IBIAS stays sunk at the top of its range while the amplifier is off
.param ibias_ua=120
.param enable=0
.param range_level=0

xdut rfin outp outn range en ibias vdd 0 lna
vdd vdd 0 dc {vdd}

* terminate the antenna input
vsrc src 0 dc 0
rsrc src rfin 50

* load with the mixer
cloadp outp 0 150f
cloadn outn 0 150f

* sink the bias reference from its own supply
vref ref 0 dc {vdd}
ibias ref ibias dc {ibias_ua*1u}
rbias ref ibias 1meg

* hold the range
vrange range_drive 0 dc {range_level*vdd}
rrange range_drive range 100

* hold the enable
ven en_drive 0 dc {enable*vdd}
ren en_drive en 100

.control
set num_threads=1
save i(vdd)

* average the VDD current over the last 20 ns in each range
tran 100p 100n
meas tran idd_r0 avg i(vdd) from=80n to=100n
let idd_off_r0_ua = 1e6*abs(idd_r0)
print idd_off_r0_ua
alterparam range_level=1
reset
tran 100p 100n
meas tran idd_r1 avg i(vdd) from=80n to=100n
let idd_off_r1_ua = 1e6*abs(idd_r1)

* take the worse range
let idd_off_ua = max(tran1.idd_off_r0_ua, idd_off_r1_ua)
print idd_off_r1_ua idd_off_ua
.endc
.end
