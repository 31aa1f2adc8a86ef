* sources, plate and load around xfe, which the deck instantiates
* with supply_start=0 the supplies ramp from zero as at power-up. with run=0 the
* clock stays low and reset is held, which is the reset state. reset is released
* at 3 us and the sequencer runs from the third rising edge, at 25 us
.param t_run=25u t_frame=40u
.param bit0={floor(trim_code/1)-2*floor(trim_code/2)}
.param bit1={floor(trim_code/2)-2*floor(trim_code/4)}
.param bit2={floor(trim_code/4)-2*floor(trim_code/8)}
.param bit3={floor(trim_code/8)-2*floor(trim_code/16)}
.param bit4={floor(trim_code/16)-2*floor(trim_code/32)}
.param tcbit0={floor(tc_code/1)-2*floor(tc_code/2)}
.param tcbit1={floor(tc_code/2)-2*floor(tc_code/4)}
.param tcbit2={floor(tc_code/4)-2*floor(tc_code/8)}
.param tcbit3={floor(tc_code/8)-2*floor(tc_code/16)}
.param tcbit4={floor(tc_code/16)-2*floor(tc_code/32)}
.param tcbit5={floor(tc_code/32)-2*floor(tc_code/64)}
.param rsbit0={floor(rs_code/1)-2*floor(rs_code/2)}
.param rsbit1={floor(rs_code/2)-2*floor(rs_code/4)}

* supplies and reference
vdd vdd_dc 0 dc {vdd} pwl(0 {vdd*supply_start} 2u {vdd})
bripple vdd vdd_dc v={ripple}*sin(6.2831853e6*time)*(time>{t_ripple})*(time<{t_sense})
vddd vddd 0 dc {vddd} pwl(0 {vddd*supply_start} 2u {vddd})
vref vref 0 dc 2.0 pwl(0 {2.0*supply_start} 2u 2.0)

* clock and reset through 1 kohm, both held low when run=0
vclk clk_src 0 pulse(0 {vddd*run} 5u 5n 5n 4.995u 10u)
rclk clk_src clk 1k
vrst rst_src 0 pwl(0 0 3u 0 3.005u {vddd*run})
rrst rst_src rst_n 1k

* static trim code
vt0 trim0 0 {vdd*bit0}
vt1 trim1 0 {vdd*bit1}
vt2 trim2 0 {vdd*bit2}
vt3 trim3 0 {vdd*bit3}
vt4 trim4 0 {vdd*bit4}

* static mode, tc and rs pins
vim imode 0 {vdd*imode}
vtc0 tc0 0 {vdd*tcbit0}
vtc1 tc1 0 {vdd*tcbit1}
vtc2 tc2 0 {vdd*tcbit2}
vtc3 tc3 0 {vdd*tcbit3}
vtc4 tc4 0 {vdd*tcbit4}
vtc5 tc5 0 {vdd*tcbit5}
vrs0 rs0 0 {vdd*rsbit0}
vrs1 rs1 0 {vdd*rsbit1}

* plate, 1 V on b is 1 mT
.model plate_model hall_plate tc_res=1 tc_hall={tc_hall} noise=0 plate_gain={plate_gain}
nplate pc1 pc2 pc3 pc4 b plate_model
vc1 c1 pc1 dc 0 ac 0
vc2 c2 sc2 dc 0 ac 0
vc3 c3 pc3 dc 0 ac 0
vc4 c4 sc4 dc 0 ac 0

* 1 MHz ripple on vdd and a differential 1 MHz signal on the phase 0 sense
* contacts, for the supply-rejection bench only
bsense2 sc2 pc2 v={sense}*sin(6.2831853e6*time)*(time>{t_sense})
bsense4 sc4 pc4 v={-sense}*sin(6.2831853e6*time)*(time>{t_sense})

* next stage
cout out 0 5p
