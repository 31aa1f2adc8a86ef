.subckt hall_drv_inv a y vdd vss
xmn y a vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xmp y a vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1
.ends hall_drv_inv

.subckt hall_drv_nand2 a b y vdd vss
xmn1 y a m vss sg13_hv_nmos w=2u l=0.45u ng=1
xmn2 m b vss vss sg13_hv_nmos w=2u l=0.45u ng=1
xmp1 y a vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1
xmp2 y b vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1
xwm m vss cparasitic c=1f
.ends hall_drv_nand2

.subckt hall_drv_nand3 a b c y vdd vss
xmn1 y a m1 vss sg13_hv_nmos w=3u l=0.45u ng=1
xmn2 m1 b m2 vss sg13_hv_nmos w=3u l=0.45u ng=1
xmn3 m2 c vss vss sg13_hv_nmos w=3u l=0.45u ng=1
xmp1 y a vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1
xmp2 y b vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1
xmp3 y c vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1
xwm1 m1 vss cparasitic c=1f
xwm2 m2 vss cparasitic c=1f
.ends hall_drv_nand3

.subckt hall_drv_nor2 a b y vdd vss
xmn1 y a vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xmn2 y b vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xmp1 y a m vdd sg13_hv_pmos w=4u l=0.45u ng=1
xmp2 m b vdd vdd sg13_hv_pmos w=4u l=0.45u ng=1
xwm m vss cparasitic c=1f
.ends hall_drv_nor2

* vddd to vdd, true and complement out
.subckt hall_drv_ls in out outb vdd vddd vss
xin inb in vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xip inb in vddd vddd sg13_hv_pmos w=2u l=0.45u ng=1
xpa a b vdd vdd sg13_hv_pmos w=0.5u l=4u ng=1               ; weak, 1.08 v inputs win at ss_cold
xpb b a vdd vdd sg13_hv_pmos w=0.5u l=4u ng=1
xna a in vss vss sg13_hv_nmos w=4u l=0.45u ng=1
xnb b inb vss vss sg13_hv_nmos w=4u l=0.45u ng=1
xba a out vdd vss hall_drv_inv
xbb b outb vdd vss hall_drv_inv
xwinb inb vss cparasitic c=3f
xwa a vss cparasitic c=3f
xwb b vss cparasitic c=3f
.ends hall_drv_ls

* vddd to vdd for slow signals, outputs straight from the latch. clr forces the input-low
* state, since with vddd absent neither pull-down conducts and the latch settles at random
.subckt hall_drv_lsclr in y yb clr vdd vddd vss
xin inb in vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xip inb in vddd vddd sg13_hv_pmos w=2u l=0.45u ng=1
xpa yb y vdd vdd sg13_hv_pmos w=0.5u l=4u ng=1              ; weak, as in hall_drv_ls
xpb y yb vdd vdd sg13_hv_pmos w=0.5u l=4u ng=1
xna yb in vss vss sg13_hv_nmos w=4u l=0.45u ng=1
xnb y inb vss vss sg13_hv_nmos w=4u l=0.45u ng=1
xnc y clr vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xwinb inb vss cparasitic c=3f
xwy y vss cparasitic c=3f
xwyb yb vss cparasitic c=3f
.ends hall_drv_lsclr

.subckt hall_drv_tg a b en enb vdd vss
xmn a en b vss sg13_hv_nmos w=1u l=0.45u ng=1
xmp a enb b vdd sg13_hv_pmos w=2u l=0.45u ng=1
.ends hall_drv_tg

* slow rise, fast fall. the starved first stage discharges a mim node, so the delay
* tracks across corners and pulses shorter than it are swallowed.
.subckt hall_drv_dly e out vdd vss wup=2u lup=0.45u wdn=0.5u ldn=40u
xmn n e vss vss sg13_hv_nmos w={wdn} l={ldn} ng=1
xmp n e vdd vdd sg13_hv_pmos w={wup} l={lup} ng=1
xcn n vss cap_cmim w=14u l=14u                               ; 300 ff
xo n out vdd vss hall_drv_inv
xwn n vss cparasitic c=2f
.ends hall_drv_dly


.subckt hall_drv VDD VSS VDDD PH0 PH1 PH2 PH3 TRK XFER RINT SH BH1 BH2 BH3 BH4 BL1 BL2 BL3 BL4
+ SA SB LVA0 LVA1 LVA2 LVA3 LREF0 LREF1 LREF2 LREF3 RREF0 RREF1 RREF2 RREF3 RSN0 RSN1 RSN2 RSN3 AZ TH
+ RST_N VALID IMODE IM VLD

* power-on pulse, por high until the starved pmos has charged the mim node
xpor1 pn VSS VDD VDD sg13_hv_pmos w=0.5u l=40u ng=1
xpor2 pn VSS cap_cmim w=20u l=20u                            ; 600 ff, about 1 us at tt
xpor3 pn pa VDD VSS hall_drv_inv
xpor4 pa pb VDD VSS hall_drv_inv
xpor5 pb por VDD VSS hall_drv_inv

* vddd present, latched low during por
xvp1 va vb VDD VDD sg13_hv_pmos w=0.5u l=4u ng=1
xvp2 vb va VDD VDD sg13_hv_pmos w=0.5u l=4u ng=1
xvn1 va VDDD VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1
xvn2 vb por VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1
xvb vb vok_b VDD VSS hall_drv_inv
xrdy por vok_b r VDD VSS hall_drv_nor2
xrdyb r rb VDD VSS hall_drv_inv

* mode latch, open while reset is low or the driver holds
xlsrst RST_N run reset rb VDD VDDD VSS hall_drv_lsclr
xmin IMODE mx reset run VDD VSS hall_drv_tg
xmx mx my VDD VSS hall_drv_inv
xmy my IM VDD VSS hall_drv_inv
xmfb IM mx run reset VDD VSS hall_drv_tg

* valid, low until the driver releases
xlsvld VALID valid_vdd valid_vdd_b rb VDD VDDD VSS hall_drv_lsclr
xvld valid_vdd_b VLD VDD VSS hall_drv_inv

* level shifters
xls0 PH0 p0 p0b VDD VDDD VSS hall_drv_ls
xls1 PH1 p1 p1b VDD VDDD VSS hall_drv_ls
xls2 PH2 p2 p2b VDD VDDD VSS hall_drv_ls
xls3 PH3 p3 p3b VDD VDDD VSS hall_drv_ls
xls4 TRK tk tkb VDD VDDD VSS hall_drv_ls
xls5 XFER xf xfb VDD VDDD VSS hall_drv_ls
xls6 RINT rs rsb VDD VDDD VSS hall_drv_ls
xls7 SH ts tsb VDD VDDD VSS hall_drv_ls

* sampling enables, the va side opens about 20 ns after the summing side. trk is
* combined with the delayed phase q, because trk falls as the next phase rises.
xt0 tk q0 t0 VDD VSS hall_drv_nand2
xt1 tk q1 t1 VDD VSS hall_drv_nand2
xt2 tk q2 t2 VDD VSS hall_drv_nand2
xt3 tk q3 t3 VDD VSS hall_drv_nand2
xlva0g t0 rb elva0 VDD VSS hall_drv_nor2
xlva1g t1 rb elva1 VDD VSS hall_drv_nor2
xlva2g t2 rb elva2 VDD VSS hall_drv_nor2
xlva3g t3 rb elva3 VDD VSS hall_drv_nor2
xlva0 elva0 LVA0 VDD VSS hall_drv_dly wup=0.5u lup=2u
xlva1 elva1 LVA1 VDD VSS hall_drv_dly wup=0.5u lup=2u
xlva2 elva2 LVA2 VDD VSS hall_drv_dly wup=0.5u lup=2u
xlva3 elva3 LVA3 VDD VSS hall_drv_dly wup=0.5u lup=2u

* lref0 = ~(ph1 + trk ph0), lrefk = ~(trk phk)
xlref0n r p1b t0 nlref0 VDD VSS hall_drv_nand3
xlref1n r t1 nlref1 VDD VSS hall_drv_nand2
xlref2n r t2 nlref2 VDD VSS hall_drv_nand2
xlref3n r t3 nlref3 VDD VSS hall_drv_nand2
xlref0i nlref0 elref0 VDD VSS hall_drv_inv
xlref1i nlref1 elref1 VDD VSS hall_drv_inv
xlref2i nlref2 elref2 VDD VSS hall_drv_inv
xlref3i nlref3 elref3 VDD VSS hall_drv_inv
xlref0 elref0 LREF0 VDD VSS hall_drv_dly
xlref1 elref1 LREF1 VDD VSS hall_drv_dly
xlref2 elref2 LREF2 VDD VSS hall_drv_dly
xlref3 elref3 LREF3 VDD VSS hall_drv_dly

* rref0 = rref2 = ~(ph1 + ph2), rref1 = ~ph2, rref3 = ph0, free of glitches at phase edges
xo30a p1 p2 o30a VDD VSS hall_drv_nor2
xo30b p1 p2 o30b VDD VSS hall_drv_nor2
xrref0n r o30a nrref0 VDD VSS hall_drv_nand2
xrref1n r p2b nrref1 VDD VSS hall_drv_nand2
xrref2n r o30b nrref2 VDD VSS hall_drv_nand2
xrref3n r p0 nrref3 VDD VSS hall_drv_nand2
xrref0i nrref0 erref0 VDD VSS hall_drv_inv
xrref1i nrref1 erref1 VDD VSS hall_drv_inv
xrref2i nrref2 erref2 VDD VSS hall_drv_inv
xrref3i nrref3 erref3 VDD VSS hall_drv_inv
xrref0 erref0 RREF0 VDD VSS hall_drv_dly
xrref1 erref1 RREF1 VDD VSS hall_drv_dly
xrref2 erref2 RREF2 VDD VSS hall_drv_dly
xrref3 erref3 RREF3 VDD VSS hall_drv_dly

* rsn0 = rsn1 = xfer, rsn2 = ~(ph0 + ph3), rsn3 = ~ph0
xo12 p0 p3 o12 VDD VSS hall_drv_nor2
xrsn0n r xf nrsn0 VDD VSS hall_drv_nand2
xrsn1n r xf nrsn1 VDD VSS hall_drv_nand2
xrsn2n r o12 nrsn2 VDD VSS hall_drv_nand2
xrsn3n r p0b nrsn3 VDD VSS hall_drv_nand2
xrsn0i nrsn0 ersn0 VDD VSS hall_drv_inv
xrsn1i nrsn1 ersn1 VDD VSS hall_drv_inv
xrsn2i nrsn2 ersn2 VDD VSS hall_drv_inv
xrsn3i nrsn3 ersn3 VDD VSS hall_drv_inv
xrsn0 ersn0 RSN0 VDD VSS hall_drv_dly
xrsn1 ersn1 RSN1 VDD VSS hall_drv_dly
xrsn2 ersn2 RSN2 VDD VSS hall_drv_dly
xrsn3 ersn3 RSN3 VDD VSS hall_drv_dly

* integrator reset and output track
xazn r rs naz VDD VSS hall_drv_nand2
xthn r ts nth VDD VSS hall_drv_nand2
xazi naz eaz VDD VSS hall_drv_inv
xthi nth eth VDD VSS hall_drv_inv
xaz eaz AZ VDD VSS hall_drv_dly
xth eth TH VDD VSS hall_drv_dly

* phases delayed on both edges, so the matrix opens after every sampling switch. the
* 7 um pull-up keeps the opening delay above 50 ns with ff devices at -40 c
xmd0 p0 q0 VDD VSS hall_drv_dly wup=0.5u lup=7u ldn=20u
xmd1 p1 q1 VDD VSS hall_drv_dly wup=0.5u lup=7u ldn=20u
xmd2 p2 q2 VDD VSS hall_drv_dly wup=0.5u lup=7u ldn=20u
xmd3 p3 q3 VDD VSS hall_drv_dly wup=0.5u lup=7u ldn=20u
xmh0n r q0 nbh1 VDD VSS hall_drv_nand2
xmh1n r q1 nbh2 VDD VSS hall_drv_nand2
xmh2n r q2 nbh3 VDD VSS hall_drv_nand2
xmh3n r q3 nbh4 VDD VSS hall_drv_nand2
xml0n r q2 nbl1 VDD VSS hall_drv_nand2
xml1n r q3 nbl2 VDD VSS hall_drv_nand2
xml2n r q0 nbl3 VDD VSS hall_drv_nand2
xml3n r q1 nbl4 VDD VSS hall_drv_nand2
xq02 q0 q2 nq02 VDD VSS hall_drv_nor2
xq13 q1 q3 nq13 VDD VSS hall_drv_nor2
xsan rb nq02 esa VDD VSS hall_drv_nor2
xsbn rb nq13 esb VDD VSS hall_drv_nor2
xmh0i nbh1 ebh1 VDD VSS hall_drv_inv
xmh1i nbh2 ebh2 VDD VSS hall_drv_inv
xmh2i nbh3 ebh3 VDD VSS hall_drv_inv
xmh3i nbh4 ebh4 VDD VSS hall_drv_inv
xml0i nbl1 ebl1 VDD VSS hall_drv_inv
xml1i nbl2 ebl2 VDD VSS hall_drv_inv
xml2i nbl3 ebl3 VDD VSS hall_drv_inv
xml3i nbl4 ebl4 VDD VSS hall_drv_inv
xmh0 ebh1 dbh1 VDD VSS hall_drv_dly
xmh1 ebh2 dbh2 VDD VSS hall_drv_dly
xmh2 ebh3 dbh3 VDD VSS hall_drv_dly
xmh3 ebh4 dbh4 VDD VSS hall_drv_dly
xml0 ebl1 dbl1 VDD VSS hall_drv_dly
xml1 ebl2 dbl2 VDD VSS hall_drv_dly
xml2 ebl3 dbl3 VDD VSS hall_drv_dly
xml3 ebl4 dbl4 VDD VSS hall_drv_dly
xsad esa SA VDD VSS hall_drv_dly
xsbd esb SB VDD VSS hall_drv_dly

* bh and bl interlock for each contact
xkh1i dbh1 kbh1 VDD VSS hall_drv_inv
xkh2i dbh2 kbh2 VDD VSS hall_drv_inv
xkh3i dbh3 kbh3 VDD VSS hall_drv_inv
xkh4i dbh4 kbh4 VDD VSS hall_drv_inv
xkl1i dbl1 kbl1 VDD VSS hall_drv_inv
xkl2i dbl2 kbl2 VDD VSS hall_drv_inv
xkl3i dbl3 kbl3 VDD VSS hall_drv_inv
xkl4i dbl4 kbl4 VDD VSS hall_drv_inv
xkh1 kbh1 BL1 BH1 VDD VSS hall_drv_nor2
xkl1 kbl1 BH1 BL1 VDD VSS hall_drv_nor2
xkh2 kbh2 BL2 BH2 VDD VSS hall_drv_nor2
xkl2 kbl2 BH2 BL2 VDD VSS hall_drv_nor2
xkh3 kbh3 BL3 BH3 VDD VSS hall_drv_nor2
xkl3 kbl3 BH3 BL3 VDD VSS hall_drv_nor2
xkh4 kbh4 BL4 BH4 VDD VSS hall_drv_nor2
xkl4 kbl4 BH4 BL4 VDD VSS hall_drv_nor2

* wire loads, 10 to 30 ff for the lines that cross the block
xwpor por VSS cparasitic c=10f
xwvok_b vok_b VSS cparasitic c=10f
xwr r VSS cparasitic c=30f
xwrb rb VSS cparasitic c=30f
xwp0 p0 VSS cparasitic c=15f
xwp0b p0b VSS cparasitic c=15f
xwp1 p1 VSS cparasitic c=15f
xwp1b p1b VSS cparasitic c=15f
xwp2 p2 VSS cparasitic c=15f
xwp2b p2b VSS cparasitic c=15f
xwp3 p3 VSS cparasitic c=15f
xwp3b p3b VSS cparasitic c=15f
xwtk tk VSS cparasitic c=15f
xwxf xf VSS cparasitic c=15f
xwrs rs VSS cparasitic c=15f
xwts ts VSS cparasitic c=15f
xwq0 q0 VSS cparasitic c=20f
xwt0 t0 VSS cparasitic c=10f
xwq1 q1 VSS cparasitic c=20f
xwt1 t1 VSS cparasitic c=10f
xwq2 q2 VSS cparasitic c=20f
xwt2 t2 VSS cparasitic c=10f
xwq3 q3 VSS cparasitic c=20f
xwt3 t3 VSS cparasitic c=10f

* local wire loads
xwpn pn VSS cparasitic c=3f
xwpa pa VSS cparasitic c=3f
xwpb pb VSS cparasitic c=3f
xwva va VSS cparasitic c=3f
xwvb vb VSS cparasitic c=3f
xwrun run VSS cparasitic c=5f
xwreset reset VSS cparasitic c=5f
xwmx mx VSS cparasitic c=3f
xwmy my VSS cparasitic c=3f
xwtkb tkb VSS cparasitic c=3f
xwxfb xfb VSS cparasitic c=3f
xwrsb rsb VSS cparasitic c=3f
xwtsb tsb VSS cparasitic c=3f
xwelva0 elva0 VSS cparasitic c=3f
xwelva1 elva1 VSS cparasitic c=3f
xwelva2 elva2 VSS cparasitic c=3f
xwelva3 elva3 VSS cparasitic c=3f
xwnlref0 nlref0 VSS cparasitic c=3f
xwnlref1 nlref1 VSS cparasitic c=3f
xwnlref2 nlref2 VSS cparasitic c=3f
xwnlref3 nlref3 VSS cparasitic c=3f
xwelref0 elref0 VSS cparasitic c=3f
xwelref1 elref1 VSS cparasitic c=3f
xwelref2 elref2 VSS cparasitic c=3f
xwelref3 elref3 VSS cparasitic c=3f
xwo30a o30a VSS cparasitic c=3f
xwo30b o30b VSS cparasitic c=3f
xwnrref0 nrref0 VSS cparasitic c=3f
xwnrref1 nrref1 VSS cparasitic c=3f
xwnrref2 nrref2 VSS cparasitic c=3f
xwnrref3 nrref3 VSS cparasitic c=3f
xwerref0 erref0 VSS cparasitic c=3f
xwerref1 erref1 VSS cparasitic c=3f
xwerref2 erref2 VSS cparasitic c=3f
xwerref3 erref3 VSS cparasitic c=3f
xwo12 o12 VSS cparasitic c=3f
xwnrsn0 nrsn0 VSS cparasitic c=3f
xwnrsn1 nrsn1 VSS cparasitic c=3f
xwnrsn2 nrsn2 VSS cparasitic c=3f
xwnrsn3 nrsn3 VSS cparasitic c=3f
xwersn0 ersn0 VSS cparasitic c=3f
xwersn1 ersn1 VSS cparasitic c=3f
xwersn2 ersn2 VSS cparasitic c=3f
xwersn3 ersn3 VSS cparasitic c=3f
xwnaz naz VSS cparasitic c=3f
xwnth nth VSS cparasitic c=3f
xweaz eaz VSS cparasitic c=3f
xweth eth VSS cparasitic c=3f
xwnbh1 nbh1 VSS cparasitic c=3f
xwnbh2 nbh2 VSS cparasitic c=3f
xwnbh3 nbh3 VSS cparasitic c=3f
xwnbh4 nbh4 VSS cparasitic c=3f
xwnbl1 nbl1 VSS cparasitic c=3f
xwnbl2 nbl2 VSS cparasitic c=3f
xwnbl3 nbl3 VSS cparasitic c=3f
xwnbl4 nbl4 VSS cparasitic c=3f
xwnq02 nq02 VSS cparasitic c=3f
xwnq13 nq13 VSS cparasitic c=3f
xwesa esa VSS cparasitic c=3f
xwesb esb VSS cparasitic c=3f
xwebh1 ebh1 VSS cparasitic c=3f
xwebh2 ebh2 VSS cparasitic c=3f
xwebh3 ebh3 VSS cparasitic c=3f
xwebh4 ebh4 VSS cparasitic c=3f
xwebl1 ebl1 VSS cparasitic c=3f
xwebl2 ebl2 VSS cparasitic c=3f
xwebl3 ebl3 VSS cparasitic c=3f
xwebl4 ebl4 VSS cparasitic c=3f
xwdbh1 dbh1 VSS cparasitic c=3f
xwdbh2 dbh2 VSS cparasitic c=3f
xwdbh3 dbh3 VSS cparasitic c=3f
xwdbh4 dbh4 VSS cparasitic c=3f
xwdbl1 dbl1 VSS cparasitic c=3f
xwdbl2 dbl2 VSS cparasitic c=3f
xwdbl3 dbl3 VSS cparasitic c=3f
xwdbl4 dbl4 VSS cparasitic c=3f
xwkbh1 kbh1 VSS cparasitic c=3f
xwkbh2 kbh2 VSS cparasitic c=3f
xwkbh3 kbh3 VSS cparasitic c=3f
xwkbh4 kbh4 VSS cparasitic c=3f
xwkbl1 kbl1 VSS cparasitic c=3f
xwkbl2 kbl2 VSS cparasitic c=3f
xwkbl3 kbl3 VSS cparasitic c=3f
xwkbl4 kbl4 VSS cparasitic c=3f
.ends hall_drv
