hall_ibias operating point and line regulation
.include ../../cells/hall_ibias.spice

vdd vdd 0 {vdd}
xbias vdd 0 ibuf_m iamp iavg iref hall_ibias
vibuf ibuf_m ibuf 0

* block input diodes
xl1 ibuf ibuf 0 0 sg13_hv_nmos w=2u l=2u ng=1
xl2 iamp iamp 0 0 sg13_hv_nmos w=2u l=2u ng=1
xl3 iavg iavg 0 0 sg13_hv_nmos w=2u l=2u ng=1
xl4 iref iref 0 0 sg13_hv_nmos w=2u l=2u ng=1

.control
save i(vdd) i(vibuf)
op
let idd = -i(vdd)*1e6
let ibuf = i(vibuf)*1e6
echo "idd_ua = $&idd"
echo "ibuf_ua = $&ibuf"

dc vdd 3.0 3.6 0.1
let line = (i(vibuf)[6] - i(vibuf)[0])/i(vibuf)[3]/0.6*100
echo "line_pct_per_v = $&line"
.endc
.end
