stability: loop gain of every amplifier with a tian probe
.include ../cells/hall_ibias.spice
.include ../cells/hall_biasbuf.spice
.include ../cells/hall_spin.spice
.include ../cells/hall_drv.spice
.include ../cells/hall_refbuf.spice
.include ../cells/hall_inamp_opamp.spice
.include ../cells/hall_avg.spice
.include ../cells/hall_tcset.spice
.include stability/bias.inc
.include stability/a0.inc
.include stability/inamp.inc
.include stability/avg.inc
.include stability/tcset.inc

.param tian_v=1 tian_i=0
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}

* 1 Tohm from every node to ground gives the floating summing and hold nodes a dc path.
* without it Newton, gmin and source stepping all fail once every loop is in one deck.
* the highest resistance on those nodes is 1 Gohm, so loop gains move by 0.1 %; the
* margins at 1e12 and 1e13 agree within 0.01 deg at tt.
.option rshunt=1e12

.control
* a failed operating point must void the run instead of falling back to a transient
optran 1 1 1 1f 1f 0
op

* matrix enables of every a0 loop within 10 % of a rail
let rail = v(vdd)
let off_rail = 0
foreach enable a0_ebh1 a0_ebh2 a0_ebh3 a0_ebh4 a0_ebl1 a0_ebl2 a0_ebl3 a0_ebl4 a0_esa a0_esb a0open_ebh1 a0open_ebh2 a0open_ebh3 a0open_ebh4 a0open_ebl1 a0open_ebl2 a0open_ebl3 a0open_ebl4 a0open_esa a0open_esb a0cm_ebh1 a0cm_ebh2 a0cm_ebh3 a0cm_ebh4 a0cm_ebl1 a0cm_ebl2 a0cm_ebl3 a0cm_ebl4 a0cm_esa a0cm_esb a0cmhot_ebh1 a0cmhot_ebh2 a0cmhot_ebh3 a0cmhot_ebh4 a0cmhot_ebl1 a0cmhot_ebl2 a0cmhot_ebl3 a0cmhot_ebl4 a0cmhot_esa a0cmhot_esb
  let level = v($enable) / rail
  if (level gt 0.1) & (level lt 0.9)
    let off_rail = off_rail + 1
    echo "off rail: $enable"
  end
end
echo "enables_off_rail = $&off_rail"
* kept as a variable, since the vector stays in the operating point's plot
set off_rail_count = $&off_rail

* hall_tcset's amplifier must hold f on vq, which it can't with its core in the zero state
let tcset_offset_mv = abs(v(tx_tcset) - v(tcset_vq)) * 1e3
echo "tcset_offset_mv = $&tcset_offset_mv"
set tcset_held = 1
if tcset_offset_mv gt 5
  set tcset_held = 0
end

ac dec 20 10 1g
alterparam tian_v = 0
alterparam tian_i = 1
reset
ac dec 20 10 1g
let pm_min = 360
foreach loop a0 a0open a0cm a0cmhot a6 a6sink a1 a2 a3 a4rst a4xfer a4hold a5 a4rst2 a4xfer2 a4hold2 tcset
  let tv = -ac1.v(tx_$loop)/ac1.v(ty_$loop)
  let ti = -ac2.i(vtian_$loop)/(ac2.i(vtian_$loop)+1)
  let t = (tv*ti-1)/(tv+ti+2)
  let mag = abs(t)
  let ph = 180/pi*cph(t)
  meas ac fc_$loop when mag=1 fall=1
  meas ac phc_$loop find ph when mag=1 fall=1
  let pm = 180 + phc_$loop
  let pm = pm - 360*floor(pm/360)
  let dc = db(mag[0])
  let fcm = fc_$loop/1e6
  echo "pm_$loop = $&pm"
  echo "fc_mhz_$loop = $&fcm"
  echo "t0_db_$loop = $&dc"
  if pm < pm_min
    let pm_min = pm
  end
end
if $off_rail_count eq 0
  if $tcset_held eq 1
    echo "pm_min_deg = $&pm_min"
  end
end
.endc
.end
