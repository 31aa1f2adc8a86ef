hall_inamp block testbench
.include ../../cells/hall_inamp_opamp.spice
.include ../../cells/hall_inamp.spice

.param code=16 ac_sig=1 ac_vdd=0
.options method=gear reltol=1e-4

* supplies and bias
vdd vdd 0 dc {vdd} ac {ac_vdd}
vmeas vdd vdd_dut 0
iib vdd ib dc 10u
vref ref 0 dc 1.5

* trim pins
vt0 t0 0 dc {vdd*(code-2*floor(code/2))}
vt1 t1 0 dc {vdd*(floor(code/2)-2*floor(code/4))}
vt2 t2 0 dc {vdd*(floor(code/4)-2*floor(code/8))}
vt3 t3 0 dc {vdd*(floor(code/8)-2*floor(code/16))}
vt4 t4 0 dc {vdd*floor(code/16)}

* differential source at 1.0 V through the sense switches
vcm cm 0 dc 1.0
vsig sig 0 dc 0 ac {ac_sig} pwl(0 -5m 1u -5m 1.02u 5m 11u 5m 11.02u -5m)
ep inp_s cm sig 0 0.5
en inn_s cm sig 0 -0.5
rsp inp_s inp 300
rsn inn_s inn 300

* averager sampling capacitor and wiring
cload va 0 3p

xdut vdd_dut 0 inp inn ref va t0 t1 t2 t3 t4 ib hall_inamp

.control
save va sig vmeas#branch
op
let idd = i(vmeas)*1e6
echo "idd_ua = $&idd"
let vaq = (v(va)-1.5)*1e3
echo "va_offset_mv = $&vaq"

foreach c 0 16 31
  alterparam code = $c
  reset
  dc vsig -5m 5m 10m
  let g = (v(va)[1]-v(va)[0])/10m
  echo "gain_code$c = $&g"
end

alterparam code = 16
reset
dc vsig -9.9m 9.9m 0.3m
let x = v(sig)
let y = v(va)
let mx = mean(x)
let my = mean(y)
let slope = mean((x-mx)*(y-my))/mean((x-mx)*(x-mx))
let resid = y - my - slope*(x-mx)
let nl = 100*vecmax(abs(resid))
let vlo = y[0]-1.5
let vhi = y[length(y)-1]-1.5
echo "va_low_v = $&vlo"
echo "va_high_v = $&vhi"
echo "nonlin_pct = $&nl"

tran 10n 21u
let fin1 = v(va)[length(v(va))-1]
meas tran fin_up find v(va) at=10.9u
meas tran fin_dn find v(va) at=20.9u
let err_up = abs(v(va)-fin_up)
let err_dn = abs(v(va)-fin_dn)
meas tran t_up when err_up=1m fall=last from=1.1u to=10.9u
meas tran t_dn when err_dn=1m fall=last from=11.1u to=20.9u
let ts_up = (t_up-1u)*1e6
let ts_dn = (t_dn-11u)*1e6
let step = fin_up-fin_dn
echo "step_v = $&step"
echo "settle_up_us = $&ts_up"
echo "settle_down_us = $&ts_dn"

ac lin 1 1meg 1meg
let gain_ac = abs(v(va))
set gain_ac = "$&gain_ac"
alterparam ac_sig = 0
alterparam ac_vdd = 1
reset
ac lin 1 1meg 1meg
let psrr = db($gain_ac/abs(v(va)))
echo "psrr_1mhz_db = $&psrr"
alterparam ac_sig = 1
alterparam ac_vdd = 0
reset

noise v(va) vsig lin 3 99k 101k 1
setplot previous
let en = inoise_spectrum[1]*1e9
let gain = onoise_spectrum[1]/inoise_spectrum[1]
let en_r1 = onoise_n.xdut.xr1_1.nr1[1]/gain*1e9
let en_switch = onoise_rsp[1]/gain*1e9
let en_pair1 = sqrt(onoise_n.xdut.xa1.xm1.nsg13_hv_pmos[1]^2+onoise_n.xdut.xa1.xm2.nsg13_hv_pmos[1]^2)/gain*1e9
echo "en_nv_rthz = $&en"
echo "en_r1_nv_rthz = $&en_r1"
echo "en_switch_nv_rthz = $&en_switch"
echo "en_a1_pair_nv_rthz = $&en_pair1"
.endc
.end
