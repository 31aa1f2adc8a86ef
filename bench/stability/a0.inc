* loops: a0 a0open a0cm a0cmhot
* bias_ibuf, bias_iavg and bias_vref come from bias.inc

.model a0_plate hall_plate tc_res=1 tc_hall=0 noise=0 plate_gain=1

* current mode: arms fixed at their -40 c and 125 c values, so that the feedback factor is
* the cold one (1/4.6) or the hot one (1/9.3) at every corner
.model a0cm_plate hall_plate tc_res=0 tc_hall=0 noise=0 plate_gain=1 r_arm={4e3/1.441}
.model a0cmhot_plate hall_plate tc_res=0 tc_hall=0 noise=0 plate_gain=1 r_arm={4e3/0.611}
vbias_vset bias_vset 0 dc 0.2

* a0 driving the plate through hall_spin in phase 0, as in reset
* the enables come from the driver's own output gates with their inputs tied, so they
* sit at the rails through the driver's output resistance
xbias_a0 vdd 0 bias_vref bias_a0_bhs tx_a0 bias_ibuf bias_vset a0_bls 0 hall_biasbuf_amp
xbias_a0_hold ty_a0 bias_a0_bhs a0_bls 0 hall_biasbuf_hold
vtian_a0 tx_a0 ty_a0 dc 0 ac {tian_v}
itian_a0 0 ty_a0 dc 0 ac {tian_i}
xbias_a0_spin vdd 0 ty_a0 bias_a0_bhs a0_inp a0_inn a0_c1 a0_c2 a0_c3 a0_c4
+ a0_ebh1 a0_ebh2 a0_ebh3 a0_ebh4 a0_ebl1 a0_ebl2 a0_ebl3 a0_ebl4 a0_esa a0_esb a0_bls 0 0 0 hall_spin
na0_plate a0_c1 a0_c2 a0_c3 a0_c4 0 a0_plate

* phase 0: bh on c1, bl on c3, sense pair a
xa0_kh1 0 0 a0_ebh1 vdd 0 hall_drv_nor2
xa0_kh2 vdd 0 a0_ebh2 vdd 0 hall_drv_nor2
xa0_kh3 vdd 0 a0_ebh3 vdd 0 hall_drv_nor2
xa0_kh4 vdd 0 a0_ebh4 vdd 0 hall_drv_nor2
xa0_kl1 vdd 0 a0_ebl1 vdd 0 hall_drv_nor2
xa0_kl2 vdd 0 a0_ebl2 vdd 0 hall_drv_nor2
xa0_kl3 0 0 a0_ebl3 vdd 0 hall_drv_nor2
xa0_kl4 vdd 0 a0_ebl4 vdd 0 hall_drv_nor2
xa0_sa 0 a0_esa vdd 0 hall_drv_inv
xa0_sb vdd a0_esb vdd 0 hall_drv_inv

* enable lines and sense inputs, as between the blocks
xa0_webh1 a0_ebh1 0 cparasitic c=30f
xa0_webh2 a0_ebh2 0 cparasitic c=30f
xa0_webh3 a0_ebh3 0 cparasitic c=30f
xa0_webh4 a0_ebh4 0 cparasitic c=30f
xa0_webl1 a0_ebl1 0 cparasitic c=30f
xa0_webl2 a0_ebl2 0 cparasitic c=30f
xa0_webl3 a0_ebl3 0 cparasitic c=30f
xa0_webl4 a0_ebl4 0 cparasitic c=30f
xa0_wesa a0_esa 0 cparasitic c=30f
xa0_wesb a0_esb 0 cparasitic c=30f

* a0 in a break-before-make gap: every matrix switch open, the plate hanging on them
xbias_a0open vdd 0 bias_vref bias_a0open_bhs tx_a0open bias_iavg bias_vset a0open_bls 0 hall_biasbuf_amp
xbias_a0open_hold ty_a0open bias_a0open_bhs a0open_bls 0 hall_biasbuf_hold
vtian_a0open tx_a0open ty_a0open dc 0 ac {tian_v}
itian_a0open 0 ty_a0open dc 0 ac {tian_i}
xbias_a0open_spin vdd 0 ty_a0open bias_a0open_bhs a0open_inp a0open_inn
+ a0open_c1 a0open_c2 a0open_c3 a0open_c4 a0open_ebh1 a0open_ebh2 a0open_ebh3 a0open_ebh4
+ a0open_ebl1 a0open_ebl2 a0open_ebl3 a0open_ebl4 a0open_esa a0open_esb a0open_bls 0 0 0 hall_spin
na0open_plate a0open_c1 a0open_c2 a0open_c3 a0open_c4 0 a0_plate
xa0open_kh1 vdd 0 a0open_ebh1 vdd 0 hall_drv_nor2
xa0open_kh2 vdd 0 a0open_ebh2 vdd 0 hall_drv_nor2
xa0open_kh3 vdd 0 a0open_ebh3 vdd 0 hall_drv_nor2
xa0open_kh4 vdd 0 a0open_ebh4 vdd 0 hall_drv_nor2
xa0open_kl1 vdd 0 a0open_ebl1 vdd 0 hall_drv_nor2
xa0open_kl2 vdd 0 a0open_ebl2 vdd 0 hall_drv_nor2
xa0open_kl3 vdd 0 a0open_ebl3 vdd 0 hall_drv_nor2
xa0open_kl4 vdd 0 a0open_ebl4 vdd 0 hall_drv_nor2
xa0open_sa vdd a0open_esa vdd 0 hall_drv_inv
xa0open_sb vdd a0open_esb vdd 0 hall_drv_inv
xa0open_webh1 a0open_ebh1 0 cparasitic c=30f
xa0open_webh2 a0open_ebh2 0 cparasitic c=30f
xa0open_webh3 a0open_ebh3 0 cparasitic c=30f
xa0open_webh4 a0open_ebh4 0 cparasitic c=30f
xa0open_webl1 a0open_ebl1 0 cparasitic c=30f
xa0open_webl2 a0open_ebl2 0 cparasitic c=30f
xa0open_webl3 a0open_ebl3 0 cparasitic c=30f
xa0open_webl4 a0open_ebl4 0 cparasitic c=30f
xa0open_wesa a0open_esa 0 cparasitic c=30f
xa0open_wesb a0open_esb 0 cparasitic c=30f

* a0 in current mode, phase 0, rs code 3 (the largest sense resistor)
ibias_a0cm_ib vdd bias_a0cm_ib dc 10u
xbias_a0cm vdd 0 bias_vref bias_a0cm_bhs tx_a0cm bias_a0cm_ib bias_vset a0cm_bls vdd hall_biasbuf_amp
xbias_a0cm_hold ty_a0cm bias_a0cm_bhs a0cm_bls 0 hall_biasbuf_hold
vtian_a0cm tx_a0cm ty_a0cm dc 0 ac {tian_v}
itian_a0cm 0 ty_a0cm dc 0 ac {tian_i}
xbias_a0cm_spin vdd 0 ty_a0cm bias_a0cm_bhs a0cm_inp a0cm_inn a0cm_c1 a0cm_c2 a0cm_c3 a0cm_c4
+ a0cm_ebh1 a0cm_ebh2 a0cm_ebh3 a0cm_ebh4 a0cm_ebl1 a0cm_ebl2 a0cm_ebl3 a0cm_ebl4
+ a0cm_esa a0cm_esb a0cm_bls vdd vdd vdd hall_spin
na0cm_plate a0cm_c1 a0cm_c2 a0cm_c3 a0cm_c4 0 a0cm_plate
xa0cm_kh1 0 0 a0cm_ebh1 vdd 0 hall_drv_nor2
xa0cm_kh2 vdd 0 a0cm_ebh2 vdd 0 hall_drv_nor2
xa0cm_kh3 vdd 0 a0cm_ebh3 vdd 0 hall_drv_nor2
xa0cm_kh4 vdd 0 a0cm_ebh4 vdd 0 hall_drv_nor2
xa0cm_kl1 vdd 0 a0cm_ebl1 vdd 0 hall_drv_nor2
xa0cm_kl2 vdd 0 a0cm_ebl2 vdd 0 hall_drv_nor2
xa0cm_kl3 0 0 a0cm_ebl3 vdd 0 hall_drv_nor2
xa0cm_kl4 vdd 0 a0cm_ebl4 vdd 0 hall_drv_nor2
xa0cm_sa 0 a0cm_esa vdd 0 hall_drv_inv
xa0cm_sb vdd a0cm_esb vdd 0 hall_drv_inv
xa0cm_webh1 a0cm_ebh1 0 cparasitic c=30f
xa0cm_webh2 a0cm_ebh2 0 cparasitic c=30f
xa0cm_webh3 a0cm_ebh3 0 cparasitic c=30f
xa0cm_webh4 a0cm_ebh4 0 cparasitic c=30f
xa0cm_webl1 a0cm_ebl1 0 cparasitic c=30f
xa0cm_webl2 a0cm_ebl2 0 cparasitic c=30f
xa0cm_webl3 a0cm_ebl3 0 cparasitic c=30f
xa0cm_webl4 a0cm_ebl4 0 cparasitic c=30f
xa0cm_wesa a0cm_esa 0 cparasitic c=30f
xa0cm_wesb a0cm_esb 0 cparasitic c=30f
xa0cm_wbls a0cm_bls 0 cparasitic c=40f

* the same at the hot feedback factor, for the loop gain
ibias_a0cmhot_ib vdd bias_a0cmhot_ib dc 10u
xbias_a0cmhot vdd 0 bias_vref bias_a0cmhot_bhs tx_a0cmhot bias_a0cmhot_ib bias_vset a0cmhot_bls vdd hall_biasbuf_amp
xbias_a0cmhot_hold ty_a0cmhot bias_a0cmhot_bhs a0cmhot_bls 0 hall_biasbuf_hold
vtian_a0cmhot tx_a0cmhot ty_a0cmhot dc 0 ac {tian_v}
itian_a0cmhot 0 ty_a0cmhot dc 0 ac {tian_i}
xbias_a0cmhot_spin vdd 0 ty_a0cmhot bias_a0cmhot_bhs a0cmhot_inp a0cmhot_inn a0cmhot_c1 a0cmhot_c2 a0cmhot_c3 a0cmhot_c4
+ a0cmhot_ebh1 a0cmhot_ebh2 a0cmhot_ebh3 a0cmhot_ebh4 a0cmhot_ebl1 a0cmhot_ebl2 a0cmhot_ebl3 a0cmhot_ebl4
+ a0cmhot_esa a0cmhot_esb a0cmhot_bls vdd vdd vdd hall_spin
na0cmhot_plate a0cmhot_c1 a0cmhot_c2 a0cmhot_c3 a0cmhot_c4 0 a0cmhot_plate
xa0cmhot_kh1 0 0 a0cmhot_ebh1 vdd 0 hall_drv_nor2
xa0cmhot_kh2 vdd 0 a0cmhot_ebh2 vdd 0 hall_drv_nor2
xa0cmhot_kh3 vdd 0 a0cmhot_ebh3 vdd 0 hall_drv_nor2
xa0cmhot_kh4 vdd 0 a0cmhot_ebh4 vdd 0 hall_drv_nor2
xa0cmhot_kl1 vdd 0 a0cmhot_ebl1 vdd 0 hall_drv_nor2
xa0cmhot_kl2 vdd 0 a0cmhot_ebl2 vdd 0 hall_drv_nor2
xa0cmhot_kl3 0 0 a0cmhot_ebl3 vdd 0 hall_drv_nor2
xa0cmhot_kl4 vdd 0 a0cmhot_ebl4 vdd 0 hall_drv_nor2
xa0cmhot_sa 0 a0cmhot_esa vdd 0 hall_drv_inv
xa0cmhot_sb vdd a0cmhot_esb vdd 0 hall_drv_inv
xa0cmhot_webh1 a0cmhot_ebh1 0 cparasitic c=30f
xa0cmhot_webh2 a0cmhot_ebh2 0 cparasitic c=30f
xa0cmhot_webh3 a0cmhot_ebh3 0 cparasitic c=30f
xa0cmhot_webh4 a0cmhot_ebh4 0 cparasitic c=30f
xa0cmhot_webl1 a0cmhot_ebl1 0 cparasitic c=30f
xa0cmhot_webl2 a0cmhot_ebl2 0 cparasitic c=30f
xa0cmhot_webl3 a0cmhot_ebl3 0 cparasitic c=30f
xa0cmhot_webl4 a0cmhot_ebl4 0 cparasitic c=30f
xa0cmhot_wesa a0cmhot_esa 0 cparasitic c=30f
xa0cmhot_wesb a0cmhot_esb 0 cparasitic c=30f
xa0cmhot_wbls a0cmhot_bls 0 cparasitic c=40f
