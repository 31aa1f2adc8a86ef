drift: electronic gain at -40, 25 and 125 C from one frame pair at -10 and +10 mT
.param trim_code=16 plate_gain=1.0 supply_start=0 run=1
.param ripple=0 sense=0 t_ripple=1 t_sense=1
.include ../cells/hall_frontend.spice
.include frontend_tb.inc

* -10 mT for frame 0, +10 mT from frame 1
vb b 0 pwl(0 -10 {t_run+t_frame+0.5u} -10 {t_run+t_frame+0.6u} 10)

.csparam t_run={t_run}
.options method=gear reltol=1e-4

.control
save v(out) v(outref)
let us = 1e-6
let w1a = t_run + 62*us
let w1b = t_run + 78*us
let w2a = t_run + 91*us
let w2b = t_run + 95*us
option temp = -40
tran 50n 121u 0 500n uic
let dout = v(out) - v(outref)
meas tran low_cold avg dout from=$&w1a to=$&w1b
meas tran high_cold avg dout from=$&w2a to=$&w2b

option temp = 25
tran 50n 121u 0 500n uic
let dout = v(out) - v(outref)
meas tran low_room avg dout from=$&w1a to=$&w1b
meas tran high_room avg dout from=$&w2a to=$&w2b

option temp = 125
tran 50n 121u 0 500n uic
let dout = v(out) - v(outref)
meas tran low_hot avg dout from=$&w1a to=$&w1b
meas tran high_hot avg dout from=$&w2a to=$&w2b

* gain from plate terminals to output, 20 mT at 81.6 uV/mT
let span = 20 * 81.6e-6
let gain_cold = (tran1.high_cold - tran1.low_cold) / span
let gain_room = (tran2.high_room - tran2.low_room) / span
let gain_hot = (tran3.high_hot - tran3.low_hot) / span
let drift_cold_pct = abs(gain_cold / gain_room - 1) * 100
let drift_hot_pct = abs(gain_hot / gain_room - 1) * 100
let gain_drift_pct = drift_cold_pct
if drift_hot_pct > drift_cold_pct
  let gain_drift_pct = drift_hot_pct
end
echo "gain_cold = $&gain_cold"
echo "gain_room = $&gain_room"
echo "gain_hot = $&gain_hot"
echo "drift_cold_pct = $&drift_cold_pct"
echo "drift_hot_pct = $&drift_hot_pct"
echo "gain_drift_pct = $&gain_drift_pct"
.endc
.end
