hall_tcset set voltage and plate-current temperature coefficient over every code
.include ../../cells/hall_refbuf.spice
.include ../../cells/hall_tcset.spice

vdd vdd 0 {vdd}
vref vref 0 dc 2.0
iib vdd ib dc 10u
xa6 vdd 0 vref ref ib vq hall_refbuf

* code pins follow vdd, vld high
etc0 tc0 0 vdd 0 0
etc1 tc1 0 vdd 0 0
etc2 tc2 0 vdd 0 0
etc3 tc3 0 vdd 0 0
etc4 tc4 0 vdd 0 0
etc5 tc5 0 vdd 0 0
vidd vdd vdd_tc 0
xtc vdd_tc 0 vq vset tc0 tc1 tc2 tc3 tc4 tc5 vdd hall_tcset

* a0's input pair and wiring
cload vset 0 0.2p

* a sense resistor of about 815 ohm, held at 200 mV so that its own value is read
* at each temperature
xrs rs 0 0 rppd w=5u l=15.4u
vrs rs 0 dc 0.2

.control
save vset ref i(vidd) i(vrs)

* supply current and the divider at 25 C
op
let idd_ua = i(vidd)*1e6
let ref_error_mv = (v(ref) - 1.5)*1e3
echo "idd_ua = $&idd_ua"
echo "ref_error_mv = $&ref_error_mv"
setplot const
let idd_ua = op1.idd_ua
destroy all

* every code from -40 to 125 C in 5 K steps, index 13 is 25 C and index 33 is 125 C
let vset_cold = vector(64)
let vset_room = vector(64)
let vset_hot = vector(64)
let tc_ppm = vector(64)
let tc_cold_ppm = vector(64)
let curv = vector(64)
let tk = vector(34)*5 - 40
let code = 0
while code lt 64
  let b0 = code - 2*floor(code/2)
  let b1 = floor(code/2) - 2*floor(code/4)
  let b2 = floor(code/4) - 2*floor(code/8)
  let b3 = floor(code/8) - 2*floor(code/16)
  let b4 = floor(code/16) - 2*floor(code/32)
  let b5 = floor(code/32)
  alter @etc0[gain] = b0
  alter @etc1[gain] = b1
  alter @etc2[gain] = b2
  alter @etc3[gain] = b3
  alter @etc4[gain] = b4
  alter @etc5[gain] = b5
  dc temp -40 125 5
  let iplate = v(vset)*(-i(vrs))/0.2
  let vset_cold[code] = v(vset)[0]
  let vset_room[code] = v(vset)[13]
  let vset_hot[code] = v(vset)[33]
  let tc_ppm[code] = (iplate[33]/iplate[13] - 1)/100*1e6
  let tc_cold_ppm[code] = (1 - iplate[0]/iplate[13])/65*1e6
  let line = v(vset)[0] + (v(vset)[33] - v(vset)[0])*(tk + 40)/165
  let curv[code] = vecmax(abs(v(vset) - line))/v(vset)[13]*100
  destroy all
  let code = code + 1
end

* figures at the named codes
foreach c 0 10 32 58 63
  let vc = vset_cold[$c]*1e3
  let vr = vset_room[$c]*1e3
  let vh = vset_hot[$c]*1e3
  let tcc = tc_cold_ppm[$c]
  echo "vset_m40_c$c = $&vc"
  echo "vset_25_c$c = $&vr"
  echo "vset_125_c$c = $&vh"
  echo "tc_cold_ppm_c$c = $&tcc"
end
let code = 0
while code lt 64
  let t = tc_ppm[code]
  echo "tc_ppm_c$&code = $&t"
  let code = code + 1
end

* code law: the mean step over the range and the worst departure of one step from it,
* in codes
let step = tc_ppm[63] - tc_ppm[0]
let step = step/63
let steps = tc_ppm[1,63] - tc_ppm[0,62]
let step_error_codes = vecmax(abs(steps/step - 1))
let ideal = tc_ppm[0] + step*vector(64)
let inl_codes = vecmax(abs(tc_ppm - ideal))/step
let spread = (vecmax(vset_room) - vecmin(vset_room))/mean(vset_room)*100
let curv_pct = vecmax(curv)
let zero_code = -tc_ppm[0]/step
echo "tc_step_ppm = $&step"
echo "step_error_codes = $&step_error_codes"
echo "inl_codes = $&inl_codes"
echo "zero_tc_code = $&zero_code"
echo "vset_25c_spread_pct = $&spread"
echo "vset_curvature_pct = $&curv_pct"
.endc
.end
