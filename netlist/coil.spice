* Lumped coil, Q = 15 at 1217 and 1582 MHz

* Series r = l*w1*w2/(15*(w1+w2)) and parallel R = 15*l*(w1+w2) give Q = 15 at both band
* centres (w1, w2). The expressions stay inline, because a .param inside the subcircuit breaks
* ngspice when this file is included twice.
.subckt coil A B l=1n
lcoil A mid {l}
rseries mid B {l*2*3.141592653589793*1217e6*1582e6/(15*(1217e6+1582e6))}
rparallel A B {15*l*2*3.141592653589793*(1217e6+1582e6)}
.ends coil
