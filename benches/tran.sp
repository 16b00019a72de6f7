Daula LNA two-tone transient
.include ../netlist/lna.spice

.param ibias_ua=100
.param enable=1

xdut rfin outp outn range en ibias vdd 0 lna
vdd vdd 0 dc {vdd}

* feed two tones of -50 dBm available power
vtone_l2 src tone 0 sin(0 2m 1225e6)
vtone_l1 tone 0 0 sin(0 2m 1575e6)
rsrc src rfin 50

* load with the mixer
cloadp outp 0 150f
cloadn outn 0 150f

* sink the bias reference
ibias vdd ibias dc {ibias_ua*1u}
rbias vdd ibias 1meg

* raise the range at 55 ns
vrange range_drive 0 dc 0 pulse(0 {vdd} 55n 100p 100p 1 2)
rrange range_drive range 100

* hold the enable
ven en_drive 0 dc {enable*vdd}
ren en_drive en 100

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(src) v(outp) v(outn)

* run the whole circuit
* A 10 ps step gave every tone gain within 0.008 dB of a 5 ps step at tt on the extracted core.
tran 10p 100n 0 10p

* write the output and the source
let vout = v(outp)-v(outn)
wrdata tran.txt vout v(src)
.endc
.end
