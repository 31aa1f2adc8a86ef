.subckt hall_refbuf VDD VSS VREF REF IB
xdiv VREF mid VSS hall_refbuf_div
xamp VDD VSS mid REF REF IB hall_refbuf_amp
.ends

* divider and amplifier are separate subcircuits so that a loop-gain probe can break
* the unity feedback between OUT and INN

.subckt hall_refbuf_div VREF MID VSS
* four equal 100 kOhm units, one above MID and three below
xr1 VREF MID VSS rppd w=0.5u l=48u b=3 ; unit
xr2 MID m2 VSS rppd w=0.5u l=48u b=3 ; unit
xr3 m2 m3 VSS rppd w=0.5u l=48u b=3 ; unit
xr4 m3 VSS VSS rppd w=0.5u l=48u b=3 ; unit
.ends

.subckt hall_refbuf_amp VDD VSS INP INN OUT IB

* bias
xmb IB IB VSS VSS sg13_hv_nmos w=2u l=2u ng=1 ; unit
xmt tail IB VSS VSS sg13_hv_nmos w=2u l=2u ng=1 ; 10 uA tail
xmpbn pb IB VSS VSS sg13_hv_nmos w=1u l=2u ng=1 ; 5 uA
xmpb pb pb VDD VDD sg13_hv_pmos w=2u l=2u ng=1 ; pmos reference

* input stage
xm1 dn INN tail VSS sg13_hv_nmos w=2u l=2u ng=1 ; low w/l drops the tail node, keeps xm2 saturated at ff_hot
xm2 gn INP tail VSS sg13_hv_nmos w=2u l=2u ng=1 ; low w/l drops the tail node, keeps xm2 saturated at ff_hot
xm3 d d VDD VDD sg13_hv_pmos w=4u l=1u ng=1 ; same density as xm6
xm4 g d VDD VDD sg13_hv_pmos w=4u l=1u ng=1 ; same density as xm6

* class-ab control
* The floating pair sits in series with xm4 and xm2, so it carries exactly half the
* tail current and adds no current of its own to the high-impedance nodes.
xmpab gn vbp g VDD sg13_hv_pmos w=4u l=1u ng=1 ; 2.5 uA, matches xmrp2
xmnab g vbn gn VSS sg13_hv_nmos w=2u l=1u ng=1 ; 2.5 uA, matches xmrn2
xmpabd dn vbp d VDD sg13_hv_pmos w=4u l=1u ng=1 ; dummy pair, equal drain voltages on xm1 and xm2
xmnabd d vbn dn VSS sg13_hv_nmos w=2u l=1u ng=1 ; dummy pair, equal drain voltages on xm1 and xm2

* translinear references, 30 uA quiescent in xm6 and xm7
xmrn1 vbn pb VDD VDD sg13_hv_pmos w=1u l=2u ng=1 ; 2.5 uA
xmrn2 vbn vbn rn VSS sg13_hv_nmos w=2u l=1u ng=1 ; replica of xmnab
xmrn3 rn rn VSS VSS sg13_hv_nmos w=1u l=2u ng=1 ; replica of xm7, 1/12
xmrp1 vbp IB VSS VSS sg13_hv_nmos w=0.5u l=2u ng=1 ; 2.5 uA
xmrp2 vbp vbp rp VDD sg13_hv_pmos w=4u l=1u ng=1 ; replica of xmpab
xmrp3 rp rp VDD VDD sg13_hv_pmos w=2u l=1u ng=1 ; replica of xm6, 1/12

* push-pull output
xm6 OUT g VDD VDD sg13_hv_pmos w=24u l=1u ng=6 ; sources 50 uA with margin
xm7 OUT gn VSS VSS sg13_hv_nmos w=12u l=2u ng=6 ; sinks 50 uA with margin, long l raises gn at ff_hot

* miller compensation
xrz1 g z1 VSS rppd w=1u l=8u b=0 ; 2 kOhm
xrz2 gn z2 VSS rppd w=1u l=8u b=0 ; 2 kOhm
xcc1 z1 OUT cap_cmim w=45u l=45u ; 3 pF, 0.7 MHz unity gain with 20 pF
xcc2 z2 OUT cap_cmim w=45u l=45u ; 3 pF
.ends
