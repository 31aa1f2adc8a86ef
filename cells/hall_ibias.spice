.subckt hall_ibias VDD VSS IBUF IAMP IAVG IREF

* beta multiplier core, 2.5 uA a branch
xmn1 n1 n1 VSS VSS sg13_hv_nmos w=2u l=4u ng=1 ; unit, long for matching
xmn2 p n1 nr VSS sg13_hv_nmos w=8u l=4u ng=4 ; four units, k = 4
xr1 nr VSS VSS rppd w=1u l=54u b=3 ; 57 kOhm sets 2.5 uA at tt
xmp1 a1 p VDD VDD sg13_hv_pmos w=2u l=4u ng=1 ; unit mirror
xmp1c n1 pc a1 VDD sg13_hv_pmos w=2u l=1u ng=1 ; cascode
xmp2 a2 p VDD VDD sg13_hv_pmos w=2u l=4u ng=1 ; unit mirror
xmp2c p pc a2 VDD sg13_hv_pmos w=2u l=1u ng=1 ; cascode

* cascode bias
xmnb pc n1 VSS VSS sg13_hv_nmos w=2u l=4u ng=1 ; 2.5 uA
xmpb pc pc VDD VDD sg13_hv_pmos w=1u l=10u ng=1 ; a fifth of the unit, keeps 0.7 V across the mirrors

* start-up
* st is held low by xcst through the supply ramp, so xms1 feeds n1 until the mirror
* pulls st to VDD. Once running, xms1 is off and nothing but leakage flows.
xms1 n1 st VDD VDD sg13_hv_pmos w=0.5u l=4u ng=1 ; weak kick into the diode
xms2 st p VDD VDD sg13_hv_pmos w=2u l=4u ng=1 ; unit mirror, turns the kick off
xms4 st VSS VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1 ; off-state leaker, removes the dead state from the dc solution
xcst st VSS cap_cmim w=20u l=20u ; 0.6 pF against the well capacitance of xms2

* outputs, 10 uA each
xmo1 o1 p VDD VDD sg13_hv_pmos w=8u l=4u ng=4 ; four units
xmo1c IBUF pc o1 VDD sg13_hv_pmos w=8u l=1u ng=4 ; cascode
xmo2 o2 p VDD VDD sg13_hv_pmos w=8u l=4u ng=4 ; four units
xmo2c IAMP pc o2 VDD sg13_hv_pmos w=8u l=1u ng=4 ; cascode
xmo3 o3 p VDD VDD sg13_hv_pmos w=8u l=4u ng=4 ; four units
xmo3c IAVG pc o3 VDD sg13_hv_pmos w=8u l=1u ng=4 ; cascode
xmo4 o4 p VDD VDD sg13_hv_pmos w=8u l=4u ng=4 ; four units
xmo4c IREF pc o4 VDD sg13_hv_pmos w=8u l=1u ng=4 ; cascode

* wire loads
xwn1 n1 VSS cparasitic c=5f
xwnr nr VSS cparasitic c=3f
xwa1 a1 VSS cparasitic c=2f
xwa2 a2 VSS cparasitic c=2f
xwst st VSS cparasitic c=3f
xwo1 o1 VSS cparasitic c=2f
xwo2 o2 VSS cparasitic c=2f
xwo3 o3 VSS cparasitic c=2f
xwo4 o4 VSS cparasitic c=2f
xwp p VSS cparasitic c=20f ; gate line along the eight mirrors
xwpc pc VSS cparasitic c=20f ; cascode gate line along the eight mirrors

* bias lines to the blocks
xcw1 IBUF VSS cparasitic c=100f ; about 0.5 mm to hall_biasbuf
xcw2 IAMP VSS cparasitic c=100f ; about 0.5 mm to hall_inamp
xcw3 IAVG VSS cparasitic c=100f ; about 0.5 mm to hall_avg
xcw4 IREF VSS cparasitic c=100f ; about 0.5 mm to hall_refbuf
.ends
