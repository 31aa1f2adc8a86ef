psrr: supply rejection at 1 MHz in the reset state, by lock-in on a transient
.param trim_code=16 plate_gain=1.0 supply_start=0 run=0
.param ripple=10m sense=0.2m t_ripple=40u t_sense=70u tc_hall=0
.param imode=0 tc_code=10 rs_code=1
.include ../cells/hall_frontend.spice
.include frontend_tb.inc
xfe vdd 0 vddd vref clk rst_n trim0 trim1 trim2 trim3 trim4 c1 c2 c3 c4 out outref valid
+ imode tc0 tc1 tc2 tc3 tc4 tc5 rs0 rs1 hall_frontend
vb b 0 0
.options method=gear reltol=1e-4

* reset is held and the clock stopped, so the front end sits in phase 0 with a4 in
* reset and a5 tracking. 10 mV of 1 MHz ripple rides on vdd from 40 to 70 us, then a
* 0.4 mV differential 1 MHz signal is applied at the sense contacts. each response is
* taken over ten whole periods by correlation with sine and cosine.
* the ref and plate parts are printed to show the paths and are not added into
* psrr_db, since both already reach va - ref.
.control
save v(xfe.xcore.va) v(outref) v(out) v(xfe.xcore.inp) v(xfe.xcore.inn)
tran 10n 90u 0 50n uic
let w = 2*pi*1e6
let s = sin(w*time)
let c = cos(w*time)
let va = v(xfe.xcore.va) - v(outref)
let vo = v(out) - v(outref)
let vs = v(xfe.xcore.inp) - v(xfe.xcore.inn)
let vas = va*s
let vac = va*c
let vos = vo*s
let voc = vo*c
let vss = vs*s
let vsc = vs*c
let vrs = v(outref)*s
let vrc = v(outref)*c
meas tran ra_s integ vas from=55u to=65u
meas tran ra_c integ vac from=55u to=65u
meas tran ro_s integ vos from=55u to=65u
meas tran ro_c integ voc from=55u to=65u
meas tran rr_s integ vrs from=55u to=65u
meas tran rr_c integ vrc from=55u to=65u
meas tran rp_s integ vss from=55u to=65u
meas tran rp_c integ vsc from=55u to=65u
meas tran ga_s integ vas from=78u to=88u
meas tran ga_c integ vac from=78u to=88u
meas tran gs_s integ vss from=78u to=88u
meas tran gs_c integ vsc from=78u to=88u

* amplitudes, 2/T times the correlation over T = 10 us
let k = 2/10e-6
let inamp_supply = k*sqrt(ra_s^2 + ra_c^2) / 10m
let avg_supply = k*sqrt(ro_s^2 + ro_c^2) / 10m
let gain = sqrt(ga_s^2 + ga_c^2) / sqrt(gs_s^2 + gs_c^2)
let ref_supply = k*sqrt(rr_s^2 + rr_c^2) / 10m
let plate_supply = k*sqrt(rp_s^2 + rp_c^2) / 10m

* input-referred ripple per volt on vdd, both parts added
let inamp_ref = inamp_supply / gain
let avg_ref = avg_supply / 100
let psrr_db = -db(inamp_ref + avg_ref)
let psrr_inamp_db = -db(inamp_ref)
let psrr_avg_db = -db(avg_ref)

* ref ripple referred by the same gain, as if va did not follow it, and the
* differential ripple that the plate path leaves at the in-amp input
let psrr_ref_db = -db(ref_supply / gain)
let psrr_plate_db = -db(plate_supply)
echo "gain_1mhz = $&gain"
echo "psrr_inamp_db = $&psrr_inamp_db"
echo "psrr_avg_db = $&psrr_avg_db"
echo "psrr_ref_db = $&psrr_ref_db"
echo "psrr_plate_db = $&psrr_plate_db"
echo "psrr_db = $&psrr_db"
.endc
.end
