noise: input-referred amplifier noise at 100 kHz in the held reset phase, plate noiseless
.param trim_code=16 plate_gain=1.0 supply_start=0 run=0
.param ripple=0 sense=0 t_ripple=1 t_sense=1 tc_hall=0
* averager sampling capacitor, as drawn in hall_avg
.param c_sample=2p
.include ../cells/hall_ibias.spice
.include ../cells/hall_biasbuf.spice
.include ../cells/hall_refbuf.spice
.include ../cells/hall_spin.spice
.include ../cells/hall_inamp_opamp.spice
.include ../cells/hall_inamp.spice
.include ../cells/hall_avg.spice
.include frontend_tb.inc

vb b 0 0
.csparam c_sample={c_sample}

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

* blocks as wired in hall_frontend_core
xbias vdd 0 ibuf iamp iavg iref hall_ibias
xa0 vdd 0 vref bhs bh ibuf hall_biasbuf
xa6 vdd 0 vref outref iref hall_refbuf
xspin vdd 0 bh bhs inp inn c1 c2 c3 c4 ebh1 ebh2 ebh3 ebh4 ebl1 ebl2 ebl3 ebl4 esa esb hall_spin
xamp vdd 0 inp inn outref va trim0 trim1 trim2 trim3 trim4 iamp hall_inamp
xavg vdd 0 va outref out iavg lva0 lva1 lva2 lva3 lref0 lref1 lref2 lref3
+ rref0 rref1 rref2 rref3 rsn0 rsn1 rsn2 rsn3 az th hall_avg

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
let switch = onoise_n.xspin.xsan2.nsg13_hv_nmos / gain
let resistor = onoise_n.xamp.xr1_1.nr1 / gain
echo "inamp_gain = $&gain"

noise v(out, outref) vc2 lin 1 100k 100k
let averager = onoise_spectrum / 100

* four samples a frame of 2 kT/C_S each, scaled by C_S/C_F = 1/4 and by 100,
* spread over the 12.5 kHz Nyquist band of the 25 kHz frame rate. it is taken
* at 125 C at every corner, the upper bound over the temperature range
let kelvin = 398.15
let ktc = sqrt(4 * 2 * 1.380649e-23 * kelvin / c_sample) / 4 / 100 / sqrt(12.5e3)

let en = sqrt(noise1.inamp^2 + averager^2 + ktc^2)
let en_nv_rthz = en * 1e9
let inamp_nv = noise1.inamp * 1e9
let averager_nv = averager * 1e9
let ktc_nv = ktc * 1e9
let switch_nv = noise1.switch * 1e9
let resistor_nv = noise1.resistor * 1e9
echo "en_inamp_nv_rthz = $&inamp_nv"
echo "en_averager_nv_rthz = $&averager_nv"
echo "en_ktc_nv_rthz = $&ktc_nv"
echo "en_sense_switch_nv_rthz = $&switch_nv"
echo "en_r1_nv_rthz = $&resistor_nv"

* the total stands only on the held state and a gain near 100
let gain_ok = (noise1.gain gt 80) & (noise1.gain lt 125)
if $state_ok & gain_ok
  echo "en_nv_rthz = $&en_nv_rthz"
end
.endc
.end
