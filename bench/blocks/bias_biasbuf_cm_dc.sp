hall_biasbuf in current mode, matrix and plate in phase 0, dc over temperature
.include ../../cells/hall_biasbuf.spice
.include ../../cells/hall_spin.spice

.param vset_nom=0.2
vdd vdd 0 {vdd}
vref vref 0 dc 2.0
vset vset 0 dc {vset_nom}
vim im 0 dc {vdd}
vrs0 rs0 0 dc 0
vrs1 rs1 0 dc 0
iib vdd ib dc 10u
xa0 vdd 0 vref bhs bh ib vset bls im hall_biasbuf

* matrix held in phase 0
xspin vdd 0 bh bhs inp inn c1 c2 c3 c4 vdd 0 0 0 0 0 vdd 0 vdd 0 bls im rs0 rs1 hall_spin
.model plate_model hall_plate tc_res=1 tc_hall=0 noise=0 plate_gain=1
vplate c3 p3 0
nplate c1 c2 p3 c4 0 plate_model
cinp inp 0 2p
cinn inn 0 2p

.options method=gear reltol=1e-4

.control
save v(vdd) v(bh) v(bls) v(xspin.bl) v(vset) i(vplate) i(vdd)
option temp=25
op
let supply = v(vdd)
set high = "$&supply"

* plate current at 25 c for each rs code
alter vrs0 dc = 0
alter vrs1 dc = 0
op
let ma_code = -i(vplate)
set ma0 = $&ma_code
alter vrs0 dc = $high
op
let ma_code = -i(vplate)
set ma1 = $&ma_code
alter vrs0 dc = 0
alter vrs1 dc = $high
op
let ma_code = -i(vplate)
set ma2 = $&ma_code
alter vrs0 dc = $high
op
let ma_code = -i(vplate)
set ma3 = $&ma_code

* the code nearest 0.245 mA, as the trim would pick it
let ma = vector(4)
let ma[0] = $ma0
let ma[1] = $ma1
let ma[2] = $ma2
let ma[3] = $ma3
let dev = abs(ma - 0.245e-3)
let best = 0
let k = 1
repeat 3
  if dev[k] lt dev[best]
    let best = k
  end
  let k = k + 1
end
let bit0 = best - 2*floor(best/2)
let bit1 = floor(best/2)
echo "rs_code = $&best"
set level0 = $&bit0
set level1 = $&bit1
if $level0 eq 1
  alter vrs0 dc = $high
else
  alter vrs0 dc = 0
end
if $level1 eq 1
  alter vrs1 dc = $high
else
  alter vrs1 dc = 0
end

* fixed v_set over temperature at that code
option temp=-40
op
let ma = -i(vplate)*1e3
let bh_v = v(bh)
let err = (v(bls) - v(vset))*1e3
echo "plate_ma_cold = $&ma"
echo "bh_cold_v = $&bh_v"
echo "sense_error_mv_cold = $&err"
option temp=25
op
let ma = -i(vplate)*1e3
let bh_v = v(bh)
let err = (v(bls) - v(vset))*1e3
let iq = (-i(vdd) + i(vplate) - 10u)*1e6
echo "plate_ma_25c = $&ma"
echo "bh_25c_v = $&bh_v"
echo "sense_error_mv_25c = $&err"
echo "iq_cm_ua = $&iq"
option temp=125
op
let ma = -i(vplate)*1e3
let bh_v = v(bh)
let err = (v(bls) - v(vset))*1e3
echo "plate_ma_hot = $&ma"
echo "bh_fixed_hot_v = $&bh_v"
echo "sense_error_mv_hot = $&err"

* top tc code at 125 c, +1325 ppm/K of plate current on the sense resistor's own tc
alter vset dc = 0.2313
op
let ma = -i(vplate)*1e3
let bh_v = v(bh)
echo "plate_ma_hot_top = $&ma"
echo "bh_hot_v = $&bh_v"

* code 0 draws the most current
alter vrs0 dc = 0
alter vrs1 dc = 0
op
let bh_v = v(bh)
echo "bh_hot_code0_v = $&bh_v"

* voltage mode at -40 c, the plate at its cold 0.72 mA, taps at code 3 (the top)
alter vset dc = 0.2
alter vim dc = 0
alter vrs0 dc = $high
alter vrs1 dc = $high
option temp=-40
op
let ma = -i(vplate)*1e3
let bls_top = v(xspin.bl)*1e3
let bls_pin = v(bls)*1e3
echo "plate_ma_vmode_cold = $&ma"
echo "bls_vmode_mv = $&bls_top"
echo "bls_pin_vmode_mv = $&bls_pin"
.endc
.end
