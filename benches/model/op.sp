* Operating point in both ranges

.control
set num_threads=1
foreach level 0 1
  alterparam range_level=$level
  reset
  op
  echo "range $level"
  print v(g1) v(s1) v(d1) v(vc) v(g2) v(d2) v(outp) v(outn)
end
.endc
