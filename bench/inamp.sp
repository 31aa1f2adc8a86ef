inamp: gain of hall_inamp over the 32 trim codes
.param code=16
.param bit0={code-2*floor(code/2)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit3={floor(code/8)-2*floor(code/16)}
.param bit4={floor(code/16)}

* klu, because sparse fills in under the extracted coupling capacitors and takes 20 times longer
.options method=gear klu

* supply and the 10 uA bias from hall_ibias
vdd vdd 0 dc {vdd}
iib vdd iamp dc 10u

* ref from the refbuf output
vref ref_src 0 dc 1.5
rref ref_src ref 50

* trim pins
vt0 t0 0 dc {vdd*bit0}
vt1 t1 0 dc {vdd*bit1}
vt2 t2 0 dc {vdd*bit2}
vt3 t3 0 dc {vdd*bit3}
vt4 t4 0 dc {vdd*bit4}

* plate bridge and sense switches at 1.0 V common mode
vcm cm 0 dc 1.0
vsig sig 0 dc 0
ep inp_s cm sig 0 0.5
en inn_s cm sig 0 -0.5
rsp inp_s inp 2.3k
rsn inn_s inn 2.3k

* averager sampling capacitor and wiring
xcs va 0 cap_cmim w=36.5u l=36.5u
xcw va 0 cparasitic c=1p

xdut vdd 0 inp inn ref va t0 t1 t2 t3 t4 iamp hall_inamp

.control
save va
let gain = 0 * vector(32)
let code = 0
while code < 32
  let g = 0
  alterparam code = $&code
  reset
  dc vsig -5m 5m 10m
  let g = (v(va)[1] - v(va)[0]) / 10m
  set run = $curplot
  setplot const
  let gain[code] = {$run}.g
  destroy all
  let code = code + 1
end

* a code whose run failed keeps a zero gain, and then no figure is printed
if vecmin(gain) > 0
  let rel = gain / gain[16] - 1 - 0.005 * (vector(32) - 16)
  let inl = 100 * vecmax(abs(rel))
  let gain16 = gain[16]
  let step0 = 100 * (gain[0] / gain16 - 1)
  let step31 = 100 * (gain[31] / gain16 - 1)
  set numdgt = 8
  echo "gain_code16 = $&gain16"
  echo "step_code0_pct = $&step0"
  echo "step_code31_pct = $&step31"
  echo "trim_inl_pct = $&inl"
  print gain
else
  echo "error: a trim code did not simulate"
end
.endc
.end
