.subckt hall_refbuf VDD VSS VREF REF IB VQ
xdiv VREF mid VSS VQ hall_refbuf_ladder
xamp VDD VSS mid REF REF IB hall_refbuf_amp
xdec REF VSS hall_refbuf_dec

* wire loads
xwmid mid VSS cparasitic c=10f ; divider tap to the input pair, about 50 um
.ends

* divider, amplifier and decoupling are separate subcircuits so that a loop-gain probe
* can break the unity feedback between OUT and INN with the real capacitor in place

.subckt hall_refbuf_div VREF MID VSS
xladder VREF MID VSS vq hall_refbuf_ladder
.ends

* the lowest tap (VQ, 0.5 V) sets hall_tcset's output, so it may carry gates only
.subckt hall_refbuf_ladder VREF MID VSS VQ
* four equal 100 kOhm units, one above MID and three below
xr1 VREF MID VSS rppd w=0.5u l=48u b=3 ; unit
xr2 MID m2 VSS rppd w=0.5u l=48u b=3 ; unit
xr3 m2 VQ VSS rppd w=0.5u l=48u b=3 ; unit
xr4 VQ VSS VSS rppd w=0.5u l=48u b=3 ; unit

* wire loads
xwm2 m2 VSS cparasitic c=5f ; unit to unit
xwm3 VQ VSS cparasitic c=5f ; unit to unit
.ends

* a6 is a current-mirror ota whose one high-impedance node is REF, so the decoupling
* capacitor is its compensation. every output-stage gate hangs on a diode referred to its
* own rail, which leaves only drain conductance to carry supply ripple into REF.
.subckt hall_refbuf_amp VDD VSS INP INN OUT IB

* bias
xmb IB IB VSS VSS sg13_hv_nmos w=2u l=2u ng=1 ; unit
xmt tail IB VSS VSS sg13_hv_nmos w=2u l=2u ng=1 ; 10 uA tail

* input stage
xm1 d1 INN tail VSS sg13_hv_nmos w=40u l=2u ng=4 ; wide for weak inversion, gm near 0.15 mS at 5 uA
xm2 d2 INP tail VSS sg13_hv_nmos w=40u l=2u ng=4 ; wide for weak inversion, gm near 0.15 mS at 5 uA
xm3 d1 d1 VDD VDD sg13_hv_pmos w=4u l=2u ng=1 ; unit
xm4 d2 d2 VDD VDD sg13_hv_pmos w=4u l=2u ng=1 ; unit

* output mirrors, b = 6
* the gain sets how much of the sampling charge reaches REF, not the decoupling
xm5 OUT d2 VDD VDD sg13_hv_pmos w=24u l=2u ng=6 ; six units, sources 30 uA
xm6 d3 d1 VDD VDD sg13_hv_pmos w=24u l=2u ng=6 ; six units
xm7 d3 d3 VSS VSS sg13_hv_nmos w=12u l=2u ng=3 ; three units
xm8 OUT d3 VSS VSS sg13_hv_nmos w=12u l=2u ng=3 ; three units, sinks 30 uA

* wire loads
xwt tail VSS cparasitic c=5f
xwd1 d1 VSS cparasitic c=10f ; pair to xm6
xwd2 d2 VSS cparasitic c=10f ; pair to xm5
xwd3 d3 VSS cparasitic c=10f ; xm6 to the nmos mirror
.ends

* 50 pF of decoupling on REF, twenty 2.5 pF units. it sets A6's unity gain near 1.5 MHz
* and shunts what supply ripple the output stage passes.
.subckt hall_refbuf_dec REF VSS
xc1 REF VSS cap_cmim w=40.8u l=40.8u ; unit
xc2 REF VSS cap_cmim w=40.8u l=40.8u
xc3 REF VSS cap_cmim w=40.8u l=40.8u
xc4 REF VSS cap_cmim w=40.8u l=40.8u
xc5 REF VSS cap_cmim w=40.8u l=40.8u
xc6 REF VSS cap_cmim w=40.8u l=40.8u
xc7 REF VSS cap_cmim w=40.8u l=40.8u
xc8 REF VSS cap_cmim w=40.8u l=40.8u
xc9 REF VSS cap_cmim w=40.8u l=40.8u
xc10 REF VSS cap_cmim w=40.8u l=40.8u
xc11 REF VSS cap_cmim w=40.8u l=40.8u
xc12 REF VSS cap_cmim w=40.8u l=40.8u
xc13 REF VSS cap_cmim w=40.8u l=40.8u
xc14 REF VSS cap_cmim w=40.8u l=40.8u
xc15 REF VSS cap_cmim w=40.8u l=40.8u
xc16 REF VSS cap_cmim w=40.8u l=40.8u
xc17 REF VSS cap_cmim w=40.8u l=40.8u
xc18 REF VSS cap_cmim w=40.8u l=40.8u
xc19 REF VSS cap_cmim w=40.8u l=40.8u
xc20 REF VSS cap_cmim w=40.8u l=40.8u

* wire loads
xwdec REF VSS cparasitic c=100f ; strap across the array, about 500 um
.ends
