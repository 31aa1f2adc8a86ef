.subckt hall_biasbuf VDD VSS VREF BHS BH IB
xamp VDD VSS VREF BHS BH IB hall_biasbuf_amp
xhold BH BHS VSS hall_biasbuf_hold
.ends

* amplifier and hold network are separate subcircuits so that a loop-gain probe can
* break the loop at BH ahead of both feedback paths

.subckt hall_biasbuf_amp VDD VSS INP INN OUT IB

* bias mirror
xmb IB IB VSS VSS sg13_hv_nmos w=2u l=2u ng=1 ; unit
xmt tail IB VSS VSS sg13_hv_nmos w=4u l=2u ng=2 ; 20 uA tail
xms OUT IB VSS VSS sg13_hv_nmos w=8u l=2u ng=4 ; 40 uA keeps the output stage alive with the matrix open

* input stage
xm1 d INN tail VSS sg13_hv_nmos w=40u l=2u ng=4 ; gm/id about 15 at 2.0 V common mode
xm2 g INP tail VSS sg13_hv_nmos w=40u l=2u ng=4 ; gm/id about 15 at 2.0 V common mode
xm3 d d VDD VDD sg13_hv_pmos w=8u l=4u ng=2 ; long for first-stage gain
xm4 g d VDD VDD sg13_hv_pmos w=8u l=4u ng=2 ; long for first-stage gain

* output stage
xm6 OUT g VDD VDD sg13_hv_pmos w=200u l=1u ng=20 ; 0.76 mA at ss_cold with 0.9 V across

* miller compensation
xrz g z VSS rppd w=1u l=8u b=0 ; 2 kOhm, zero moved into the left half plane
xcc z OUT cap_cmim w=45u l=45u ; 3 pF, 7 MHz unity gain at tt

* wire loads
xwtail tail VSS cparasitic c=5f
xwd d VSS cparasitic c=5f
xwg g VSS cparasitic c=10f ; runs to the 200 um output device
xwz z VSS cparasitic c=3f
.ends

.subckt hall_biasbuf_hold BH BHS VSS
* local feedback that holds BH near VREF while the matrix is open
xrf BH BHS VSS rppd w=0.5u l=48u b=11 ; 300 kOhm, 0.25 uA through the kelvin switch
xcf BH BHS cap_cmim w=26u l=26u ; 1 pF, cancels the pole of xrf with the BHS wiring
.ends
