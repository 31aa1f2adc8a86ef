tcset: bias amplifier in current mode with hall_tcset, matrix and plate, over the tc codes and temperature
.include ../cells/hall_refbuf.spice
.include ../cells/hall_tcset.spice
.include ../cells/hall_biasbuf.spice
.include ../cells/hall_spin.spice

.csparam supply={vdd}
* supply and reference ramp as in the whole-circuit fixture, for the transient. valid,
* shifted to vdd, rises at the start of phase 1 of the second frame, 75 us
vdd vdd 0 dc {vdd} pwl(0 0 2u {vdd})
vref vref 0 dc 2.0 pwl(0 0 2u 2.0)
vvld vld_src 0 dc {vdd} pwl(0 0 75u 0 75.005u {vdd})
rvld vld_src vld 1k
cvld vld 0 30f
vb b 0 dc 0

* static pins. the codes come from one level each, so that a DC sweep steps through
* them from the solution before
.param supply={vdd}
vim im 0 dc {vdd}
vtccode tccode 0 dc 10
vrscode rscode 0 dc 1
btc0 tc0 0 v = supply * (floor(v(tccode) / 1 + 1e-3) - 2 * floor(v(tccode) / 2 + 1e-3))
btc1 tc1 0 v = supply * (floor(v(tccode) / 2 + 1e-3) - 2 * floor(v(tccode) / 4 + 1e-3))
btc2 tc2 0 v = supply * (floor(v(tccode) / 4 + 1e-3) - 2 * floor(v(tccode) / 8 + 1e-3))
btc3 tc3 0 v = supply * (floor(v(tccode) / 8 + 1e-3) - 2 * floor(v(tccode) / 16 + 1e-3))
btc4 tc4 0 v = supply * (floor(v(tccode) / 16 + 1e-3) - 2 * floor(v(tccode) / 32 + 1e-3))
btc5 tc5 0 v = supply * (floor(v(tccode) / 32 + 1e-3) - 2 * floor(v(tccode) / 64 + 1e-3))
brs0 rs0 0 v = supply * (floor(v(rscode) / 1 + 1e-3) - 2 * floor(v(rscode) / 2 + 1e-3))
brs1 rs1 0 v = supply * (floor(v(rscode) / 2 + 1e-3) - 2 * floor(v(rscode) / 4 + 1e-3))

* v_set from the divider tap, filter in
iibr vdd ibr dc 10u
xref vdd 0 vref ref ibr vq hall_refbuf
xtc vdd 0 vq vset tc0 tc1 tc2 tc3 tc4 tc5 vld hall_tcset
cvset vset 0 50f

* a0 driving the plate through hall_spin in phase 0, plate current through vpl
.model plate_model hall_plate tc_res=1 tc_hall=0 noise=0 plate_gain=1
iib vdd ib dc 10u
xa0 vdd 0 vref bhs bha ib vset bls im hall_biasbuf
vpl bha bh dc 0
xspin vdd 0 bh bhs inp inn c1 c2 c3 c4 vdd 0 0 0 0 0 vdd 0 vdd 0 bls im rs0 rs1 hall_spin
nplate c1 c2 c3 c4 b plate_model
cinp inp 0 2p
cinn inn 0 2p

.options method=gear reltol=1e-4

.control
* v_set from power-up at the corner's temperature, code 10. the first phase is sampled
* at 35 us, the end of phase 0's track window in the first running frame
save v(vset)
tran 20n 120u uic
meas tran vset_sampled find v(vset) at=35u
meas tran vset_before find v(vset) at=74u
meas tran vset_final find v(vset) at=120u
let vset_error_pct = abs(vset_sampled / vset_final - 1) * 100
let vset_step_uv = (vset_final - vset_before) * 1e6
let vset_mv = vset_final * 1e3
echo "vset_mv = $&vset_mv"
echo "vset_error_pct = $&vset_error_pct"
echo "vset_step_uv = $&vset_step_uv"
destroy all
delete all

optran 1 1 1 1f 1f 0

* every tc code at the three temperatures, rs code 1, then voltage mode
set step = 0
foreach temp_now -40 25 125
  option temp = $temp_now
  alter vim dc = $&supply
  dc vtccode 0 63 1
  let i_now = abs(i(vpl))
  let bls_now = v(bls)
  let bh_now = v(bh)
  set sweep_$step = $curplot
  alter vim dc = 0
  op
  let bl_now = v(xspin.bl)
  set vmode_$step = $curplot
  let next = $step + 1
  set step = $&next
end

* bh at 125 c, top code and the lowest r_s, the widest plate current
option temp = 125
alter vim dc = $&supply
alter vtccode dc = 63
alter vrscode dc = 0
op
let bh_top = v(bh)
set top_plot = $curplot

setplot const
let cold = {$sweep_0}.i_now
let room = {$sweep_1}.i_now
let hot = {$sweep_2}.i_now
let bh_cold = {$sweep_0}.bh_now
let bls_cold = {$sweep_0}.bls_now
let bls_room = {$sweep_1}.bls_now
let bls_hot = {$sweep_2}.bls_now
let bl_cold = {$vmode_0}.bl_now
let bl_room = {$vmode_1}.bl_now
let bl_hot = {$vmode_2}.bl_now
let bh_hot_v = {$top_plot}.bh_top
let bh_headroom_v = supply - bh_hot_v

* temperature coefficient of the plate current per code, 25 to 125 c and -40 to 25 c
let tc_hot = (hot / room - 1) / 100 * 1e6
let tc_cold = (room / cold - 1) / 65 * 1e6
let plate_ma_25c = room[10] * 1e3
let spread = (vecmax(room) - vecmin(room)) / room[10] * 100
let code_step = tc_hot[1,63] - tc_hot[0,62]
let step_min = vecmin(code_step)
let step_max = vecmax(code_step)
* largest of three as (a + b + abs(a - b)) / 2 in turn
let bl_worst = abs(bl_cold)
let bl_worst = (bl_worst + abs(bl_room) + abs(bl_worst - abs(bl_room))) / 2
let bl_worst = (bl_worst + abs(bl_hot) + abs(bl_worst - abs(bl_hot))) / 2
let bls_vmode_mv = bl_worst * 1e3
let bh_cold_v = vecmax(bh_cold)
let bls_min_v = vecmin(bls_cold)
let bls_max_v = vecmax(bls_hot)

let index = 0
while index < 64
  let value = tc_hot[index]
  echo "tc_ppm$&index = $&value"
  let index = index + 1
end
let tc_code0_ppm = tc_hot[0]
let tc_code10_ppm = tc_hot[10]
let tc_code63_ppm = tc_hot[63]
let tc_cold_code10_ppm = tc_cold[10]
echo "tc_code0_ppm = $&tc_code0_ppm"
echo "tc_code10_ppm = $&tc_code10_ppm"
echo "tc_code63_ppm = $&tc_code63_ppm"
echo "tc_cold_code10_ppm = $&tc_cold_code10_ppm"
echo "tc_step_min_ppm = $&step_min"
echo "tc_step_max_ppm = $&step_max"
echo "plate_ma_25c = $&plate_ma_25c"
echo "plate_spread_25c_pct = $&spread"
echo "bls_min_v = $&bls_min_v"
echo "bls_max_v = $&bls_max_v"
echo "bh_cold_v = $&bh_cold_v"
echo "bh_hot_v = $&bh_hot_v"
echo "bh_headroom_v = $&bh_headroom_v"
echo "bls_vmode_mv = $&bls_vmode_mv"
.endc
.end
