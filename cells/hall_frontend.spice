.subckt hall_frontend VDD VSS VDDD VREF CLK RST_N TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 C1 C2 C3 C4 OUT OUTREF VALID

* bias and references
xbias VDD VSS ibuf iamp iavg iref hall_ibias
xa0 VDD VSS VREF bhs bh ibuf hall_biasbuf
xa6 VDD VSS VREF OUTREF iref hall_refbuf

* plate matrix
xspin VDD VSS bh bhs inp inn C1 C2 C3 C4 ebh1 ebh2 ebh3 ebh4 ebl1 ebl2 ebl3 ebl4 esa esb hall_spin

* signal path
xamp VDD VSS inp inn OUTREF va TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 iamp hall_inamp
xavg VDD VSS va OUTREF OUT iavg lva0 lva1 lva2 lva3 lref0 lref1 lref2 lref3
+ rref0 rref1 rref2 rref3 rsn0 rsn1 rsn2 rsn3 az th hall_avg

* sequencing
xseq CLK RST_N ph0 ph1 ph2 ph3 trk xfer rint sh VALID VDDD VSS hall_seq
xdrv VDD VSS VDDD ph0 ph1 ph2 ph3 trk xfer rint sh ebh1 ebh2 ebh3 ebh4 ebl1 ebl2 ebl3 ebl4 esa esb
+ lva0 lva1 lva2 lva3 lref0 lref1 lref2 lref3 rref0 rref1 rref2 rref3 rsn0 rsn1 rsn2 rsn3 az th hall_drv

* estimated wiring between blocks and pin loads
* the pin loads also keep the 1 kohm clock and reset drive from forming a
* picosecond node that stalls the simulator at every edge
xwclk CLK VSS cparasitic c=500f
xwrst RST_N VSS cparasitic c=500f
xwva va VSS cparasitic c=300f
xwref OUTREF VSS cparasitic c=500f
xwout OUT VSS cparasitic c=200f
.ends hall_frontend
