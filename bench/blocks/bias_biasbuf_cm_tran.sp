hall_biasbuf in current mode, first closure of the matrix and a phase change
.include ../../cells/hall_biasbuf.spice
.include ../../cells/hall_spin.spice

vdd vdd 0 {vdd}
vref vref 0 dc 2.0
vset vset 0 dc 0.2
iib vdd ib dc 10u
xa0 vdd 0 vref bhs bh_amp ib vset bls vdd hall_biasbuf
vsense bh_amp bh 0

* rs code 0, the smallest sense resistor: most current and slowest loop
xspin vdd 0 bh bhs inp inn c1 c2 c3 c4 ebh1 ebh2 ebh3 ebh4 ebl1 ebl2 ebl3 ebl4 esa esb
+ bls vdd 0 0 hall_spin
.model plate_model hall_plate tc_res=1 tc_hall=0 noise=0 plate_gain=1
vp1 c1 p1 0
vp2 c2 p2 0
vp3 c3 p3 0
vp4 c4 p4 0
nplate p1 p2 p3 p4 0 plate_model
cinp inp 0 2p
cinn inn 0 2p

* matrix open until 2 us, phase 0 to 12 us, then phase 1 after a 160 ns break
vebh1 ebh1 0 pwl(0 0 2u 0 2.005u {vdd} 12u {vdd} 12.005u 0)
vebl3 ebl3 0 pwl(0 0 2u 0 2.005u {vdd} 12u {vdd} 12.005u 0)
vesa esa 0 pwl(0 0 2u 0 2.005u {vdd} 12u {vdd} 12.005u 0)
vebh2 ebh2 0 pwl(0 0 12.16u 0 12.165u {vdd})
vebl4 ebl4 0 pwl(0 0 12.16u 0 12.165u {vdd})
vesb esb 0 pwl(0 0 12.16u 0 12.165u {vdd})
vebh3 ebh3 0 0
vebh4 ebh4 0 0
vebl1 ebl1 0 0
vebl2 ebl2 0 0
xwebh1 ebh1 0 cparasitic c=30f
xwebh2 ebh2 0 cparasitic c=30f
xwebl3 ebl3 0 cparasitic c=30f
xwebl4 ebl4 0 cparasitic c=30f

.options method=gear reltol=1e-4

.control
save v(bh) v(bls) i(vsense) i(vp1) i(vp2)
tran 2n 22u
let ia0 = abs(i(vsense))*1e3
meas tran a0_first_ma max ia0 from=0 to=12u
meas tran bh_open_v find v(bh) at=1.9u
meas tran bh_before_v find v(bh) at=11.99u
meas tran bh_gap_max find v(bh) at=12.16u
let bh_gap_mv = (bh_gap_max - bh_before_v)*1e3
echo "bh_gap_mv = $&bh_gap_mv"

* plate current of phase 1 within 0.1 % of its final value
let iplate = i(vp2)
let final = iplate[length(iplate)-1]
let err = abs(iplate - final)
let late = time gt 12.16u
let tout = time*(err gt 1e-3*abs(final))*late
let settle_us = (vecmax(tout) - 12.16u)*1e6
meas tran ip2 find i(vp2) at=14.16u
let error_2us_pct = abs(ip2 - final)/abs(final)*100
let plate_ma = abs(final)*1e3
echo "plate_ma = $&plate_ma"
echo "settle_us = $&settle_us"
echo "error_2us_pct = $&error_2us_pct"

* first closure, phase 0 within 0.1 % of its value at the end of the phase
let ip0 = i(vp1)
meas tran ip0_end find i(vp1) at=11.99u
let err0 = abs(ip0 - ip0_end)
let window = (time gt 2u) & (time lt 11.99u)
let tout0 = time*(err0 gt 1e-3*abs(ip0_end))*window
let first_settle_us = (vecmax(tout0) - 2u)*1e6
echo "first_settle_us = $&first_settle_us"
.endc
.end
