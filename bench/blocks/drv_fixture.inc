* driver inputs, block and loads
rph0 sph0 ph0 1k
rph1 sph1 ph1 1k
rph2 sph2 ph2 1k
rph3 sph3 ph3 1k
rtrk strk trk 1k
rxfer sxfer xfer 1k
rrint srint rint 1k
rsh ssh sh 1k

* input wiring as in hall_frontend_core. without it the 1 kohm and the shifter's
* few ff make a picosecond node that stalls the time step on an edge
cwph0 ph0 0 20f
cwph1 ph1 0 20f
cwph2 ph2 0 20f
cwph3 ph3 0 20f
cwtrk trk 0 20f
cwxfer xfer 0 20f
cwrint rint 0 20f
cwsh sh 0 20f

* reset pin, valid and the mode pin
rrst srst rst_n 1k
crst rst_n 0 500f
rvalid svalid valid 1k
cwvalid valid 0 20f
rimode simode imode 1k
cimode imode 0 50f

xdrv vdd 0 vddd ph0 ph1 ph2 ph3 trk xfer rint sh bh1 bh2 bh3 bh4 bl1 bl2 bl3 bl4 sa sb
+ lva0 lva1 lva2 lva3 lref0 lref1 lref2 lref3 rref0 rref1 rref2 rref3 rsn0 rsn1 rsn2 rsn3 az th
+ rst_n valid imode im vld hall_drv

* matrix cell and averager gate loads
cbh1 bh1 0 10f
cbh2 bh2 0 10f
cbh3 bh3 0 10f
cbh4 bh4 0 10f
cbl1 bl1 0 10f
cbl2 bl2 0 10f
cbl3 bl3 0 10f
cbl4 bl4 0 10f
csa sa 0 20f
csb sb 0 20f
clva0 lva0 0 10f
clva1 lva1 0 10f
clva2 lva2 0 10f
clva3 lva3 0 10f
clref0 lref0 0 10f
clref1 lref1 0 10f
clref2 lref2 0 10f
clref3 lref3 0 10f
crref0 rref0 0 10f
crref1 rref1 0 10f
crref2 rref2 0 10f
crref3 rref3 0 10f
crsn0 rsn0 0 10f
crsn1 rsn1 0 10f
crsn2 rsn2 0 10f
crsn3 rsn3 0 10f
caz az 0 10f
cth th 0 10f

* im runs to hall_spin, hall_biasbuf and hall_avg, vld to hall_tcset
cim im 0 160f
cvld vld 0 60f
