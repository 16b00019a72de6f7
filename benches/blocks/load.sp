* Load and range switch against the output voltage

xload out vdd range_b 0 lna_load
xrange range range_b vdd 0 lna_range
vdd vdd 0 dc {vdd}

* hold the range
vrange range_drive 0 dc {range_level*vdd}
rrange range_drive range 100

* hold the output at the operating point
voutput_op output_op 0 dc {outn_op}
vsweep out output_op dc 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vsweep -0.1 0.1 1m
let current = i(vsweep)
wrdata load.txt current
.endc
