.subckt hall_inamp_opamp VDD VSS INP INN OUT BP
* input pair
xm1 d1 INN tail tail sg13_hv_pmos w=800u l=1u ng=8 ; 800 um2, flicker and thermal under 15 nV at ss_hot, 100 um fingers keep the extracted netlist small
xm2 d2 INP tail tail sg13_hv_pmos w=800u l=1u ng=8 ; 100 um fingers, as xm1
xm5 tail BP VDD VDD sg13_hv_pmos w=240u l=1u ng=3 ; 60 uA, 80 um fingers

* mirror load
xm3 d1 d1 VSS VSS sg13_hv_nmos w=12u l=4u ng=1 ; gm ratio 0.22 at tt
xm4 d2 d1 VSS VSS sg13_hv_nmos w=12u l=4u ng=1

* second stage
xm6 OUT d2 VSS VSS sg13_hv_nmos w=320u l=2u ng=4 ; gain into the 13 kohm load of r2 and r3, 80 um fingers
xm7 OUT BP VDD VDD sg13_hv_pmos w=480u l=1u ng=5 ; 120 uA, 96 um fingers

* compensation
xrz d2 cz VSS rppd w=2u l=23u ; 3 kohm nulling resistor
xcc1 cz OUT cap_cmim w=63u l=63u ; 12 pF in two halves, a mim device is at most 75 um square
xcc2 cz OUT cap_cmim w=63u l=63u
.ends hall_inamp_opamp

.subckt hall_inamp_opamp_small VDD VSS INP INN OUT BP
* input pair
xm1 d1 INN tail tail sg13_hv_pmos w=40u l=1u ng=2 ; one 20 um finger to each common centroid piece
xm2 d2 INP tail tail sg13_hv_pmos w=40u l=1u ng=2 ; as xm1
xm5 tail BP VDD VDD sg13_hv_pmos w=80u l=1u ng=1 ; 20 uA, one finger

* mirror load
xm3 d1 d1 VSS VSS sg13_hv_nmos w=4u l=2u ng=1
xm4 d2 d1 VSS VSS sg13_hv_nmos w=4u l=2u ng=1

* second stage
xm6 OUT d2 VSS VSS sg13_hv_nmos w=32u l=2u ng=1 ; low vov, va down to 0.5 V, one finger
xm7 OUT BP VDD VDD sg13_hv_pmos w=320u l=1u ng=4 ; 80 uA, 80 um fingers

* compensation
xrz d2 cz VSS rppd w=2u l=23u
xcc cz OUT cap_cmim w=52u l=52u ; 4 pF, feedback factor near 0.2 in place
.ends hall_inamp_opamp_small
