* starting guess for the operating point in reset: phase 0 on the matrix, every
* sampling switch open, a4 in reset and a5 tracking. the whole front end does not
* reach its operating point from ngspice's default guess.
.nodeset v(xfe.ph0)={vddd} v(xfe.ph1)=0 v(xfe.ph2)=0 v(xfe.ph3)=0
.nodeset v(xfe.trk)=0 v(xfe.xfer)=0 v(xfe.rint)={vddd} v(xfe.sh)={vddd}
.nodeset v(xfe.ebh1)={vdd} v(xfe.ebh2)=0 v(xfe.ebh3)=0 v(xfe.ebh4)=0
.nodeset v(xfe.ebl1)=0 v(xfe.ebl2)=0 v(xfe.ebl3)={vdd} v(xfe.ebl4)=0
.nodeset v(xfe.esa)={vdd} v(xfe.esb)=0
.nodeset v(xfe.lva0)=0 v(xfe.lva1)=0 v(xfe.lva2)=0 v(xfe.lva3)=0
.nodeset v(xfe.lref0)={vdd} v(xfe.lref1)={vdd} v(xfe.lref2)={vdd} v(xfe.lref3)={vdd}
.nodeset v(xfe.rref0)={vdd} v(xfe.rref1)={vdd} v(xfe.rref2)={vdd} v(xfe.rref3)={vdd}
.nodeset v(xfe.rsn0)=0 v(xfe.rsn1)=0 v(xfe.rsn2)=0 v(xfe.rsn3)=0
.nodeset v(xfe.az)={vdd} v(xfe.th)={vdd}
.nodeset v(xfe.bh)=2.06 v(xfe.bhs)=2.0 v(c1)=2.0 v(c2)=1.0 v(c3)=0 v(c4)=1.0
.nodeset v(xfe.inp)=1.0 v(xfe.inn)=1.0 v(outref)=1.5 v(out)=1.5 v(xfe.va)=1.0
