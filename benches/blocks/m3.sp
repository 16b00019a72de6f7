* M3 through d1, against the voltage at d1, with M1's drain on the same node

xhalf g1 s1 d1 outn vc 0 lna_half_a
xls s1 0 coil l={ls}

* hold M1's gate, the cascode gate and the output at the operating point
vgate g1 0 dc {g1_op}
vcascode vc 0 dc {vc_op}
voutput outn 0 dc {outn_op}
vsource_op source_op 0 dc {d1_op}
vsweep d1 source_op dc 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* take the current that d1 draws
* It is M3's current less M1's, so M1's output conductance near triode is in the fit.
dc vsweep -0.1 0.1 1m
let current = i(vsweep)
wrdata m3.txt current
.endc
