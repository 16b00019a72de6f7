Daula LNA ac sweep for the datasheet
.include ../../netlist/lna.spice

.param ibias_ua=100
.param enable=1
.param range_level=0

xdut rfin outp outn range en ibias vdd 0 lna
vdd vdd 0 dc {vdd}

* feed the antenna input
* A 2 V source makes |v(outp)-v(outn)| the gain over the available voltage.
vsrc src 0 dc 0 ac 2
rsrc src rfin 50

* load with the mixer
cloadp outp 0 150f
cloadn outn 0 150f

* sink the bias reference
ibias vdd ibias dc {ibias_ua*1u}
rbias vdd ibias 1meg

* hold the range
vrange range_drive 0 dc {range_level*vdd}
rrange range_drive range 100

* hold the enable
ven en_drive 0 dc {enable*vdd}
ren en_drive en 100

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(src) v(rfin) v(outp) v(outn)

* sweep the high-gain range
ac lin 161 1e9 1.8e9
wrdata ac_sweep_r0.txt v(src) v(rfin) v(outp) v(outn)
let gain_peak_r0_db = vecmax(db(v(outp)-v(outn)))
print gain_peak_r0_db

* sweep the high-linearity range
alterparam range_level=1
reset
ac lin 161 1e9 1.8e9
wrdata ac_sweep_r1.txt v(src) v(rfin) v(outp) v(outn)
let gain_peak_r1_db = vecmax(db(v(outp)-v(outn)))
print gain_peak_r1_db
.endc
.end
