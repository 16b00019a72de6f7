* Operating point and small-signal transfer of the whole circuit

xdut rfin outp outn range ibias vdd 0 lna
vdd vdd 0 dc {vdd}

* feed the antenna input
* A 2 V source makes every phasor a ratio to the available voltage.
vsrc src 0 dc 0 ac 2
rsrc src rfin 50

* load with the mixer
cloadp outp 0 150f
cloadn outn 0 150f

* sink the bias reference
ibias vdd ibias dc 100u
rbias vdd ibias 1meg

* hold the range
vrange range_drive 0 dc {range_level*vdd}
rrange range_drive range 100

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* take the node voltages
op
print v(xdut.g1) v(xdut.xcore.d1) v(xdut.xcore.vc) v(xdut.xcore.g2) v(outp) v(outn)

* take the transfer at the two-tone centres
foreach frequency 1215e6 1575e6
  ac lin 1 $frequency $frequency
  let vgs1 = v(xdut.g1)-v(xdut.s1)
  let vd1 = v(xdut.xcore.d1)
  let vg2 = v(xdut.xcore.g2)
  let vd2 = v(xdut.xcore.xb.d2)
  let voutp = v(outp)
  let voutn = v(outn)
  wrdata transfer_{$frequency}.txt vgs1 vd1 vg2 vd2 voutp voutn
end
.endc
