hall_ibias start-up after a supply ramp
.include ../cells/hall_ibias.spice

.param tramp=10u
vdd vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})
xbias vdd 0 ibuf_m iamp iavg iref hall_ibias
vibuf ibuf_m ibuf 0

* block input diodes
xl1 ibuf ibuf 0 0 sg13_hv_nmos w=2u l=2u ng=1
xl2 iamp iamp 0 0 sg13_hv_nmos w=2u l=2u ng=1
xl3 iavg iavg 0 0 sg13_hv_nmos w=2u l=2u ng=1
xl4 iref iref 0 0 sg13_hv_nmos w=2u l=2u ng=1

.options method=gear reltol=1e-4
.ic v(xbias.n1)=0 v(xbias.p)=0 v(xbias.pc)=0 v(xbias.st)=0 v(ibuf)=0

.control
save i(vibuf)

* live operating point at full supply
op
let ilive = i(vibuf)
let ibias_ua = ilive*1e6
let band = 0.01*ilive
let dead = (ilive lt 5e-6) | (ilive gt 20e-6)

* fast ramp, 10 us then 100 us
tran 20n 110u uic
let tstop = 110u
let ramp = 10u
let err = abs(i(vibuf) - op1.ilive) - op1.band
let tout = time*(err gt 0)
let tlast = vecmax(tout)
let t_fast = tlast - ramp
if t_fast lt 0
  let t_fast = 0
end
if (err[length(err)-1] gt 0) | op1.dead
  let t_fast = tstop
end
let t_start_fast_us = t_fast*1e6

* slow ramp, 1 ms then 100 us
alterparam tramp=1m
reset
tran 1u 1.1m uic
let tstop = 1.1m
let ramp = 1m
let err = abs(i(vibuf) - op1.ilive) - op1.band
let tout = time*(err gt 0)
let tlast = vecmax(tout)
let t_slow = tlast - ramp
if t_slow lt 0
  let t_slow = 0
end
if (err[length(err)-1] gt 0) | op1.dead
  let t_slow = tstop
end
let t_start_slow_us = t_slow*1e6

let ibias_ua = op1.ibias_ua
let t_start_fast_us = tran1.t_start_fast_us
let t_start_us = t_start_fast_us
if t_start_slow_us gt t_start_us
  let t_start_us = t_start_slow_us
end
echo "ibias_ua = $&ibias_ua"
echo "t_start_fast_us = $&t_start_fast_us"
echo "t_start_slow_us = $&t_start_slow_us"
echo "t_start_us = $&t_start_us"
.endc
.end
