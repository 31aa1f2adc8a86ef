* loops: tcset
* bias_vref comes from bias.inc

* hall_tcset's amplifier forcing vq across its resistor, broken between f and xmb's gate,
* with vq from hall_refbuf's own ladder, tc code 0 and the filter in
xtcset_div bias_vref tcset_mid 0 tcset_vq hall_refbuf_ladder
xtcset_core vdd 0 tcset_n1 tcset_p hall_tcset_core
xtcset_amp vdd 0 tcset_vq tx_tcset ty_tcset tcset_c tcset_p hall_tcset_amp
vtian_tcset tx_tcset ty_tcset dc 0 ac {tian_v}
itian_tcset 0 ty_tcset dc 0 ac {tian_i}
xtcset_out vdd 0 tcset_c tcset_n1 tcset_p tcset_vset 0 0 0 0 0 0 vdd hall_tcset_out

* wiring as in the front end
xtcset_wvq tcset_vq 0 cparasitic c=30f
xtcset_wvset tcset_vset 0 cparasitic c=50f
