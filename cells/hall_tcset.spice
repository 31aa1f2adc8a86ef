.subckt hall_tcset VDD VSS VQ VSET TC0 TC1 TC2 TC3 TC4 TC5 VLD
xcore VDD VSS n1 p hall_tcset_core
xamp VDD VSS VQ f f c p hall_tcset_amp
xout VDD VSS c n1 p VSET TC0 TC1 TC2 TC3 TC4 TC5 VLD hall_tcset_out
.ends hall_tcset

* core, amplifier and output network are separate subcircuits so that a loop-gain
* probe can break the amplifier's loop between F and FB with every load in place

.subckt hall_tcset_core VDD VSS N1 P
* ptat core, 0.25 uA a branch
* both gates share one potential and the bulk sits at VSS, so in weak inversion the drop
* across xrp is VT ln 8 with no slope factor in it. long channels keep the drain-induced
* part of it, which is not ptat, near 3 %
xm1 N1 N1 VSS VSS sg13_hv_nmos w=160u l=4u ng=16 ; unit, deep weak inversion
xm2 P N1 np VSS sg13_hv_nmos w=1280u l=4u ng=128 ; eight units
xrp np VSS VSS rppd w=0.5u l=52.85u b=7 ; 220 kOhm sets 0.25 uA at 25 C
xm3 P P VDD VDD sg13_hv_pmos w=2u l=8u ng=1 ; unit mirror
xm4 N1 P VDD VDD sg13_hv_pmos w=2u l=8u ng=1 ; unit mirror
xcp P VDD cap_cmim w=20u l=20u ; holds the mirrors off while VDD ramps, m2's drain junction would drag p low

* start-up
* below the operating point m2 carries up to eight times what m1 would at the same gate,
* so xms2 outweighs xms3 and xms1 lifts n1. the kick ends once the two branches come
* within a factor of 1.5, and n1's 20 pF settles on the core's own gain
xms1 VDD st N1 VSS sg13_hv_nmos w=1u l=1u ng=1 ; kick into the diode
xms2 st P VDD VDD sg13_hv_pmos w=0.5u l=8u ng=1 ; quarter unit of the m2 branch
xms3 st N1 VSS VSS sg13_hv_nmos w=60u l=4u ng=6 ; 3/8 of a unit of the m1 branch
xms4 st VDD VDD VDD sg13_hv_pmos w=10u l=0.5u ng=1 ; off-state leakage holds st up with no core current

* wire loads
xwn1 N1 VSS cparasitic c=20f
xwp P VSS cparasitic c=20f
xwnp np VSS cparasitic c=5f
xwst st VSS cparasitic c=3f
.ends hall_tcset_core

.subckt hall_tcset_amp VDD VSS VQ F FB C P
* vq across xrb
xma oa VQ tail VDD sg13_hv_pmos w=2u l=4u ng=1 ; gate only on the divider tap
xmb o1 FB tail VDD sg13_hv_pmos w=2u l=4u ng=1
xmt tail P VDD VDD sg13_hv_pmos w=4u l=8u ng=2 ; two units, 0.5 uA tail
xmc oa oa VSS VSS sg13_hv_nmos w=2u l=4u ng=1
xme o1 oa VSS VSS sg13_hv_nmos w=2u l=4u ng=1
xmx C o1 VSS VSS sg13_hv_nmos w=40u l=4u ng=4 ; 20 load units, no systematic offset
* xmd has four times xmo's w/l at a quarter of its length, so the pole that xmo's and
* xmq's long gates set at c lies near 8 MHz, about nine times the crossover
xmd C C VDD VDD sg13_hv_pmos w=8u l=2u ng=2 ; 5.3 uA
xmo F C VDD VDD sg13_hv_pmos w=8u l=8u ng=2 ; 1.19 uA into xrb
xrb F VSS VSS rppd w=0.5u l=50.701u b=15 ; 422 kOhm, nulls the code's move at 25 C
xcc o1 VSS cap_cmim w=40.8u l=40.8u ; dominant pole

* wire loads
xwoa oa VSS cparasitic c=3f
xwo1 o1 VSS cparasitic c=5f
xwtail tail VSS cparasitic c=3f
xwc C VSS cparasitic c=10f
xwf F VSS cparasitic c=5f
.ends hall_tcset_amp

.subckt hall_tcset_out VDD VSS C N1 P VSET TC0 TC1 TC2 TC3 TC4 TC5 VLD
* output network
* s takes vq/rb and gives back a ptat copy of the same size at 25 C, so the code
* string between s and b moves only the slope
xmq s C VDD VDD sg13_hv_pmos w=16u l=8u ng=4 ; 2.4 uA, constant
xmn s N1 VSS VSS sg13_hv_nmos w=1510u l=4u ng=151 ; 9.44 core units, 2.4 uA ptat, sets the code-0 slope
xmp b P VDD VDD sg13_hv_pmos w=36u l=8u ng=18 ; eighteen units, 4.5 uA ptat
xr2 b VSS VSS rppd w=1u l=83.71u b=1 ; 44 kOhm, 200 mV at 25 C

* code string, a bit high bypasses its segment
* every segment is 35 ohm longer than its binary weight, the on-resistance of its switch
xr5 s x4 VSS rppd w=1u l=79.68u ; 32 units
xr4 x4 x3 VSS rppd w=1u l=39.77u ; 16 units
xr3 x3 x2 VSS rppd w=1u l=19.82u ; 8 units
xr2s x2 x1 VSS rppd w=1u l=9.84u ; 4 units
xr1 x1 x0 VSS rppd w=1u l=4.85u ; 2 units
xr0 x0 b VSS rppd w=1u l=2.36u ; unit, 645 ohm, 25 ppm/K a code
xs5 s TC5 x4 VSS sg13_hv_nmos w=80u l=0.5u ng=8 ; 35 ohm
xs4 x4 TC4 x3 VSS sg13_hv_nmos w=80u l=0.5u ng=8
xs3 x3 TC3 x2 VSS sg13_hv_nmos w=80u l=0.5u ng=8
xs2 x2 TC2 x1 VSS sg13_hv_nmos w=80u l=0.5u ng=8
xs1 x1 TC1 x0 VSS sg13_hv_nmos w=80u l=0.5u ng=8
xs0 x0 TC0 b VSS sg13_hv_nmos w=80u l=0.5u ng=8

* filter, 800 Hz, bypassed until VLD
xrf s VSET VSS rppd w=0.5u l=486u b=39 ; 10 MOhm
xcf1 VSET VSS cap_cmim w=40.8u l=40.8u
xcf2 VSET VSS cap_cmim w=40.8u l=40.8u
xcf3 VSET VSS cap_cmim w=40.8u l=40.8u
xcf4 VSET VSS cap_cmim w=40.8u l=40.8u
xcf5 VSET VSS cap_cmim w=40.8u l=40.8u
xcf6 VSET VSS cap_cmim w=40.8u l=40.8u
xcf7 VSET VSS cap_cmim w=40.8u l=40.8u
xcf8 VSET VSS cap_cmim w=40.8u l=40.8u
xsf s vldb VSET VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 ; small, its charge lands on VSET when VLD rises
xin vldb VLD VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1
xip vldb VLD VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1

* wire loads
xws s VSS cparasitic c=20f
xwb b VSS cparasitic c=10f
xwx4 x4 VSS cparasitic c=5f
xwx3 x3 VSS cparasitic c=5f
xwx2 x2 VSS cparasitic c=5f
xwx1 x1 VSS cparasitic c=5f
xwx0 x0 VSS cparasitic c=5f
xwvldb vldb VSS cparasitic c=3f
.ends hall_tcset_out
