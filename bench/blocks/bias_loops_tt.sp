bias chain loop gains
.include ../../cells/hall_ibias.spice
.include ../../cells/hall_biasbuf.spice
.include ../../cells/hall_refbuf.spice

.param tian_v=1 tian_i=0
vdd vdd 0 {vdd}
.include ../stability/bias.inc

.control
save all
op
print v(tx_a0) v(bias_a0_bhs) v(tx_a0open) v(tx_a6) v(tx_a6sink) v(bias_a6_mid)
ac dec 20 100 1g
alterparam tian_v=0
alterparam tian_i=1
reset
ac dec 20 100 1g

foreach loop a0 a0open a6 a6sink
  let tv = -ac1.v(tx_$loop)/ac1.v(ty_$loop)
  let ti = -ac2.i(vtian_$loop)/(ac2.i(vtian_$loop)+1)
  let t = (tv*ti - 1)/(tv + ti + 2)
  let tmag = mag(t)
  let tph = 180/pi*cph(t)
  meas ac ugf when tmag=1 fall=1
  let pm = 180 + tph
  meas ac pmx find pm at=ugf
  let gdc = db(tmag[0])
  let ugf_mhz = ugf/1e6
  echo "pm_$loop = $&pmx"
  echo "ugf_mhz_$loop = $&ugf_mhz"
  echo "gain_db_$loop = $&gdc"
end
.endc
.end
