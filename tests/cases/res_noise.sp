Noise figure of a 50 ohm series resistor
.temp 105

vsrc src 0 dc 0 ac 1

* ngspice takes a resistor's noise temperature as its temp plus tnom (27 C),
* so temp=-10.15 gives 290 K whatever the circuit temperature
rsrc src mid 50 temp=-10.15
rseries mid out 50 temp=-10.15

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(out) vsrc lin 3 1e9 2e9 1
setplot noise1
wrdata res_noise.txt inoise_spectrum onoise_spectrum onoise_rsrc
.endc
.end
