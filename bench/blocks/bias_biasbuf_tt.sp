hall_biasbuf driving the plate through a phase change
.include ../../cells/hall_biasbuf.spice

vdd vdd 0 {vdd}
vref vref 0 dc 2.0
iib vdd ib dc 10u
xa0 vdd 0 vref bhs bh ib 0 bls 0 hall_biasbuf

* wiring
cbh bh 0 2p
cbhs bhs 0 2p

* sense line in voltage mode, a tap of the shorted sense resistor
rbls bls 0 2k

* plate stand-in, four 4 kOhm arms, 4 kOhm between opposite contacts
.model rplate r tnom=25 tc1=5.257e-3 tc2=8.685e-6
rarm1 c1 c2 rplate r=4k
rarm2 c2 c3 rplate r=4k
rarm3 c3 c4 rplate r=4k
rarm4 c4 c1 rplate r=4k
cc1 c1 0 1p
cc2 c2 0 1p
cc3 c3 0 1p
cc4 c4 0 1p

* matrix stand-in, phase a drives c1, phase b drives c2 after a 100 ns break
.model swbh sw vt=0.5 vh=0.1 ron=75 roff=1g
.model swbl sw vt=0.5 vh=0.1 ron=20 roff=1g
.model swk sw vt=0.5 vh=0.1 ron=500 roff=1g
vpa pa 0 pwl(0 1 10u 1 10.002u 0)
vpb pb 0 pwl(0 0 10.1u 0 10.102u 1)
sbha bh c1 pa 0 swbh
sbla c3 bl pa 0 swbl
ska c1 bhs pa 0 swk
sbhb bh c2 pb 0 swbh
sblb c4 bl pb 0 swbl
skb c2 bhs pb 0 swk
vbl bl 0 0

.options method=gear reltol=1e-4

.control
save v(c1) v(c2) v(bh) v(bhs) i(vdd) i(vbl)
op
let iplate_ma = i(vbl)*1e3
let iq_ua = (-i(vdd) - i(vbl) - 10u)*1e6
let err_mv = (v(c1) - 2.0)*1e3
echo "iplate_ma = $&iplate_ma"
echo "iq_ua = $&iq_ua"
echo "dc_error_mv = $&err_mv"

tran 2n 20u
let final = v(c2)[length(v(c2))-1]
let err = abs(v(c2) - final)
let late = time gt 10.1u
let tout = time*(err gt 1e-3*final)*late
let t_settle_us = (vecmax(tout) - 10u)*1e6
meas tran vc2 find v(c2) at=12u
let err_2us_pct = abs(vc2 - final)/final*100
let bh_max = vecmax(v(bh))
let bh_min = vecmin(v(bh))
echo "settle_us = $&t_settle_us"
echo "error_2us_pct = $&err_2us_pct"
echo "bh_max_v = $&bh_max"
echo "bh_min_v = $&bh_min"
.endc
.end
