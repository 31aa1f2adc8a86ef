* the front end with its sequencer as rtl through d_cosim, ports as hall_frontend.
* it needs cells/hall_frontend.spice and bench/seq/hall_seq_rtl.inc

.subckt hall_frontend_rtl VDD VSS VDDD VREF CLK RST_N TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 C1 C2 C3 C4 OUT OUTREF VALID
+ IMODE TC0 TC1 TC2 TC3 TC4 TC5 RS0 RS1
xcore VDD VSS VDDD VREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 C1 C2 C3 C4 OUT OUTREF
+ ph0 ph1 ph2 ph3 trk xfer rint sh RST_N VALID IMODE TC0 TC1 TC2 TC3 TC4 TC5 RS0 RS1 hall_frontend_core
xseq CLK RST_N ph0 ph1 ph2 ph3 trk xfer rint sh VALID VDDD VSS hall_seq_rtl
xwclk CLK VSS cparasitic c=500f
xwrst RST_N VSS cparasitic c=500f
xwvalid VALID VSS cparasitic c=50f
.ends hall_frontend_rtl
