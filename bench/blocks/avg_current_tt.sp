hall_avg block testbench: the pattern of avg_tt in voltage and in current mode
.include ../../cells/hall_avg.spice

.param ref=1.5
.options method=gear reltol=1e-4

vdd vdd 0 {vdd}
vref ref 0 {ref}
iib vdd ib dc 10u

* va pattern with vh = 1 mV, o = 3 mV, voa = 2 mV at the plate. a4's widest step in
* current mode is 0.4 V, as in the whole circuit at 125 c and the top code
vva va 0 pwl(0 2.1 10u 2.1 10.5u 1.5 20u 1.5 20.5u 1.3 30u 1.3 30.5u 1.9 40u 1.9
+ 40.5u 2.1 50u 2.1 50.5u 1.5 60u 1.5 60.5u 1.3 70u 1.3 70.5u 1.9 80u 1.9
+ 80.5u 2.1 90u 2.1 90.5u 1.5 100u 1.5)

.include avg_fixture.inc

.control
save v(out) v(xavg.a4o) i(vdd)
tran 10n 100u
meas tran vout find v(out) at=99u
set voltage = $curplot

alterparam imode=1
reset
tran 10n 100u
meas tran out1 find v(out) at=59u
meas tran out2 find v(out) at=99u
meas tran idd avg i(vdd) from=60u to=100u
meas tran a4_top max v(xavg.a4o) from=40u to=100u
meas tran a4_bottom min v(xavg.a4o) from=40u to=100u

let ideal = 0.2
let out_ref_mv = (out2 - 1.5)*1000
let err_mv = (out2 - 1.5 - ideal)*1000
let frame1_err_mv = (out1 - 1.5 - ideal)*1000
let gain_ratio = (out2 - 1.5)/({$voltage}.vout - 1.5)
let a4_swing_v = max(a4_top - 1.5, 1.5 - a4_bottom)
let idd_ua = -idd*1e6
echo "out_ref_mv = $&out_ref_mv"
echo "err_mv = $&err_mv"
echo "frame1_err_mv = $&frame1_err_mv"
echo "gain_ratio = $&gain_ratio"
echo "a4_swing_v = $&a4_swing_v"
echo "idd_ua = $&idd_ua"
.endc
.end
