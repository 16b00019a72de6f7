Daula LNA noise sweep for the datasheet
.include ../../netlist/lna.spice

.param ibias_ua=100
.param enable=1
.param range_level=0

xdut rfin outp outn range en ibias vdd 0 lna
vdd vdd 0 dc {vdd}

* feed the antenna input from 290 K
* ngspice takes a resistor's noise temperature as its temp plus tnom (27 C),
* so temp=-10.15 gives 290 K at every corner. The script checks it.
vsrc src 0 dc 0 ac 1
rsrc src rfin 50 temp=-10.15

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
* A save list would empty the noise plots, so none is given.
noise v(outp,outn) vsrc lin 161 1e9 1.8e9 1
setplot noise1
wrdata noise_sweep_r0.txt inoise_spectrum onoise_spectrum onoise_rsrc

* sweep the high-linearity range
alterparam range_level=1
reset
noise v(outp,outn) vsrc lin 161 1e9 1.8e9 1
setplot noise3
wrdata noise_sweep_r1.txt inoise_spectrum onoise_spectrum onoise_rsrc

* print the least input noise
let inoise_min_r0 = vecmin(noise1.inoise_spectrum)
let inoise_min_r1 = vecmin(noise3.inoise_spectrum)
print inoise_min_r0 inoise_min_r1
.endc
.end
