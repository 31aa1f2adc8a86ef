hall_tcset start-up and set-voltage settling after power-up
.include ../../cells/hall_refbuf.spice
.include ../../cells/hall_tcset.spice

* the whole-circuit fixture ramps vdd and vref in 2 us, and valid rises after the first
* whole frame, 65 us from the start
.param tramp=2u tvalid=65u code=10
.param bit0={floor(code/1)-2*floor(code/2)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit3={floor(code/8)-2*floor(code/16)}
.param bit4={floor(code/16)-2*floor(code/32)}
.param bit5={floor(code/32)-2*floor(code/64)}
vdd vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})
vref vref 0 dc 2.0 pwl(0 0 {tramp} 2.0)
iib vdd ib dc 10u
xa6 vdd 0 vref ref ib vq hall_refbuf

* code pins and vld through 1 kohm, as hall_drv's inverters drive them
etc0 tc0s 0 vdd 0 {bit0}
etc1 tc1s 0 vdd 0 {bit1}
etc2 tc2s 0 vdd 0 {bit2}
etc3 tc3s 0 vdd 0 {bit3}
etc4 tc4s 0 vdd 0 {bit4}
etc5 tc5s 0 vdd 0 {bit5}
rtc0 tc0s tc0 1k
rtc1 tc1s tc1 1k
rtc2 tc2s tc2 1k
rtc3 tc3s tc3 1k
rtc4 tc4s tc4 1k
rtc5 tc5s tc5 1k
bvld vlds 0 v=v(vdd)*(time > {tvalid})
rvld vlds vld 1k
cvld vld 0 30f
vidd vdd vdd_tc 0
xtc vdd_tc 0 vq vset tc0 tc1 tc2 tc3 tc4 tc5 vld hall_tcset

* a0's input pair and wiring
cload vset 0 0.2p

.options method=gear reltol=1e-4
.ic v(xtc.n1)=0 v(xtc.p)=0 v(xtc.c)=0 v(vset)=0

.control
save v(vset) v(xtc.xcore.np) v(vdd) i(vidd)

* live operating point at full supply, vld high
op
let vset_final = v(vset)
let np_final = v(xtc.xcore.np)
let idd_ua = i(vidd)*1e6
echo "idd_ua = $&idd_ua"

* fixture ramp, vld low until 65 us, then 35 us of running
tran 20n 100u uic
let run = time gt 64u
let vset_error = abs(v(vset) - op1.vset_final)/op1.vset_final*100
meas tran vset_error_25us_pct find vset_error at=25u
meas tran vset_error_30us_pct find vset_error at=30u
let late = vset_error*run
let vld_step_pct = vecmax(late)
echo "vld_step_pct = $&vld_step_pct"
let err = abs(v(xtc.xcore.np) - op1.np_final)/op1.np_final - 0.01
let tout = time*(err gt 0)
let t_core = vecmax(tout) - 2u
if t_core lt 0
  let t_core = 0
end
let t_start_fixture_us = t_core*1e6
echo "t_start_fixture_us = $&t_start_fixture_us"
let tout = time*(vset_error gt 0.1)
let t_vset = vecmax(tout) - 2u
let t_vset_us = t_vset*1e6
echo "t_vset_us = $&t_vset_us"

* 10 us ramp, vld low
alterparam tramp=10u
alterparam tvalid=1
reset
tran 20n 110u uic
let err = abs(v(xtc.xcore.np) - op1.np_final)/op1.np_final - 0.01
let tout = time*(err gt 0)
let t_fast = vecmax(tout) - 10u
if t_fast lt 0
  let t_fast = 0
end
if err[length(err)-1] gt 0
  let t_fast = 110u
end
let t_start_fast_us = t_fast*1e6
echo "t_start_fast_us = $&t_start_fast_us"

* 1 ms ramp, vld low
alterparam tramp=1m
reset
tran 1u 1.1m uic
let err = abs(v(xtc.xcore.np) - op1.np_final)/op1.np_final - 0.01
let tout = time*(err gt 0)
let t_slow = vecmax(tout) - 1m
if t_slow lt 0
  let t_slow = 0
end
if err[length(err)-1] gt 0
  let t_slow = 1.1m
end
let t_start_slow_us = t_slow*1e6
echo "t_start_slow_us = $&t_start_slow_us"
let vset_slow_pct = abs(v(vset)[length(err)-1] - op1.vset_final)/op1.vset_final*100
echo "vset_error_slow_pct = $&vset_slow_pct"

let t_start_us = tran2.t_start_fast_us
if t_start_slow_us gt t_start_us
  let t_start_us = t_start_slow_us
end
echo "t_start_us = $&t_start_us"
.endc
.end
