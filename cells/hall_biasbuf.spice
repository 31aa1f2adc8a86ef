.subckt hall_biasbuf VDD VSS VREF BHS BH IB VSET BLS IM
xamp VDD VSS VREF BHS BH IB VSET BLS IM hall_biasbuf_amp
xhold BH BHS BLS VSS hall_biasbuf_hold
.ends

* amplifier and hold network are separate subcircuits so that a loop-gain probe can
* break the loop at BH ahead of both feedback paths

.subckt hall_biasbuf_amp VDD VSS INP INN OUT IB SETP SENSE IM

* mode complement
xim imb IM VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
ximp imb IM VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1

* bias mirror
xmb IB IB VSS VSS sg13_hv_nmos w=2u l=2u ng=1 ; unit
xmt tn IB VSS VSS sg13_hv_nmos w=4u l=2u ng=2 ; 20 uA tail
xms OUT IB VSS VSS sg13_hv_nmos w=8u l=2u ng=4 ; 40 uA keeps the output stage alive with the matrix open

* tail steering
* the 20 uA tail feeds the nmos pair in voltage mode and the pmos bias in current mode
xsv tail imb tn VSS sg13_hv_nmos w=2u l=0.45u ng=1
xsc pd imb tn VDD sg13_hv_pmos w=2u l=0.45u ng=1

* input stage
xm1 d INN tail VSS sg13_hv_nmos w=40u l=2u ng=4 ; gm/id about 15 at 2.0 V common mode
xm2 g INP tail VSS sg13_hv_nmos w=40u l=2u ng=4 ; gm/id about 15 at 2.0 V common mode
xm3 d d VDD VDD sg13_hv_pmos w=8u l=4u ng=2 ; long for first-stage gain
xm4 g d VDD VDD sg13_hv_pmos w=8u l=4u ng=2 ; long for first-stage gain

* current-mode input at 0.2 V
xpd pd pd VDD VDD sg13_hv_pmos w=8u l=2u ng=4 ; four units
xpt ps pd VDD VDD sg13_hv_pmos w=2u l=2u ng=1 ; 5 uA tail
xp1 fa SENSE ps VDD sg13_hv_pmos w=24u l=4u ng=4 ; weak inversion, large for offset
xp2 fb SETP ps VDD sg13_hv_pmos w=24u l=4u ng=4
xna fa fa VSS VSS sg13_hv_nmos w=2u l=4u ng=1
xnb fb fb VSS VSS sg13_hv_nmos w=2u l=4u ng=1
xna2 ca fa VSS VSS sg13_hv_nmos w=2u l=4u ng=1 ; folds into the same mirror load
xnb2 cb fb VSS VSS sg13_hv_nmos w=2u l=4u ng=1
xca g ps ca VSS sg13_hv_nmos w=2u l=1u ng=1 ; cascode, the pair's source node is its bias
xcb d ps cb VSS sg13_hv_nmos w=2u l=1u ng=1

* weak pull-up, about 10 nA
* with the matrix open for long (power-up, reset) it turns the output stage off, so the
* first closure starts from a low BH instead of the rail
xpu SENSE pd VDD VDD sg13_hv_pmos w=0.5u l=40u ng=1

* output stage
xm6 OUT g VDD VDD sg13_hv_pmos w=200u l=1u ng=20 ; 0.76 mA at ss_cold with 0.9 V across

* miller compensation
* 0.6 pF sets 4 MHz at the cold current-mode feedback factor, and the switched
* 2.4 pF makes up the 3 pF of voltage mode
xrz g z VSS rppd w=1u l=8u b=0 ; 2 kOhm, zero moved into the left half plane
xrza g za VSS rppd w=1u l=23u b=0 ; 6 kOhm, zero near 40 MHz for the current-mode loop
xcc za OUT cap_cmim w=20u l=20u
xccv z zv cap_cmim w=40u l=40u
xscv zv IM OUT VDD sg13_hv_pmos w=20u l=0.45u ng=2 ; on in voltage mode

* wire loads
xwtail tail VSS cparasitic c=5f
xwtn tn VSS cparasitic c=5f
xwd d VSS cparasitic c=5f
xwg g VSS cparasitic c=10f ; runs to the 200 um output device
xwz z VSS cparasitic c=3f
xwza za VSS cparasitic c=3f
xwzv zv VSS cparasitic c=5f
xwimb imb VSS cparasitic c=5f
xwpd pd VSS cparasitic c=5f
xwps ps VSS cparasitic c=5f
xwfa fa VSS cparasitic c=5f
xwfb fb VSS cparasitic c=5f
xwca ca VSS cparasitic c=3f
xwcb cb VSS cparasitic c=3f
.ends

.subckt hall_biasbuf_hold BH BHS BLS VSS
* local feedback that holds BH near VREF while the matrix is open
xrf BH BHS VSS rppd w=0.5u l=48u b=11 ; 300 kOhm, 0.25 uA through the kelvin switch
xcf BH BHS cap_cmim w=26u l=26u ; 1 pF, cancels the pole of xrf with the BHS wiring

* current-mode hold, BLS floats on a0's input while the matrix is open
xch BH BLS cap_cmim w=14u l=14u ; 0.3 pF
.ends
