* DC sweeps of each nonlinear element about the operating point

xcore g1 s1 outp outn range ibias vdd 0 d1 vc g2 d2 lna_core_model
vdd vdd 0 dc {vdd}
ibias vdd ibias dc 100u
rbias vdd ibias 1meg
vrange range_drive 0 dc {range_level*vdd}
rrange range_drive range 100

* hold every node at the operating point
* Each node is held by its own source behind a zero-volt sweep source, and the current that
* a holding source pushes into its node is the current leaving it through the core.
vop_g1 g1_op 0 dc {g1_op}
vsweep_g1 g1 g1_op dc 0
vop_s1 s1 0 dc {s1_op}
vop_d1 d1_op 0 dc {d1_op}
vsweep_d1 d1 d1_op dc 0
vop_vc vc 0 dc {vc_op}
vop_g2 g2_op 0 dc {g2_op}
vsweep_g2 g2 g2_op dc 0
vop_d2 d2_op 0 dc {d2_op}
vsweep_d2 d2 d2_op dc 0
vop_outn outn_op 0 dc {outn_op}
vsweep_outn outn outn_op dc 0
vop_outp outp_op 0 dc {outp_op}
vsweep_outp outp outp_op dc 0

* solve tightly
* At the default reltol of 1e-3 a few points of a sweep land microamperes off, which spoils c3.
* Tighter abstol and vntol as well sent ff_cold into source stepping for tens of minutes.
.options reltol=1e-7

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* sweep each held node in turn
foreach node g1 d1 g2 d2 outn outp
  dc vsweep_{$node} -0.05 0.05 5m
  let into_d1 = -i(vsweep_d1)
  let into_d2 = -i(vsweep_d2)
  let into_outn = -i(vsweep_outn)
  let into_outp = -i(vsweep_outp)
  wrdata sweep_{$node}.txt into_d1 into_d2 into_outn into_outp
  destroy
end
.endc
