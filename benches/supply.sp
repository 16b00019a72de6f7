Daula LNA supply bench
.include ../netlist/lna.spice

.param ibias_ua=100
.param enable=1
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
save i(vdd) i(vref)
tran 100p 100n

* average both supplies over the last 20 ns
let total = -(i(vdd)+i(vref))
meas tran idd_avg avg total from=80n to=100n
let idd_ma = 1000*idd_avg
print idd_ma
.endc
.end
