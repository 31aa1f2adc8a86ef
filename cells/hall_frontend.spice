.subckt hall_frontend VDD VSS VDDD VREF CLK RST_N TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 C1 C2 C3 C4 OUT OUTREF VALID
+ IMODE TC0 TC1 TC2 TC3 TC4 TC5 RS0 RS1
xcore VDD VSS VDDD VREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 C1 C2 C3 C4 OUT OUTREF
+ ph0 ph1 ph2 ph3 trk xfer rint sh RST_N VALID IMODE TC0 TC1 TC2 TC3 TC4 TC5 RS0 RS1 hall_frontend_core
xseq CLK RST_N ph0 ph1 ph2 ph3 trk xfer rint sh VALID VDDD VSS hall_seq

* pin loads
* they also keep the 1 kohm clock and reset drive from forming a picosecond
* node that stalls the simulator at every edge
xwclk CLK VSS cparasitic c=500f
xwrst RST_N VSS cparasitic c=500f
xwvalid VALID VSS cparasitic c=50f
.ends hall_frontend

* everything but the sequencer, which the whole-circuit benches replace by its rtl
.subckt hall_frontend_core VDD VSS VDDD VREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 C1 C2 C3 C4 OUT OUTREF
+ PH0 PH1 PH2 PH3 TRK XFER RINT SH RST_N VALID IMODE TC0 TC1 TC2 TC3 TC4 TC5 RS0 RS1
xana VDD VSS VREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 C1 C2 C3 C4 OUT OUTREF bh bhs inp inn va
+ ebh1 ebh2 ebh3 ebh4 ebl1 ebl2 ebl3 ebl4 esa esb lva0 lva1 lva2 lva3 lref0 lref1 lref2 lref3
+ rref0 rref1 rref2 rref3 rsn0 rsn1 rsn2 rsn3 az th im vld TC0 TC1 TC2 TC3 TC4 TC5 RS0 RS1
+ hall_frontend_analog

* switch driver, with the mode latch
xdrv VDD VSS VDDD PH0 PH1 PH2 PH3 TRK XFER RINT SH ebh1 ebh2 ebh3 ebh4 ebl1 ebl2 ebl3 ebl4 esa esb
+ lva0 lva1 lva2 lva3 lref0 lref1 lref2 lref3 rref0 rref1 rref2 rref3 rsn0 rsn1 rsn2 rsn3 az th
+ RST_N VALID IMODE im vld hall_drv

* sequencer outputs
xwph0 PH0 VSS cparasitic c=20f
xwph1 PH1 VSS cparasitic c=20f
xwph2 PH2 VSS cparasitic c=20f
xwph3 PH3 VSS cparasitic c=20f
xwtrk TRK VSS cparasitic c=20f
xwxfer XFER VSS cparasitic c=20f
xwrint RINT VSS cparasitic c=20f
xwsh SH VSS cparasitic c=20f

* switch enables from hall_drv, about 150 um each
xwebh1 ebh1 VSS cparasitic c=30f
xwebh2 ebh2 VSS cparasitic c=30f
xwebh3 ebh3 VSS cparasitic c=30f
xwebh4 ebh4 VSS cparasitic c=30f
xwebl1 ebl1 VSS cparasitic c=30f
xwebl2 ebl2 VSS cparasitic c=30f
xwebl3 ebl3 VSS cparasitic c=30f
xwebl4 ebl4 VSS cparasitic c=30f
xwesa esa VSS cparasitic c=30f
xwesb esb VSS cparasitic c=30f
xwlva0 lva0 VSS cparasitic c=30f
xwlva1 lva1 VSS cparasitic c=30f
xwlva2 lva2 VSS cparasitic c=30f
xwlva3 lva3 VSS cparasitic c=30f
xwlref0 lref0 VSS cparasitic c=30f
xwlref1 lref1 VSS cparasitic c=30f
xwlref2 lref2 VSS cparasitic c=30f
xwlref3 lref3 VSS cparasitic c=30f
xwrref0 rref0 VSS cparasitic c=30f
xwrref1 rref1 VSS cparasitic c=30f
xwrref2 rref2 VSS cparasitic c=30f
xwrref3 rref3 VSS cparasitic c=30f
xwrsn0 rsn0 VSS cparasitic c=30f
xwrsn1 rsn1 VSS cparasitic c=30f
xwrsn2 rsn2 VSS cparasitic c=30f
xwrsn3 rsn3 VSS cparasitic c=30f
xwaz az VSS cparasitic c=30f
xwth th VSS cparasitic c=30f

* mode and valid at vdd, to three blocks and to hall_tcset
xwim im VSS cparasitic c=150f
xwvld vld VSS cparasitic c=30f
.ends hall_frontend_core

* the analog blocks alone, with the switch enables as ports. the noise bench holds the
* enables at their reset levels here, since the whole core has no operating point that
* ngspice finds
.subckt hall_frontend_analog VDD VSS VREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 C1 C2 C3 C4 OUT OUTREF
+ BH BHS INP INN VA EBH1 EBH2 EBH3 EBH4 EBL1 EBL2 EBL3 EBL4 ESA ESB LVA0 LVA1 LVA2 LVA3
+ LREF0 LREF1 LREF2 LREF3 RREF0 RREF1 RREF2 RREF3 RSN0 RSN1 RSN2 RSN3 AZ TH
+ IM VLD TC0 TC1 TC2 TC3 TC4 TC5 RS0 RS1

* bias and references
xbias VDD VSS ibuf iamp iavg iref hall_ibias
xa0 VDD VSS VREF BHS BH ibuf vset bls IM hall_biasbuf
xa6 VDD VSS VREF OUTREF iref vq hall_refbuf
xtc VDD VSS vq vset TC0 TC1 TC2 TC3 TC4 TC5 VLD hall_tcset

* plate matrix
xspin VDD VSS BH BHS INP INN C1 C2 C3 C4 EBH1 EBH2 EBH3 EBH4 EBL1 EBL2 EBL3 EBL4 ESA ESB
+ bls IM RS0 RS1 hall_spin

* signal path
xamp VDD VSS INP INN OUTREF VA TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 iamp hall_inamp
xavg VDD VSS VA OUTREF OUT iavg LVA0 LVA1 LVA2 LVA3 LREF0 LREF1 LREF2 LREF3
+ RREF0 RREF1 RREF2 RREF3 RSN0 RSN1 RSN2 RSN3 AZ TH IM hall_avg

* estimated wiring between blocks
xwva VA VSS cparasitic c=300f
xwref OUTREF VSS cparasitic c=500f
xwout OUT VSS cparasitic c=200f
xwbh BH VSS cparasitic c=60f                                     ; plate drive, wide
xwbhs BHS VSS cparasitic c=40f
xwinp INP VSS cparasitic c=40f                                   ; matrix to in-amp, matched pair
xwinn INN VSS cparasitic c=40f
xwvset vset VSS cparasitic c=50f                                 ; hall_tcset to a0
xwbls bls VSS cparasitic c=40f                                   ; r_s tap to a0
xwvq vq VSS cparasitic c=30f                                     ; divider tap to hall_tcset

* bias lines, about 300 um each
xwibuf ibuf VSS cparasitic c=50f
xwiamp iamp VSS cparasitic c=50f
xwiavg iavg VSS cparasitic c=50f
xwiref iref VSS cparasitic c=50f
.ends hall_frontend_analog
