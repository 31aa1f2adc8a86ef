hall_refbuf output and load regulation
.include ../../cells/hall_refbuf.spice

vdd vdd 0 {vdd}
vref vref 0 dc 2.0
iib vdd ib dc 10u
xa6 vdd 0 vref ref ib vq hall_refbuf
* hold capacitor and wiring beyond the cell's own decoupling
cload ref 0 2.5p
* load step, 10 uA out at 5 us, 10 uA in at 12 us
iload ref 0 dc 0 pwl(0 0 5u 0 5.01u 10u 12u 10u 12.01u -10u)

.control
save v(ref) i(vdd) i(vref)
op
let iq_ua = (-i(vdd) - 10u)*1e6
let idiv_ua = -i(vref)*1e6
let err_mv = (v(ref) - 1.5)*1e3
echo "iq_ua = $&iq_ua"
echo "divider_ua = $&idiv_ua"
echo "ref_error_mv = $&err_mv"

dc iload -10u 10u 1u
let shift = (v(ref) - v(ref)[10])*1e3
let reg_mv = vecmax(abs(shift))
let iq_max_ua = vecmax(-i(vdd) - 10u)*1e6
echo "load_shift_mv = $&reg_mv"
echo "iq_max_ua = $&iq_max_ua"

tran 10n 20u
let fin = v(ref)[length(v(ref))-1]
let late = time gt 12u
let tout = time*(abs(v(ref) - fin) gt 1.5e-3)*late
let t_settle_us = (vecmax(tout) - 12u)*1e6
let dip = vecmax(abs(v(ref) - fin))*1e3
echo "step_settle_us = $&t_settle_us"
echo "step_peak_mv = $&dip"
.endc
.end
