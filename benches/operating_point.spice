* For the references' operating points. Gmin stepping, and source stepping from the bias
* hints alone, passed through false roots of res_xhigh_po (ngspice errors in ctat_gen's R2 at
* fast and at tt), so source stepping starts from hints for the bias and the DAC, with
* 1 TOhm from every node to ground (rshunt, 1.8 pA against microamps).
.nodeset v(xdut.xptat.e2)=0.7 v(xdut.xptat.q2e)=0.65 v(xdut.vbe)=0.7 v(xdut.xctat.r)=0.7
+ v(xdut.xctat.r1)=0.52 v(xdut.xctat.r2)=0.35 v(xdut.xctat.r3)=0.17
+ v(iref)={vdd-1.13} v(xdut.xdacf.xb)={vdd-0.555} v(xdut.xdacf.xf)={vdd-0.543}
+ v(xdut.xdacf.fold)=0.57 v(xdut.xdacf.nfd)=0.1 v(xdut.xdacf.ns)=0.1 v(xdut.xdacf.nnb)=0.1
+ v(xdut.xdacf.n6)={vdd-1.427} v(xdut.xdacf.n5)={vdd-1.22} v(xdut.xdacf.n4)={vdd-1.077}
+ v(xdut.xdacf.n3)={vdd-0.979} v(xdut.xdacf.n2)={vdd-0.909} v(xdut.xdacf.n1)={vdd-0.858}
+ v(xdut.xdacf.n0)={vdd-0.818} v(xdut.xdacf.lo)={vdd-0.61} v(xdut.xdacf.xo)={vdd-0.576}
.options gminsteps=0 rshunt=1e12
