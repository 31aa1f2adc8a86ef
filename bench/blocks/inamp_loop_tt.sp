hall_inamp loop gains
.include ../../cells/hall_ibias.spice
.include ../../cells/hall_inamp_opamp.spice
.include ../stability/inamp.inc

.param tian_v=1 tian_i=0
vdd vdd 0 {vdd}

.control
save tx_a1 ty_a1 tx_a2 ty_a2 tx_a3 ty_a3 vtian_a1#branch vtian_a2#branch vtian_a3#branch
ac dec 20 10 1g
alterparam tian_v = 0
alterparam tian_i = 1
reset
ac dec 20 10 1g
foreach loop a1 a2 a3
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
end
.endc
.end
