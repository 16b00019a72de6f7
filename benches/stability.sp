Daula LNA stability bench
.include ../netlist/lna.spice

.param ibias_ua=100
.param enable=1
.param range_level=0
vdd vdd 0 dc {vdd}

xdut rfin outp outn range en ibias vdd 0 lna

* place the three ports
* The output ports are joined through 1 nF, because a 50 ohm port to ground
* would pull the outputs' operating point down.
vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
cportp outp portp 1n
vport2 portp 0 dc 0 ac 1 portnum 2 z0 50
cportn outn portn 1n
vport3 portn 0 dc 0 ac 1 portnum 3 z0 50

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

* build a reference copy in the ac fixture
xref ref_rfin ref_outp ref_outn ref_range ref_en ref_ibias vdd 0 lna
vref_src ref_src 0 dc 0
rref_src ref_src ref_rfin 50
cref_loadp ref_outp 0 150f
cref_loadn ref_outn 0 150f
iref_bias vdd ref_ibias dc {ibias_ua*1u}
rref_bias vdd ref_ibias 1meg
vref_range ref_range_drive 0 dc {range_level*vdd}
rref_range ref_range_drive ref_range 100
vref_en ref_en_drive 0 dc {enable*vdd}
rref_en ref_en_drive ref_en 100

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* sweep the high-gain range
op
let shift = max(max(abs(v(outp)-v(ref_outp)), abs(v(outn)-v(ref_outn))), max(abs(v(xdut.xcore.d1)-v(xref.xcore.d1)), abs(v(xdut.xcore.g2)-v(xref.xcore.g2))))
sp lin 591 100e6 6e9
wrdata stability_r0.txt S_1_1 S_1_2 S_1_3 S_2_1 S_2_2 S_2_3 S_3_1 S_3_2 S_3_3

* sweep the high-linearity range
alterparam range_level=1
reset
op
let shift = max(max(abs(v(outp)-v(ref_outp)), abs(v(outn)-v(ref_outn))), max(abs(v(xdut.xcore.d1)-v(xref.xcore.d1)), abs(v(xdut.xcore.g2)-v(xref.xcore.g2))))
sp lin 591 100e6 6e9
wrdata stability_r1.txt S_1_1 S_1_2 S_1_3 S_2_1 S_2_2 S_2_3 S_3_1 S_3_2 S_3_3

* compare the operating point with the reference copy
let op_shift_mv = 1000*max(op1.shift, op2.shift)
print op_shift_mv
.endc
.end
