noise: input-referred amplifier noise at 100 kHz in the held reset phase, plate noiseless
.param trim_code=16 plate_gain=1.0 supply_start=0 run=0
.param ripple=0 sense=0 t_ripple=1 t_sense=1 tc_hall=0
.param imode=0 tc_code=10 rs_code=1
* averager sampling and hold capacitors, as drawn in hall_avg
.param c_sample=2p c_hold=2p
.include ../cells/hall_frontend.spice
.include frontend_tb.inc

vb b 0 0
.csparam c_sample={c_sample}
.csparam c_hold={c_hold}

* reset holds phase 0, so vc2 in series with c2 drives the sense pair. the front end
* is clocked, so its noise is an estimate: .noise of the held phase for the in-amp and
* the averager's continuous part, and a kT/C term for the sampling.

* switch enables held at the levels that hall_drv gives in reset: phase 0 on the
* matrix, the integrator reset and the output tracking. they are sources and not the
* driver itself, because with the driver in the deck newton and both homotopies fail
* on this state at some corners, and a transient fallback would leave it unproven
veebh1 ebh1 0 {vdd}
veebh2 ebh2 0 0
veebh3 ebh3 0 0
veebh4 ebh4 0 0
veebl1 ebl1 0 0
veebl2 ebl2 0 0
veebl3 ebl3 0 {vdd}
veebl4 ebl4 0 0
veesa esa 0 {vdd}
veesb esb 0 0
velva0 lva0 0 0
velva1 lva1 0 0
velva2 lva2 0 0
velva3 lva3 0 0
velref0 lref0 0 {vdd}
velref1 lref1 0 {vdd}
velref2 lref2 0 {vdd}
velref3 lref3 0 {vdd}
verref0 rref0 0 {vdd}
verref1 rref1 0 {vdd}
verref2 rref2 0 {vdd}
verref3 rref3 0 {vdd}
versn0 rsn0 0 0
versn1 rsn1 0 0
versn2 rsn2 0 0
versn3 rsn3 0 0
veaz az 0 {vdd}
veth th 0 {vdd}
veim im 0 0
vevld vld 0 0

* the analog part of the core, with its wiring
xana vdd 0 vref trim0 trim1 trim2 trim3 trim4 c1 c2 c3 c4 out outref bh bhs inp inn va
+ ebh1 ebh2 ebh3 ebh4 ebl1 ebl2 ebl3 ebl4 esa esb lva0 lva1 lva2 lva3 lref0 lref1 lref2 lref3
+ rref0 rref1 rref2 rref3 rsn0 rsn1 rsn2 rsn3 az th im vld tc0 tc1 tc2 tc3 tc4 tc5 rs0 rs1
+ hall_frontend_analog

.control
* a failed operating point must void the run instead of falling back to a transient
optran 1 1 1 1f 1f 0
op

* the held state: plate biased, in-amp output inside its range
let bhs_err_mv = (v(bhs) - v(vref)) * 1e3
let va_v = v(va) - v(outref)
echo "bhs_error_mv = $&bhs_err_mv"
echo "va_minus_ref_v = $&va_v"
let state_ok = (abs(bhs_err_mv) lt 10) & (abs(va_v) lt 1)
set state_ok = $&state_ok

noise v(va, outref) vc2 lin 1 100k 100k 1
let gain = onoise_spectrum / inoise_spectrum
let inamp = inoise_spectrum
let switch = onoise_n.xana.xspin.xsan2.nsg13_hv_nmos / gain
* one poly unit outside the in-amp, whose extracted devices are renumbered, shows
* that rppd makes noise
let resistor = onoise_n.xana.xa6.xdiv.xr1.nr1 / gain
echo "inamp_gain = $&gain"

noise v(out, outref) vc2 lin 1 100k 100k
let averager = onoise_spectrum / 100

* the noise between the summing node and the switch reference while a4 is in reset. c_f
* and the precharged c_s2 and c_s3 all keep it when the reset opens, so it reaches a4's
* output times (c_f + 2 c_s)/c_f = 1.5. it holds a4's own noise and that of REF above
* the corner of the switch-reference filter. the first two analyses leave a spectrum
* each, this one a spectrum and its integral
noise v(xana.xavg.sn, xana.xavg.fb) vc2 dec 10 1k 1g
setplot noise4
let reset_total = onoise_total

* sampled noise, a frame at a time, spread over the 12.5 kHz Nyquist band of the
* 25 kHz frame rate, all over 100: four samples of 2 kT/C_S each through
* C_S/C_F = 1/4, the kT/C_H of a5's hold, and the noise kept on c_f at the reset.
* the kT/C terms are taken at 125 C at every corner, the upper bound over the range
let kelvin = 398.15
let kt = 1.380649e-23 * kelvin
let ktc_sample = sqrt(4 * 2 * kt / c_sample) / 4
let ktc_hold = sqrt(kt / c_hold)
let ktc = sqrt(ktc_sample^2 + ktc_hold^2) / 100 / sqrt(12.5e3)
let reset_kept = 1.5 * reset_total / 100 / sqrt(12.5e3)

let en = sqrt(noise1.inamp^2 + noise2.averager^2 + ktc^2 + reset_kept^2)
let en_nv_rthz = en * 1e9
let inamp_nv = noise1.inamp * 1e9
let averager_nv = noise2.averager * 1e9
let ktc_nv = ktc * 1e9
let reset_nv = reset_kept * 1e9
let switch_nv = noise1.switch * 1e9
let resistor_nv = noise1.resistor * 1e9
echo "en_inamp_nv_rthz = $&inamp_nv"
echo "en_averager_nv_rthz = $&averager_nv"
echo "en_ktc_nv_rthz = $&ktc_nv"
echo "en_reset_nv_rthz = $&reset_nv"
echo "en_sense_switch_nv_rthz = $&switch_nv"
echo "en_ref_unit_nv_rthz = $&resistor_nv"

* the total stands only on the held state and a gain near 100
let gain_ok = (noise1.gain gt 80) & (noise1.gain lt 125)
if $state_ok & gain_ok
  echo "en_nv_rthz = $&en_nv_rthz"
end
.endc
.end
