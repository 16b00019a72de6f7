* M2 against its gate voltage, under its cascode

xhalf g2 outp vc 0 lna_half_b

* hold the gate, cascode gate and output at the operating point
vgate_op gate_op 0 dc {g2_op}
vsweep g2 gate_op dc 0
vcascode vc 0 dc {vc_op}
voutput outp 0 dc {outp_op}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vsweep -0.1 0.1 1m
let current = -i(voutput)
wrdata m2.txt current
.endc
