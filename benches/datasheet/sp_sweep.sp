Daula LNA S-parameter sweep for the datasheet
.include ../../netlist/lna.spice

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

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* sweep the high-gain range
sp lin 591 100e6 6e9
wrdata sp_sweep_r0.txt S_1_1 S_1_2 S_1_3 S_2_1 S_2_2 S_2_3 S_3_1 S_3_2 S_3_3

* sweep the high-linearity range
alterparam range_level=1
reset
sp lin 591 100e6 6e9
wrdata sp_sweep_r1.txt S_1_1 S_1_2 S_1_3 S_2_1 S_2_2 S_2_3 S_3_1 S_3_2 S_3_3

* print the worst input reflection
let s11_max_r0_db = vecmax(db(sp1.S_1_1))
let s11_max_r1_db = vecmax(db(sp2.S_1_1))
print s11_max_r0_db s11_max_r1_db
.endc
.end
