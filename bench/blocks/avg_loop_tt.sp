hall_avg loop gain of a4 and a5 with a tian probe
.include ../../cells/hall_ibias.spice
.include ../../cells/hall_avg.spice
.include ../stability/avg.inc

.param tian_v=1 tian_i=0
.options method=gear reltol=1e-4

vdd vdd 0 {vdd}

.control
save all
ac dec 40 10 1g
let tv_a4rst = -v(tx_a4rst)/v(ty_a4rst)
let tv_a4xfer = -v(tx_a4xfer)/v(ty_a4xfer)
let tv_a4hold = -v(tx_a4hold)/v(ty_a4hold)
let tv_a5 = -v(tx_a5)/v(ty_a5)
let tv_a4rst2 = -v(tx_a4rst2)/v(ty_a4rst2)
let tv_a4xfer2 = -v(tx_a4xfer2)/v(ty_a4xfer2)
let tv_a4hold2 = -v(tx_a4hold2)/v(ty_a4hold2)
set first = $curplot
alterparam tian_v=0
alterparam tian_i=1
reset
ac dec 40 10 1g
foreach loop a4rst a4xfer a4hold a5 a4rst2 a4xfer2 a4hold2
  let ti = -i(vtian_$loop)/(i(vtian_$loop)+1)
  let tv = {$first}.tv_$loop
  let t = (tv*ti - 1)/(tv + ti + 2)
  let tmag = mag(t)
  let tph = cph(t)*180/pi
  let tdb = db(t)
  meas ac fc when tmag=1 fall=1
  meas ac phc find tph at=fc
  meas ac a0 find tdb at=10
  let pm = 180 + phc
  if pm > 360
    let pm = pm - 360
  end
  let fc_mhz = fc/1e6
  echo "pm_$loop = $&pm"
  echo "fc_mhz_$loop = $&fc_mhz"
  echo "dc_db_$loop = $&a0"
end
.endc
.end
