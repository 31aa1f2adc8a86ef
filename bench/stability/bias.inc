* loops: a0 a0open a6 a6sink

* bias and reference
xbias_ibias vdd 0 bias_ibuf bias_iamp bias_iavg bias_iref hall_ibias
vbias_vref bias_vref 0 dc 2.0

* plate stand-in, 4 kOhm at 25 C, 2.78 kOhm at -40 C, 6.45 kOhm at 125 C
.model bias_rplate r tnom=25 tc1=5.257e-3 tc2=8.685e-6

* a0 driving the plate through the matrix stand-ins
xbias_a0 vdd 0 bias_vref bias_a0_bhs tx_a0 bias_ibuf hall_biasbuf_amp
xbias_a0_hold ty_a0 bias_a0_bhs 0 hall_biasbuf_hold
vtian_a0 tx_a0 ty_a0 dc 0 ac {tian_v}
itian_a0 0 ty_a0 dc 0 ac {tian_i}
cbias_a0_bh ty_a0 0 2p
rbias_a0_swh ty_a0 bias_a0_c1 75
rbias_a0_plate bias_a0_c1 bias_a0_c3 bias_rplate r=4k
rbias_a0_swl bias_a0_c3 0 20
rbias_a0_kelvin bias_a0_c1 bias_a0_bhs 500
cbias_a0_bhs bias_a0_bhs 0 2p

* a0 with the matrix open, held by its local feedback alone
xbias_a0open vdd 0 bias_vref bias_a0open_bhs tx_a0open bias_iavg hall_biasbuf_amp
xbias_a0open_hold ty_a0open bias_a0open_bhs 0 hall_biasbuf_hold
vtian_a0open tx_a0open ty_a0open dc 0 ac {tian_v}
itian_a0open 0 ty_a0open dc 0 ac {tian_i}
cbias_a0open_bh ty_a0open 0 2p
cbias_a0open_bhs bias_a0open_bhs 0 2p

* a6 sourcing 50 uA into 20 pF
xbias_a6_div bias_vref bias_a6_mid 0 hall_refbuf_div
xbias_a6 vdd 0 bias_a6_mid ty_a6 tx_a6 bias_iref hall_refbuf_amp
vtian_a6 tx_a6 ty_a6 dc 0 ac {tian_v}
itian_a6 0 ty_a6 dc 0 ac {tian_i}
cbias_a6_load ty_a6 0 20p
ibias_a6_load ty_a6 0 dc 50u

* a6 sinking 50 uA into 20 pF
xbias_a6sink_div bias_vref bias_a6sink_mid 0 hall_refbuf_div
xbias_a6sink vdd 0 bias_a6sink_mid ty_a6sink tx_a6sink bias_iamp hall_refbuf_amp
vtian_a6sink tx_a6sink ty_a6sink dc 0 ac {tian_v}
itian_a6sink 0 ty_a6sink dc 0 ac {tian_i}
cbias_a6sink_load ty_a6sink 0 20p
ibias_a6sink_load vdd ty_a6sink dc 50u
