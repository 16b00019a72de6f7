* M1 against its gate voltage, with its degeneration and its drain held at d1

xhalf g1 s1 d1 outn vc 0 lna_half_a
xls s1 0 coil l={ls}

* hold the gate, the drain, the cascode gate and the output at the operating point
vgate_op gate_op 0 dc {g1_op}
vsweep g1 gate_op dc 0
vdrain d1 0 dc {d1_op}
vcascode vc 0 dc {vc_op}
voutput outn 0 dc {outn_op}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* take M1's current from the drain source
* M3's current stays fixed, because its three terminals are held.
dc vsweep -0.1 0.1 1m
let current = -i(vdrain)
wrdata m1.txt current
.endc
