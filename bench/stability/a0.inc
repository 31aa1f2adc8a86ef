* loops: a0 a0open
* bias_ibuf, bias_iavg and bias_vref come from bias.inc

.model a0_plate hall_plate tc_res=1 tc_hall=0 noise=0 plate_gain=1

* a0 driving the plate through hall_spin in phase 0, as in reset
* the enables come from the driver's own output gates with their inputs tied, so they
* sit at the rails through the driver's output resistance
xbias_a0 vdd 0 bias_vref bias_a0_bhs tx_a0 bias_ibuf hall_biasbuf_amp
xbias_a0_hold ty_a0 bias_a0_bhs 0 hall_biasbuf_hold
vtian_a0 tx_a0 ty_a0 dc 0 ac {tian_v}
itian_a0 0 ty_a0 dc 0 ac {tian_i}
xbias_a0_spin vdd 0 ty_a0 bias_a0_bhs a0_inp a0_inn a0_c1 a0_c2 a0_c3 a0_c4
+ a0_ebh1 a0_ebh2 a0_ebh3 a0_ebh4 a0_ebl1 a0_ebl2 a0_ebl3 a0_ebl4 a0_esa a0_esb hall_spin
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
xbias_a0open vdd 0 bias_vref bias_a0open_bhs tx_a0open bias_iavg hall_biasbuf_amp
xbias_a0open_hold ty_a0open bias_a0open_bhs 0 hall_biasbuf_hold
vtian_a0open tx_a0open ty_a0open dc 0 ac {tian_v}
itian_a0open 0 ty_a0open dc 0 ac {tian_i}
xbias_a0open_spin vdd 0 ty_a0open bias_a0open_bhs a0open_inp a0open_inn
+ a0open_c1 a0open_c2 a0open_c3 a0open_c4 a0open_ebh1 a0open_ebh2 a0open_ebh3 a0open_ebh4
+ a0open_ebl1 a0open_ebl2 a0open_ebl3 a0open_ebl4 a0open_esa a0open_esb hall_spin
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
