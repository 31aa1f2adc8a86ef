noise: input-referred amplifier noise at 100 kHz in the reset state, plate noiseless
.param trim_code=16 plate_gain=1.0 supply_start=0 run=0
.param ripple=0 sense=0 t_ripple=1 t_sense=1
* averager sampling capacitor, as drawn in hall_avg
.param c_sample=2p
.include ../cells/hall_frontend.spice
.include frontend_tb.inc
xfe vdd 0 vddd vref clk rst_n trim0 trim1 trim2 trim3 trim4 c1 c2 c3 c4 out outref valid hall_frontend
vb b 0 0
.csparam c_sample={c_sample}

* reset holds phase 0, so vc2 in series with c2 drives the sense pair
.control
optran 0 0 0 50n 60u 0
noise v(xfe.xcore.va, outref) vc2 lin 1 100k 100k 1
let gain = onoise_spectrum / inoise_spectrum
let inamp = inoise_spectrum
let switch = onoise_n.xfe.xcore.xspin.xsan2.nsg13_hv_nmos / gain
let resistor = onoise_n.xfe.xcore.xamp.xr1_1.nr1 / gain

noise v(out, outref) vc2 lin 1 100k 100k
let averager = onoise_spectrum / 100

* four samples a frame of 2 kT/C_S each, scaled by C_S/C_F = 1/4 and by 100,
* spread over the 12.5 kHz Nyquist band of the 25 kHz frame rate. it is taken
* at 125 C at every corner, the upper bound over the temperature range
let kelvin = 398.15
let ktc = sqrt(4 * 2 * 1.380649e-23 * kelvin / c_sample) / 4 / 100 / sqrt(12.5e3)

let en = sqrt(noise1.inamp^2 + averager^2 + ktc^2)
let en_nv_rthz = en * 1e9
let inamp_nv = noise1.inamp * 1e9
let averager_nv = averager * 1e9
let ktc_nv = ktc * 1e9
let switch_nv = noise1.switch * 1e9
let resistor_nv = noise1.resistor * 1e9
echo "en_inamp_nv_rthz = $&inamp_nv"
echo "en_averager_nv_rthz = $&averager_nv"
echo "en_ktc_nv_rthz = $&ktc_nv"
echo "en_sense_switch_nv_rthz = $&switch_nv"
echo "en_r1_nv_rthz = $&resistor_nv"
echo "en_nv_rthz = $&en_nv_rthz"
.endc
.end
