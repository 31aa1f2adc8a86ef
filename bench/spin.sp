spin: whole front end from reset, two frames at 0 mT and one at +10 mT
.param trim_code=16 plate_gain=1.0 supply_start=0 run=1
.param ripple=0 sense=0 t_ripple=1 t_sense=1
.include frontend_rtl.inc
.include frontend_tb.inc
xfe vdd 0 vddd vref clk rst_n trim0 trim1 trim2 trim3 trim4 c1 c2 c3 c4 out outref valid hall_frontend_rtl

* field steps at the start of frame 2
vb b 0 pwl(0 0 {t_run+2*t_frame+0.5u} 0 {t_run+2*t_frame+0.6u} 10)

.csparam t_run={t_run}
.options method=gear reltol=1e-4 xtrtol=7

.control
save v(out) v(outref) v(valid) v(clk) v(b) v(xfe.xcore.va) v(xfe.xcore.bh) v(xfe.xcore.bhs) i(vdd) i(vddd) i(vc1) i(vc2) i(vc3) i(vc4)
+ v(xfe.xcore.ebh1) v(xfe.xcore.ebh2) v(xfe.xcore.ebh3) v(xfe.xcore.ebh4) v(xfe.xcore.ebl1) v(xfe.xcore.ebl2) v(xfe.xcore.ebl3) v(xfe.xcore.ebl4)
+ v(xfe.ph0) v(xfe.ph1) v(xfe.ph2) v(xfe.ph3) v(xfe.xcore.esa) v(xfe.xcore.esb) v(xfe.xcore.az) v(xfe.xcore.th)
+ v(xfe.xcore.lva0) v(xfe.xcore.lva1) v(xfe.xcore.lva2) v(xfe.xcore.lva3) v(xfe.xcore.lref0) v(xfe.xcore.lref1) v(xfe.xcore.lref2) v(xfe.xcore.lref3)
+ v(xfe.xcore.rref0) v(xfe.xcore.rref1) v(xfe.xcore.rref2) v(xfe.xcore.rref3) v(xfe.xcore.rsn0) v(xfe.xcore.rsn1) v(xfe.xcore.rsn2) v(xfe.xcore.rsn3)
tran 50n 165u 0 500n uic

* held output of frames 0 to 2, read in the next frame while a5 holds. the field
* steps at the frame boundary, so frame 2 is a whole frame at +10 mT
let us = 1e-6
let w0a = t_run + 62*us
let w0b = t_run + 78*us
let w1a = t_run + 102*us
let w1b = t_run + 118*us
let w2a = t_run + 131*us
let w2b = t_run + 139*us
let isa = t_run + 80*us
let isb = t_run + 120*us
let dout = v(out) - v(outref)
meas tran out_f0 avg dout from=$&w0a to=$&w0b
meas tran out_f1 avg dout from=$&w1a to=$&w1b
meas tran out_f2 avg dout from=$&w2a to=$&w2b
meas tran valid_end find v(valid) at=$&w2b

* supply current over frame 2, plate current removed
let iplate = (abs(i(vc1)) + abs(i(vc2)) + abs(i(vc3)) + abs(i(vc4))) / 2
let isupply = -i(vdd) - i(vddd)
meas tran isup avg isupply from=$&isa to=$&isb
meas tran iplt avg iplate from=$&isa to=$&isb

let sens = (out_f2 - out_f1) * 100
let gain = (out_f2 - out_f1) / 816e-6
let offset = abs(out_f1) / gain * 1e6
let idd = (isup - iplt) * 1e3
let plate_ma = iplt * 1e3
let out_0mt_mv = out_f1 * 1e3
let out_10mt_mv = out_f2 * 1e3
let first_0mt_mv = out_f0 * 1e3
echo "out_0mt_mv = $&out_0mt_mv"
echo "out_10mt_mv = $&out_10mt_mv"
echo "first_0mt_mv = $&first_0mt_mv"
echo "chain_gain = $&gain"
echo "sens_mv_per_mt = $&sens"
echo "offset_uv = $&offset"
echo "idd_ma = $&idd"
echo "plate_ma = $&plate_ma"
echo "valid = $&valid_end"

* enables over frame 1 for the ordering check
set wr_singlescale
set wr_vecnames
wrdata spin_edges.txt v(clk) v(xfe.ph0) v(xfe.ph1) v(xfe.ph2) v(xfe.ph3) v(xfe.xcore.ebh1) v(xfe.xcore.ebh2) v(xfe.xcore.ebh3) v(xfe.xcore.ebh4)
+ v(xfe.xcore.ebl1) v(xfe.xcore.ebl2) v(xfe.xcore.ebl3) v(xfe.xcore.ebl4) v(xfe.xcore.esa) v(xfe.xcore.esb) v(xfe.xcore.az) v(xfe.xcore.th)
+ v(xfe.xcore.lva0) v(xfe.xcore.lva1) v(xfe.xcore.lva2) v(xfe.xcore.lva3) v(xfe.xcore.lref0) v(xfe.xcore.lref1) v(xfe.xcore.lref2) v(xfe.xcore.lref3)
+ v(xfe.xcore.rref0) v(xfe.xcore.rref1) v(xfe.xcore.rref2) v(xfe.xcore.rref3) v(xfe.xcore.rsn0) v(xfe.xcore.rsn1) v(xfe.xcore.rsn2) v(xfe.xcore.rsn3)

* held output, va and the bias line, for reading the waveforms
wrdata spin_waves.txt v(clk) v(b) v(out) v(outref) v(xfe.xcore.va) v(xfe.xcore.bh) v(xfe.xcore.bhs)
.endc
.end
