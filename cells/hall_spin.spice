.subckt hall_spin VDD VSS BH BHS INP INN C1 C2 C3 C4 EBH1 EBH2 EBH3 EBH4 EBL1 EBL2 EBL3 EBL4 ESA ESB
+ BLS IM RS0 RS1

* local gate inverters
xibh1 nbh1 EBH1 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xibh1p nbh1 EBH1 VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1
xibh2 nbh2 EBH2 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xibh2p nbh2 EBH2 VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1
xibh3 nbh3 EBH3 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xibh3p nbh3 EBH3 VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1
xibh4 nbh4 EBH4 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xibh4p nbh4 EBH4 VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1
xisa nsa ESA VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xisap nsa ESA VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1
xisb nsb ESB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xisbp nsb ESB VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1
xiim imb IM VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xiimp imb IM VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1
xirs0 rs0b RS0 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xirs0p rs0b RS0 VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1
xirs1 rs1b RS1 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xirs1p rs1b RS1 VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1

* bias switches
* 80 ohm at 0.72 mA costs A0 58 mV of headroom, inside its loop
xbh1 C1 nbh1 BH VDD sg13_hv_pmos w=100u l=0.45u ng=10
xbh2 C2 nbh2 BH VDD sg13_hv_pmos w=100u l=0.45u ng=10
xbh3 C3 nbh3 BH VDD sg13_hv_pmos w=100u l=0.45u ng=10
xbh4 C4 nbh4 BH VDD sg13_hv_pmos w=100u l=0.45u ng=10

* ground switches
* 8 ohm at ss_cold keeps the bl drop near 6 mV at 0.72 mA
xbl1 C1 EBL1 bl VSS sg13_hv_nmos w=160u l=0.45u ng=16
xbl2 C2 EBL2 bl VSS sg13_hv_nmos w=160u l=0.45u ng=16
xbl3 C3 EBL3 bl VSS sg13_hv_nmos w=160u l=0.45u ng=16
xbl4 C4 EBL4 bl VSS sg13_hv_nmos w=160u l=0.45u ng=16

* sense resistor, 815 ohm between codes 1 and 2, tapped in steps of 6.7 %
xrs0 rt0 VSS VSS rppd w=10u l=27.94u b=0 ; 733 ohm, code 0
xrs1 rt1 rt0 VSS rppd w=10u l=1.82u b=0 ; 54 ohm
xrs2 rt2 rt1 VSS rppd w=10u l=1.82u b=0
xrs3 bl rt2 VSS rppd w=10u l=1.82u b=0 ; code 3 at the top

* voltage-mode short across the sense resistor
* 3 ohm at ss_cold, so the bl path stays near 9 mV at 0.72 mA
xbls bl imb VSS VSS sg13_hv_nmos w=320u l=0.45u ng=32

* kelvin tap selection
* the taps carry only a0's gate current, so the switches stay out of the sense resistor
xrsa rt0 rs0b rm01 VSS sg13_hv_nmos w=2u l=0.45u ng=1
xrsb rt1 RS0 rm01 VSS sg13_hv_nmos w=2u l=0.45u ng=1
xrsc rt2 rs0b rm23 VSS sg13_hv_nmos w=2u l=0.45u ng=1
xrsd bl RS0 rm23 VSS sg13_hv_nmos w=2u l=0.45u ng=1
xrse rm01 rs1b rsel VSS sg13_hv_nmos w=2u l=0.45u ng=1
xrsf rm23 RS1 rsel VSS sg13_hv_nmos w=2u l=0.45u ng=1

* sense line gating
* the tap reaches BLS only while a bh and a bl switch both conduct. in every gap BLS
* floats on a0's input and keeps the running level, where the bare tap would fall to
* zero with the plate current and drive a0 to its rail.
xgh1 rsel EBH1 rgate VSS sg13_hv_nmos w=2u l=0.45u ng=1
xgh2 rsel EBH2 rgate VSS sg13_hv_nmos w=2u l=0.45u ng=1
xgh3 rsel EBH3 rgate VSS sg13_hv_nmos w=2u l=0.45u ng=1
xgh4 rsel EBH4 rgate VSS sg13_hv_nmos w=2u l=0.45u ng=1
xgl1 rgate EBL1 BLS VSS sg13_hv_nmos w=2u l=0.45u ng=1
xgl2 rgate EBL2 BLS VSS sg13_hv_nmos w=2u l=0.45u ng=1
xgl3 rgate EBL3 BLS VSS sg13_hv_nmos w=2u l=0.45u ng=1
xgl4 rgate EBL4 BLS VSS sg13_hv_nmos w=2u l=0.45u ng=1

* kelvin switches
* no dc current, so small; pmos does the work at 2 v
xkn1 C1 EBH1 BHS VSS sg13_hv_nmos w=2u l=0.45u ng=1
xkp1 C1 nbh1 BHS VDD sg13_hv_pmos w=4u l=0.45u ng=1
xkn2 C2 EBH2 BHS VSS sg13_hv_nmos w=2u l=0.45u ng=1
xkp2 C2 nbh2 BHS VDD sg13_hv_pmos w=4u l=0.45u ng=1
xkn3 C3 EBH3 BHS VSS sg13_hv_nmos w=2u l=0.45u ng=1
xkp3 C3 nbh3 BHS VDD sg13_hv_pmos w=4u l=0.45u ng=1
xkn4 C4 EBH4 BHS VSS sg13_hv_nmos w=2u l=0.45u ng=1
xkp4 C4 nbh4 BHS VDD sg13_hv_pmos w=4u l=0.45u ng=1

* sense switches, pair a (phases 0 and 2) and pair b (phases 1 and 3)
* 200 ohm at tt and 370 ohm at ss_hot each, 4 nV/rtHz for the pair
xsan2 C2 ESA INP VSS sg13_hv_nmos w=12u l=0.45u ng=2
xsap2 C2 nsa INP VDD sg13_hv_pmos w=12u l=0.45u ng=2
xsan4 C4 ESA INN VSS sg13_hv_nmos w=12u l=0.45u ng=2
xsap4 C4 nsa INN VDD sg13_hv_pmos w=12u l=0.45u ng=2
xsbn3 C3 ESB INP VSS sg13_hv_nmos w=12u l=0.45u ng=2
xsbp3 C3 nsb INP VDD sg13_hv_pmos w=12u l=0.45u ng=2
xsbn1 C1 ESB INN VSS sg13_hv_nmos w=12u l=0.45u ng=2
xsbp1 C1 nsb INN VDD sg13_hv_pmos w=12u l=0.45u ng=2

* estimated wiring
xwc1 C1 VSS cparasitic c=150f
xwc2 C2 VSS cparasitic c=150f
xwc3 C3 VSS cparasitic c=150f
xwc4 C4 VSS cparasitic c=150f
xwbh BH VSS cparasitic c=200f
xwbhs BHS VSS cparasitic c=100f
xwinp INP VSS cparasitic c=80f
xwinn INN VSS cparasitic c=80f
xwnbh1 nbh1 VSS cparasitic c=15f ; gate lines along the bias and kelvin switches
xwnbh2 nbh2 VSS cparasitic c=15f
xwnbh3 nbh3 VSS cparasitic c=15f
xwnbh4 nbh4 VSS cparasitic c=15f
xwnsa nsa VSS cparasitic c=10f
xwnsb nsb VSS cparasitic c=10f
xwbl bl VSS cparasitic c=150f ; common source line of the ground switches
xwrt0 rt0 VSS cparasitic c=5f
xwrt1 rt1 VSS cparasitic c=5f
xwrt2 rt2 VSS cparasitic c=5f
xwrm01 rm01 VSS cparasitic c=3f
xwrm23 rm23 VSS cparasitic c=3f
xwrsel rsel VSS cparasitic c=5f
xwrgate rgate VSS cparasitic c=5f
xwbls BLS VSS cparasitic c=20f
xwimb imb VSS cparasitic c=10f
xwrs0b rs0b VSS cparasitic c=3f
xwrs1b rs1b VSS cparasitic c=3f
.ends hall_spin
