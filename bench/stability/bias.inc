* loops: a6 a6sink

* bias and reference
xbias_ibias vdd 0 bias_ibuf bias_iamp bias_iavg bias_iref hall_ibias
vbias_vref bias_vref 0 dc 2.0

* a6 with the load that REF sees in the front end: its own decoupling, the averager's
* filtered switch reference, the hold capacitor and 0.5 pF of wiring. the switched
* sampling capacitors only add to it, so they are left out. 10 uA each way brackets the
* in-amp's feedback resistors with margin.

* a6 sourcing 10 uA
xbias_a6_div bias_vref bias_a6_mid 0 hall_refbuf_div
xbias_a6 vdd 0 bias_a6_mid ty_a6 tx_a6 bias_iref hall_refbuf_amp
vtian_a6 tx_a6 ty_a6 dc 0 ac {tian_v}
itian_a6 0 ty_a6 dc 0 ac {tian_i}
xbias_a6_dec ty_a6 0 hall_refbuf_dec
xbias_a6_refs ty_a6 bias_a6_refs 0 hall_avg_refs
xbias_a6_hold ty_a6 0 cap_cmim w=36.5u l=36.5u
cbias_a6_wire ty_a6 0 0.5p
ibias_a6_load ty_a6 0 dc 10u

* a6 sinking 10 uA
xbias_a6sink_div bias_vref bias_a6sink_mid 0 hall_refbuf_div
xbias_a6sink vdd 0 bias_a6sink_mid ty_a6sink tx_a6sink bias_iamp hall_refbuf_amp
vtian_a6sink tx_a6sink ty_a6sink dc 0 ac {tian_v}
itian_a6sink 0 ty_a6sink dc 0 ac {tian_i}
xbias_a6sink_dec ty_a6sink 0 hall_refbuf_dec
xbias_a6sink_refs ty_a6sink bias_a6sink_refs 0 hall_avg_refs
xbias_a6sink_hold ty_a6sink 0 cap_cmim w=36.5u l=36.5u
cbias_a6sink_wire ty_a6sink 0 0.5p
ibias_a6sink_load vdd ty_a6sink dc 10u
