.subckt hall_avg_inv a y vdd vss
xmn y a vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xmp y a vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1
.ends hall_avg_inv

.subckt hall_avg_tg a b en enb vdd vss wn=0.5u wp=1u
xmn a en b vss sg13_hv_nmos w={wn} l=0.45u ng=1
xmp a enb b vdd sg13_hv_pmos w={wp} l=0.45u ng=1
.ends hall_avg_tg

* ib termination and pmos bias lines
* a5 has its own line, since a4's output swing reached a5's tail and output current
* through the gate capacitance of a4's current sources
.subckt hall_avg_bias vdd vss ib pb pb5
xnd ib ib vss vss sg13_hv_nmos w=8u l=2u ng=2
xnm pb ib vss vss sg13_hv_nmos w=8u l=2u ng=2
xpd pb pb vdd vdd sg13_hv_pmos w=24u l=2u ng=4
xnm5 pb5 ib vss vss sg13_hv_nmos w=4u l=2u ng=1                ; 5 uA, half of xnm
xpd5 pb5 pb5 vdd vdd sg13_hv_pmos w=12u l=2u ng=2              ; half of xpd, same density
xcd5 pb5 vdd cap_cmim w=26u l=26u                              ; 1 pF, holds a5's gate drive to vdd through edges
.ends hall_avg_bias

* filtered switch reference
* a sampling capacitor moves up to 2 pC through it at a track edge (2 pF across the 1 V
* range of VA), which reaches REF spread over 0.3 to 0.7 us. c_f hangs on it in reset, so the time constant must stay
* short enough for the kick at mid phase 1 to settle before the auto-zero ends, since
* any error there reaches OUT one to one.
.subckt hall_avg_refs REF REFS VSS
xr REF REFS VSS rppd w=0.5u l=14u b=3                          ; 31 kOhm, 0.31 us alone, 0.74 us in phase 1 with c_f and three c_s
xc0 REFS VSS cap_cmim w=36.5u l=36.5u                          ; five 2 pF units
xc1 REFS VSS cap_cmim w=36.5u l=36.5u
xc2 REFS VSS cap_cmim w=36.5u l=36.5u
xc3 REFS VSS cap_cmim w=36.5u l=36.5u
xc4 REFS VSS cap_cmim w=36.5u l=36.5u
xw REFS VSS cparasitic c=100f                                  ; bus to the nine switches
.ends hall_avg_refs

* integrator op-amp
.subckt hall_avg_a4 vdd vss inp inn out pb
xtail tail pb vdd vdd sg13_hv_pmos w=24u l=2u ng=4           ; 10 uA, low vdsat for headroom
xin1 x1 inn tail vdd sg13_hv_pmos w=32u l=4u ng=4            ; offset only half weight at out
xin2 x2 inp tail vdd sg13_hv_pmos w=32u l=4u ng=4
xld1 x1 x1 vss vss sg13_hv_nmos w=4u l=8u ng=1               ; low gm against pair
xld2 x2 x1 vss vss sg13_hv_nmos w=4u l=8u ng=1
xdrv out x2 vss vss sg13_hv_nmos w=64u l=8u ng=8             ; 16x load density, no systematic offset
xsrc out pb vdd vdd sg13_hv_pmos w=192u l=2u ng=16           ; 80 uA
xrz x2 z vss rppd w=0.5u l=12u b=0                           ; nulling resistor above 1/gm2
xcc z out cap_cmim w=52u l=52u                               ; 4 pF, reset loads it with 12 pF behind the az switch
xwt tail vss cparasitic c=10f
xwx1 x1 vss cparasitic c=10f
xwx2 x2 vss cparasitic c=20f                                 ; pair, xdrv gate and xrz
xwz z vss cparasitic c=10f
.ends hall_avg_a4

* output buffer op-amp
* the pair sits in its own well tied to tail. with the well on vdd, the pair's gate-to-well
* capacitance (about 0.6 pF) held the hold node against vdd, and a quarter of every move
* of REF was lost from the held output
.subckt hall_avg_a5 vdd vss inp inn out pb
xtail tail pb vdd vdd sg13_hv_pmos w=24u l=2u ng=4
xin1 x1 inn tail tail sg13_hv_pmos w=60u l=8u ng=6           ; 480 um2, sigma(vos) 0.3 mV
xin2 x2 inp tail tail sg13_hv_pmos w=60u l=8u ng=6
xld1 x1 x1 vss vss sg13_hv_nmos w=4u l=20u ng=1              ; long, low gm against pair
xld2 x2 x1 vss vss sg13_hv_nmos w=4u l=20u ng=1
xdrv out x2 vss vss sg13_hv_nmos w=40u l=20u ng=5            ; 10x load density
xsrc out pb vdd vdd sg13_hv_pmos w=120u l=2u ng=10           ; 50 uA
xrz x2 z vss rppd w=0.5u l=40u b=0                           ; 21 kOhm, zero near the 5 pF output pole
xcc z out cap_cmim w=70u l=70u                               ; 7.4 pF, 75 degrees or more at every corner
xwt tail vss cparasitic c=10f
xwwell tail vss cparasitic c=200f                            ; pair well to substrate, estimated
xwx1 x1 vss cparasitic c=10f
xwx2 x2 vss cparasitic c=20f                                 ; pair, xdrv gate and xrz
xwz z vss cparasitic c=10f
.ends hall_avg_a5

.subckt hall_avg VDD VSS VA REF OUT IB LVA0 LVA1 LVA2 LVA3 LREF0 LREF1 LREF2 LREF3
+ RREF0 RREF1 RREF2 RREF3 RSN0 RSN1 RSN2 RSN3 AZ TH IM

xbias VDD VSS IB pb pb5 hall_avg_bias
xrefs REF refs VSS hall_avg_refs

* enable complements
xi0 LVA0 lva0b VDD VSS hall_avg_inv
xi1 LVA1 lva1b VDD VSS hall_avg_inv
xi2 LVA2 lva2b VDD VSS hall_avg_inv
xi3 LVA3 lva3b VDD VSS hall_avg_inv
xi4 LREF0 lref0b VDD VSS hall_avg_inv
xi5 LREF1 lref1b VDD VSS hall_avg_inv
xi6 LREF2 lref2b VDD VSS hall_avg_inv
xi7 LREF3 lref3b VDD VSS hall_avg_inv
xi8 RREF0 rref0b VDD VSS hall_avg_inv
xi9 RREF1 rref1b VDD VSS hall_avg_inv
xi10 RREF2 rref2b VDD VSS hall_avg_inv
xi11 RREF3 rref3b VDD VSS hall_avg_inv
xi12 RSN0 rsn0b VDD VSS hall_avg_inv
xi13 RSN1 rsn1b VDD VSS hall_avg_inv
xi14 RSN2 rsn2b VDD VSS hall_avg_inv
xi15 RSN3 rsn3b VDD VSS hall_avg_inv
xi16 AZ azb VDD VSS hall_avg_inv
xi17 TH thb VDD VSS hall_avg_inv
xi18 IM imb VDD VSS hall_avg_inv

* sampling capacitors, bottom plate on the va side
xcs0 r0 l0 cap_cmim w=36.5u l=36.5u                          ; 2 pF
xcs1 r1 l1 cap_cmim w=36.5u l=36.5u
xcs2 r2 l2 cap_cmim w=36.5u l=36.5u
xcs3 r3 l3 cap_cmim w=36.5u l=36.5u

* va-side switches
xlva0 VA l0 LVA0 lva0b VDD VSS hall_avg_tg wn=1u wp=2u
xlva1 VA l1 LVA1 lva1b VDD VSS hall_avg_tg wn=1u wp=2u
xlva2 VA l2 LVA2 lva2b VDD VSS hall_avg_tg wn=1u wp=2u
xlva3 VA l3 LVA3 lva3b VDD VSS hall_avg_tg wn=1u wp=2u
xlref0 refs l0 LREF0 lref0b VDD VSS hall_avg_tg wn=1u wp=2u
xlref1 refs l1 LREF1 lref1b VDD VSS hall_avg_tg wn=1u wp=2u
xlref2 refs l2 LREF2 lref2b VDD VSS hall_avg_tg wn=1u wp=2u
xlref3 refs l3 LREF3 lref3b VDD VSS hall_avg_tg wn=1u wp=2u

* summing-side switches, minimum size against charge injection
xrref0 refs r0 RREF0 rref0b VDD VSS hall_avg_tg
xrref1 refs r1 RREF1 rref1b VDD VSS hall_avg_tg
xrref2 refs r2 RREF2 rref2b VDD VSS hall_avg_tg
xrref3 refs r3 RREF3 rref3b VDD VSS hall_avg_tg
xrsn0 sn r0 RSN0 rsn0b VDD VSS hall_avg_tg
xrsn1 sn r1 RSN1 rsn1b VDD VSS hall_avg_tg
xrsn2 sn r2 RSN2 rsn2b VDD VSS hall_avg_tg
xrsn3 sn r3 RSN3 rsn3b VDD VSS hall_avg_tg

* integrator, four unit caps as c_f
xa4 VDD VSS REF sn a4o pb hall_avg_a4
xcf0 sn fb cap_cmim w=36.5u l=36.5u
xcf1 sn fb cap_cmim w=36.5u l=36.5u
xcf2 sn fx cap_cmim w=36.5u l=36.5u
xcf3 sn fx cap_cmim w=36.5u l=36.5u

* current mode halves c_f for a charge gain of 2
* the static switches sit on the bottom plates, away from sn. the free plates go to REF,
* not refs, because sn follows REF through a4 in reset and in transfer, so these units
* keep their charge whatever REF or refs do.
xfmode fb fx imb IM VDD VSS hall_avg_tg wn=1u wp=2u
xfpark REF fx IM imb VDD VSS hall_avg_tg wn=1u wp=2u

* reset: a4 follows sn while c_f stores its offset against ref
xaz a4o sn AZ azb VDD VSS hall_avg_tg wn=2u wp=4u
xfref refs fb AZ azb VDD VSS hall_avg_tg wn=1u wp=2u
xfout a4o fb azb AZ VDD VSS hall_avg_tg wn=2u wp=4u

* track and hold
* the hold capacitor returns to REF, so OUT follows what REF does while a5 holds
xth a4o hold TH thb VDD VSS hall_avg_tg
xch hold REF cap_cmim w=36.5u l=36.5u
xa5 VDD VSS hold OUT OUT pb5 hall_avg_a5

* wire loads
xpl0 l0 VSS cparasitic c=60f                                 ; bottom plate and va bus
xpl1 l1 VSS cparasitic c=60f
xpl2 l2 VSS cparasitic c=60f
xpl3 l3 VSS cparasitic c=60f
xpr0 r0 VSS cparasitic c=20f                                 ; top plate
xpr1 r1 VSS cparasitic c=20f
xpr2 r2 VSS cparasitic c=20f
xpr3 r3 VSS cparasitic c=20f
xpsn sn VSS cparasitic c=50f                                 ; summing node
xpfb fb VSS cparasitic c=70f                                 ; two c_f bottom plates and three switches
xpfx fx VSS cparasitic c=30f                                 ; the other two and the mode switches
xpa4 a4o VSS cparasitic c=50f
xphd hold VSS cparasitic c=20f
xppb pb VSS cparasitic c=30f                                 ; bias line to a4
xppb5 pb5 VSS cparasitic c=20f                               ; bias line to a5
xpva0 lva0b VSS cparasitic c=5f                              ; inverter to its switch
xpva1 lva1b VSS cparasitic c=5f
xpva2 lva2b VSS cparasitic c=5f
xpva3 lva3b VSS cparasitic c=5f
xplr0 lref0b VSS cparasitic c=5f
xplr1 lref1b VSS cparasitic c=5f
xplr2 lref2b VSS cparasitic c=5f
xplr3 lref3b VSS cparasitic c=5f
xprr0 rref0b VSS cparasitic c=5f
xprr1 rref1b VSS cparasitic c=5f
xprr2 rref2b VSS cparasitic c=5f
xprr3 rref3b VSS cparasitic c=5f
xprs0 rsn0b VSS cparasitic c=5f
xprs1 rsn1b VSS cparasitic c=5f
xprs2 rsn2b VSS cparasitic c=5f
xprs3 rsn3b VSS cparasitic c=5f
xpaz azb VSS cparasitic c=10f                                ; three switches
xpth thb VSS cparasitic c=5f
xpim imb VSS cparasitic c=10f                                ; two switches
.ends hall_avg
