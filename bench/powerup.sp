powerup: vdd before vddd with reset low, bias amplifier output current
.include ../cells/hall_ibias.spice
.include ../cells/hall_biasbuf.spice
.include ../cells/hall_spin.spice
.include ../cells/hall_drv.spice
.include ../cells/hall_refbuf.spice
.include ../cells/hall_tcset.spice

* 0 for the voltage mode, 1 for the current mode, taken by the driver during reset
.param imode=0

* vdd ramps from 1 us to 11 us, vddd stays off until 25 us
vdd vdd 0 pwl(0 0 1u 0 11u {vdd})
vddd vddd 0 pwl(0 0 25u 0 35u {vddd})
vref vref 0 pwl(0 0 1u 0 11u 2.0)
vclk clk 0 0
rrst rst_n 0 1k
vimode imode 0 pwl(0 0 1u 0 11u {vdd*imode})

* plate at 0 mT
.model plate_model hall_plate tc_res=1 tc_hall=0 noise=0
nplate c1 c2 c3 c4 0 plate_model

* the blocks around the matrix, as in hall_frontend, with a sense source on bh
xbias vdd 0 ibuf iamp iavg iref hall_ibias
xa6 vdd 0 vref ref iref vq hall_refbuf
xtc vdd 0 vq vset 0 vdd 0 vdd 0 0 vld hall_tcset
xa0 vdd 0 vref bhs bh_amp ibuf vset bls im hall_biasbuf
vsense bh_amp bh 0
xspin vdd 0 bh bhs inp inn c1 c2 c3 c4 ebh1 ebh2 ebh3 ebh4 ebl1 ebl2 ebl3 ebl4 esa esb
+ bls im vdd 0 hall_spin
xseq clk rst_n ph0 ph1 ph2 ph3 trk xfer rint sh valid vddd 0 hall_seq
xdrv vdd 0 vddd ph0 ph1 ph2 ph3 trk xfer rint sh ebh1 ebh2 ebh3 ebh4 ebl1 ebl2 ebl3 ebl4 esa esb
+ lva0 lva1 lva2 lva3 lref0 lref1 lref2 lref3 rref0 rref1 rref2 rref3 rsn0 rsn1 rsn2 rsn3 az th
+ rst_n valid imode im vld hall_drv

* sense amplifier inputs, and the averager and wiring on the mode line
cinp inp 0 2p
cinn inn 0 2p
cim im 0 150f
cvset vset 0 50f

* pin loads of hall_frontend on reset and valid, which now reach the driver
xwrst rst_n 0 cparasitic c=500f
xwvalid valid 0 cparasitic c=50f

* 0.1 aF on every node gives the floating ones a capacitance. in current mode the matrix
* first closes with every plate contact floating and bls held at vdd, and newton stopped
* there at tt with none (trouble reported at rst_n). the stop, at the flip of the driver's
* vddd latch, moves with small changes: 1 aF and 10 aF each stopped one mode at tt
.options method=gear reltol=1e-4 cshunt=1e-19
.control
save i(vsense) v(bh) v(bhs) v(ebh1) v(ebl1) v(ebl3) v(im) v(bls)
tran 20n 60u uic
let ia0 = abs(i(vsense)) * 1e3
meas tran a0_ma max ia0 from=0 to=60u
meas tran a0_hold_ma max ia0 from=1u to=25u
meas tran a0_reset_ma avg ia0 from=50u to=60u
meas tran bhs_reset find v(bhs) at=59u
meas tran im_reset find v(im) at=59u
.endc
.end
