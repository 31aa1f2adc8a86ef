noise: input-referred amplifier noise at 100 kHz in the reset state, plate noiseless
.param trim_code=16 plate_gain=1.0 supply_start=0 run=0
.param ripple=0 sense=0 t_ripple=1 t_sense=1 tc_hall=0
* averager sampling capacitor, as drawn in hall_avg
.param c_sample=2p
.include ../cells/hall_frontend.spice
.include frontend_tb.inc
xfe vdd 0 vddd vref clk rst_n trim0 trim1 trim2 trim3 trim4 c1 c2 c3 c4 out outref valid hall_frontend
vb b 0 0
.csparam c_sample={c_sample}

* reset holds phase 0, so vc2 in series with c2 drives the sense pair. the front end
* is clocked, so its noise is an estimate: .noise of the held phase for the in-amp and
* the averager's continuous part, and a kT/C term for the sampling.

* held phase
* Newton alone does not find the reset state of the sequencer's flip-flops and the
* driver's latches, and ngspice's transient fallback leaves the matrix open. These
* nodesets are the node voltages at the end of a 30 us power-up at tt with reset held.
* They only steer the first iterations, so the operating point is exact. The rail
* values are those of tt (3.3 V and 1.2 V) at every corner.
* plate and pins
.nodeset v(c1)=2.001 v(c2)=0.998 v(c3)=0.004 v(c4)=1.002
.nodeset v(clk)=0 v(out)=1.491 v(outref)=1.491 v(pc1)=2.001
.nodeset v(pc2)=0.998 v(pc3)=0.004 v(pc4)=1.002 v(rst_n)=0
.nodeset v(sc2)=0.998 v(sc4)=1.002 v(valid)=0

* nets between blocks
.nodeset v(xfe.ph0)=1.2 v(xfe.ph1)=0 v(xfe.ph2)=0 v(xfe.ph3)=0
.nodeset v(xfe.rint)=1.2 v(xfe.sh)=1.2 v(xfe.trk)=0 v(xfe.xcore.az)=3.3
.nodeset v(xfe.xcore.bh)=2.062 v(xfe.xcore.bhs)=2.001 v(xfe.xcore.ebh1)=3.3 v(xfe.xcore.ebh2)=0
.nodeset v(xfe.xcore.ebh3)=0 v(xfe.xcore.ebh4)=0 v(xfe.xcore.ebl1)=0 v(xfe.xcore.ebl2)=0
.nodeset v(xfe.xcore.ebl3)=3.3 v(xfe.xcore.ebl4)=0 v(xfe.xcore.esa)=3.3 v(xfe.xcore.esb)=0
.nodeset v(xfe.xcore.iamp)=0.924 v(xfe.xcore.iavg)=0.823 v(xfe.xcore.ibuf)=1.056 v(xfe.xcore.inn)=1.002
.nodeset v(xfe.xcore.inp)=0.998 v(xfe.xcore.iref)=1.056 v(xfe.xcore.lref0)=3.3 v(xfe.xcore.lref1)=3.3
.nodeset v(xfe.xcore.lref2)=3.3 v(xfe.xcore.lref3)=3.3 v(xfe.xcore.lva0)=0 v(xfe.xcore.lva1)=0
.nodeset v(xfe.xcore.lva2)=0 v(xfe.xcore.lva3)=0 v(xfe.xcore.rref0)=3.3 v(xfe.xcore.rref1)=3.3
.nodeset v(xfe.xcore.rref2)=3.3 v(xfe.xcore.rref3)=3.3 v(xfe.xcore.rsn0)=0 v(xfe.xcore.rsn1)=0
.nodeset v(xfe.xcore.rsn2)=0 v(xfe.xcore.rsn3)=0 v(xfe.xcore.th)=3.3 v(xfe.xcore.va)=0.985
.nodeset v(xfe.xfer)=0

* sequencer
.nodeset v(xfe.xseq.35y)=0 v(xfe.xseq.abc_309_auto_ff_cc_792_flip_bits_291)=0 v(xfe.xseq.abc_309_auto_ff_cc_792_flip_bits_297)=0 v(xfe.xseq.abc_309_auto_rtlil_cc_3488_notgate_304)=1.2
.nodeset v(xfe.xseq.abc_309_auto_rtlil_cc_3497_muxgate_280)=0 v(xfe.xseq.abc_309_auto_rtlil_cc_3497_muxgate_282)=0 v(xfe.xseq.abc_309_auto_rtlil_cc_3497_muxgate_284)=0 v(xfe.xseq.abc_309_auto_rtlil_cc_3497_muxgate_286)=0
.nodeset v(xfe.xseq.abc_309_auto_rtlil_cc_3497_muxgate_288)=0 v(xfe.xseq.abc_309_auto_rtlil_cc_3497_muxgate_290)=0 v(xfe.xseq.abc_309_auto_rtlil_cc_3497_muxgate_296)=0 v(xfe.xseq.abc_309_auto_rtlil_cc_3497_muxgate_302)=0
.nodeset v(xfe.xseq.abc_309_auto_rtlil_cc_3497_muxgate_306)=0 v(xfe.xseq.abc_309_auto_rtlil_cc_3497_muxgate_308)=0 v(xfe.xseq.abc_309_new_n32)=1.2 v(xfe.xseq.abc_309_new_n33)=1.2
.nodeset v(xfe.xseq.abc_309_new_n37)=1.2 v(xfe.xseq.abc_309_new_n39)=0 v(xfe.xseq.abc_309_new_n41)=1.2 v(xfe.xseq.abc_309_new_n42)=1.2
.nodeset v(xfe.xseq.abc_309_new_n44)=1.2 v(xfe.xseq.abc_309_new_n45)=1.2 v(xfe.xseq.abc_309_new_n47)=1.2 v(xfe.xseq.abc_309_new_n49)=1.2
.nodeset v(xfe.xseq.abc_309_new_n53)=1.2 v(xfe.xseq.abc_309_new_n55)=1.2 v(xfe.xseq.clk_buf)=0 v(xfe.xseq.phase_0)=0
.nodeset v(xfe.xseq.phase_1)=0 v(xfe.xseq.release_sync_0)=0 v(xfe.xseq.release_sync_1)=0 v(xfe.xseq.running)=0
.nodeset v(xfe.xseq.track_fall)=0 v(xfe.xseq.track_rise)=0 v(xfe.xseq.wrapped)=0 v(xfe.xseq.x5.net1)=1.2
.nodeset v(xfe.xseq.x5.net3)=0 v(xfe.xseq.x5.net5)=1.2 v(xfe.xseq.x5.net6)=1.2 v(xfe.xseq.x6.net1)=1.2
.nodeset v(xfe.xseq.x6.net3)=0 v(xfe.xseq.x6.net5)=1.2 v(xfe.xseq.x6.net6)=1.2 v(xfe.xseq.x7.net1)=1.2
.nodeset v(xfe.xseq.x9.b)=1.2 v(xfe.xseq.x9.net1)=0.189 v(xfe.xseq.x10.net1)=1.2 v(xfe.xseq.x10.net2)=0
.nodeset v(xfe.xseq.x10.net3)=1.2 v(xfe.xseq.x11.net1)=0 v(xfe.xseq.x12.net1)=0 v(xfe.xseq.x12.net14)=1.2
.nodeset v(xfe.xseq.x13.net1)=0 v(xfe.xseq.x13.net14)=1.166 v(xfe.xseq.x14.net1)=1.2 v(xfe.xseq.x15.net1)=0
.nodeset v(xfe.xseq.x15.net2)=0 v(xfe.xseq.x15.net3)=1.2 v(xfe.xseq.x17.net2)=0.054 v(xfe.xseq.x17.net3)=0.014
.nodeset v(xfe.xseq.x18.net1)=0 v(xfe.xseq.x18.net2)=1.2 v(xfe.xseq.x19.net1)=0 v(xfe.xseq.x19.net2)=0.362
.nodeset v(xfe.xseq.x19.net3)=0.362 v(xfe.xseq.x20.net1)=0 v(xfe.xseq.x20.net2)=1.2 v(xfe.xseq.x21.net1)=0
.nodeset v(xfe.xseq.x21.net14)=0.186 v(xfe.xseq.x22.net1)=0 v(xfe.xseq.x22.net2)=0 v(xfe.xseq.x22.net3)=0.21
.nodeset v(xfe.xseq.x23.net1)=0.047 v(xfe.xseq.x23.net2)=0 v(xfe.xseq.x23.net3)=1.2 v(xfe.xseq.x25.net1)=0
.nodeset v(xfe.xseq.x26.net1)=0 v(xfe.xseq.x26.net2)=1.172 v(xfe.xseq.x27.clkneg)=1.2 v(xfe.xseq.x27.clkpos)=0
.nodeset v(xfe.xseq.x27.db)=1.2 v(xfe.xseq.x27.net1)=1.2 v(xfe.xseq.x27.net2)=1.2 v(xfe.xseq.x27.net3)=0.19
.nodeset v(xfe.xseq.x27.net4)=0 v(xfe.xseq.x27.net5)=0 v(xfe.xseq.x27.net6)=1.2 v(xfe.xseq.x27.net7)=1.2
.nodeset v(xfe.xseq.x27.net8)=0.014 v(xfe.xseq.x27.net9)=0.052 v(xfe.xseq.x27.net10)=0.044 v(xfe.xseq.x27.net11)=0.044
.nodeset v(xfe.xseq.x27.net12)=0 v(xfe.xseq.x28.clkneg)=1.2 v(xfe.xseq.x28.clkpos)=0 v(xfe.xseq.x28.db)=1.2
.nodeset v(xfe.xseq.x28.net1)=1.2 v(xfe.xseq.x28.net2)=1.2 v(xfe.xseq.x28.net3)=0.19 v(xfe.xseq.x28.net4)=0
.nodeset v(xfe.xseq.x28.net5)=0 v(xfe.xseq.x28.net6)=1.2 v(xfe.xseq.x28.net7)=1.2 v(xfe.xseq.x28.net8)=0.014
.nodeset v(xfe.xseq.x28.net9)=0.052 v(xfe.xseq.x28.net10)=0.044 v(xfe.xseq.x28.net11)=0.044 v(xfe.xseq.x28.net12)=0
.nodeset v(xfe.xseq.x29.clkneg)=1.2 v(xfe.xseq.x29.clkpos)=0 v(xfe.xseq.x29.db)=1.2 v(xfe.xseq.x29.net1)=1.2
.nodeset v(xfe.xseq.x29.net2)=1.2 v(xfe.xseq.x29.net3)=0.19 v(xfe.xseq.x29.net4)=0 v(xfe.xseq.x29.net5)=0
.nodeset v(xfe.xseq.x29.net6)=1.2 v(xfe.xseq.x29.net7)=1.2 v(xfe.xseq.x29.net8)=0.014 v(xfe.xseq.x29.net9)=0.052
.nodeset v(xfe.xseq.x29.net10)=0.044 v(xfe.xseq.x29.net11)=0.044 v(xfe.xseq.x29.net12)=0 v(xfe.xseq.x30.clkneg)=1.2
.nodeset v(xfe.xseq.x30.clkpos)=0 v(xfe.xseq.x30.db)=1.2 v(xfe.xseq.x30.net1)=1.2 v(xfe.xseq.x30.net2)=1.2
.nodeset v(xfe.xseq.x30.net3)=0.19 v(xfe.xseq.x30.net4)=0 v(xfe.xseq.x30.net5)=0 v(xfe.xseq.x30.net6)=1.2
.nodeset v(xfe.xseq.x30.net7)=1.2 v(xfe.xseq.x30.net8)=0.014 v(xfe.xseq.x30.net9)=0.052 v(xfe.xseq.x30.net10)=0.044
.nodeset v(xfe.xseq.x30.net11)=0.044 v(xfe.xseq.x30.net12)=0 v(xfe.xseq.x31.clkneg)=1.2 v(xfe.xseq.x31.clkpos)=0
.nodeset v(xfe.xseq.x31.db)=1.2 v(xfe.xseq.x31.net1)=1.2 v(xfe.xseq.x31.net2)=1.2 v(xfe.xseq.x31.net3)=0.19
.nodeset v(xfe.xseq.x31.net4)=0 v(xfe.xseq.x31.net5)=0 v(xfe.xseq.x31.net6)=1.2 v(xfe.xseq.x31.net7)=1.2
.nodeset v(xfe.xseq.x31.net8)=0.014 v(xfe.xseq.x31.net9)=0.052 v(xfe.xseq.x31.net10)=0.044 v(xfe.xseq.x31.net11)=0.044
.nodeset v(xfe.xseq.x31.net12)=0 v(xfe.xseq.x32.clkneg)=1.2 v(xfe.xseq.x32.clkpos)=0 v(xfe.xseq.x32.db)=1.2
.nodeset v(xfe.xseq.x32.net1)=1.2 v(xfe.xseq.x32.net2)=1.2 v(xfe.xseq.x32.net3)=0.19 v(xfe.xseq.x32.net4)=0
.nodeset v(xfe.xseq.x32.net5)=0 v(xfe.xseq.x32.net6)=1.2 v(xfe.xseq.x32.net7)=1.2 v(xfe.xseq.x32.net8)=0.014
.nodeset v(xfe.xseq.x32.net9)=0.052 v(xfe.xseq.x32.net10)=0.044 v(xfe.xseq.x32.net11)=0.044 v(xfe.xseq.x32.net12)=0
.nodeset v(xfe.xseq.x33.clkneg)=1.2 v(xfe.xseq.x33.clkpos)=0 v(xfe.xseq.x33.db)=1.2 v(xfe.xseq.x33.net1)=1.2
.nodeset v(xfe.xseq.x33.net2)=1.2 v(xfe.xseq.x33.net3)=0.19 v(xfe.xseq.x33.net4)=0 v(xfe.xseq.x33.net5)=0
.nodeset v(xfe.xseq.x33.net6)=1.2 v(xfe.xseq.x33.net7)=1.2 v(xfe.xseq.x33.net8)=0.014 v(xfe.xseq.x33.net9)=0.052
.nodeset v(xfe.xseq.x33.net10)=0.045 v(xfe.xseq.x33.net11)=0.044 v(xfe.xseq.x33.net12)=0 v(xfe.xseq.x34.clkneg)=1.2
.nodeset v(xfe.xseq.x34.clkpos)=0 v(xfe.xseq.x34.db)=1.2 v(xfe.xseq.x34.net1)=1.2 v(xfe.xseq.x34.net2)=1.2
.nodeset v(xfe.xseq.x34.net3)=0.19 v(xfe.xseq.x34.net4)=0 v(xfe.xseq.x34.net5)=0 v(xfe.xseq.x34.net6)=1.2
.nodeset v(xfe.xseq.x34.net7)=1.2 v(xfe.xseq.x34.net8)=0.014 v(xfe.xseq.x34.net9)=0.052 v(xfe.xseq.x34.net10)=0.044
.nodeset v(xfe.xseq.x34.net11)=0.044 v(xfe.xseq.x34.net12)=0 v(xfe.xseq.x35.clkneg)=1.2 v(xfe.xseq.x35.clkpos)=0
.nodeset v(xfe.xseq.x35.db)=1.2 v(xfe.xseq.x35.net1)=1.2 v(xfe.xseq.x35.net2)=1.2 v(xfe.xseq.x35.net3)=0.19
.nodeset v(xfe.xseq.x35.net4)=0 v(xfe.xseq.x35.net5)=0 v(xfe.xseq.x35.net6)=1.2 v(xfe.xseq.x35.net7)=1.2
.nodeset v(xfe.xseq.x35.net8)=0.014 v(xfe.xseq.x35.net9)=0.052 v(xfe.xseq.x35.net10)=0.044 v(xfe.xseq.x35.net11)=0.044
.nodeset v(xfe.xseq.x35.net12)=0 v(xfe.xseq.x36.clkneg)=1.2 v(xfe.xseq.x36.clkpos)=0 v(xfe.xseq.x36.db)=1.2
.nodeset v(xfe.xseq.x36.net1)=1.2 v(xfe.xseq.x36.net2)=1.2 v(xfe.xseq.x36.net3)=0.19 v(xfe.xseq.x36.net4)=0
.nodeset v(xfe.xseq.x36.net5)=0 v(xfe.xseq.x36.net6)=1.2 v(xfe.xseq.x36.net7)=1.2 v(xfe.xseq.x36.net8)=0.014
.nodeset v(xfe.xseq.x36.net9)=0.052 v(xfe.xseq.x36.net10)=0.044 v(xfe.xseq.x36.net11)=0.044 v(xfe.xseq.x36.net12)=0
.nodeset v(xfe.xseq.x37.clkneg)=1.2 v(xfe.xseq.x37.clkpos)=0 v(xfe.xseq.x37.db)=1.2 v(xfe.xseq.x37.net1)=1.2
.nodeset v(xfe.xseq.x37.net2)=1.2 v(xfe.xseq.x37.net3)=0.19 v(xfe.xseq.x37.net4)=0 v(xfe.xseq.x37.net5)=0
.nodeset v(xfe.xseq.x37.net6)=1.2 v(xfe.xseq.x37.net7)=1.2 v(xfe.xseq.x37.net8)=0.014 v(xfe.xseq.x37.net9)=0.052
.nodeset v(xfe.xseq.x37.net10)=1.03 v(xfe.xseq.x37.net11)=0.044 v(xfe.xseq.x37.net12)=0 v(xfe.xseq.x38.clkneg)=1.2
.nodeset v(xfe.xseq.x38.clkpos)=0 v(xfe.xseq.x38.db)=1.2 v(xfe.xseq.x38.net1)=1.2 v(xfe.xseq.x38.net2)=1.2
.nodeset v(xfe.xseq.x38.net3)=0.19 v(xfe.xseq.x38.net4)=0 v(xfe.xseq.x38.net5)=0 v(xfe.xseq.x38.net6)=1.2
.nodeset v(xfe.xseq.x38.net7)=1.2 v(xfe.xseq.x38.net8)=0.014 v(xfe.xseq.x38.net9)=0.052 v(xfe.xseq.x38.net10)=0.044
.nodeset v(xfe.xseq.x38.net11)=0.044 v(xfe.xseq.x38.net12)=0 v(xfe.xseq.x39.clkneg)=1.2 v(xfe.xseq.x39.clkpos)=0
.nodeset v(xfe.xseq.x39.db)=1.2 v(xfe.xseq.x39.net1)=1.2 v(xfe.xseq.x39.net2)=1.2 v(xfe.xseq.x39.net3)=0.19
.nodeset v(xfe.xseq.x39.net4)=0 v(xfe.xseq.x39.net5)=0 v(xfe.xseq.x39.net6)=1.2 v(xfe.xseq.x39.net7)=1.2
.nodeset v(xfe.xseq.x39.net8)=0.014 v(xfe.xseq.x39.net9)=0.052 v(xfe.xseq.x39.net10)=0.044 v(xfe.xseq.x39.net11)=0.044
.nodeset v(xfe.xseq.x39.net12)=0 v(xfe.xseq.x40.clkneg)=0 v(xfe.xseq.x40.clkpos)=1.2 v(xfe.xseq.x40.db)=1.2
.nodeset v(xfe.xseq.x40.net1)=1.2 v(xfe.xseq.x40.net2)=1.2 v(xfe.xseq.x40.net3)=1.157 v(xfe.xseq.x40.net4)=0
.nodeset v(xfe.xseq.x40.net5)=0 v(xfe.xseq.x40.net6)=1.2 v(xfe.xseq.x40.net7)=1.2 v(xfe.xseq.x40.net8)=0.042
.nodeset v(xfe.xseq.x40.net9)=1.061 v(xfe.xseq.x40.net10)=0.044 v(xfe.xseq.x40.net11)=0.044 v(xfe.xseq.x40.net12)=0
.nodeset v(xfe.xseq.x41.net1)=0 v(xfe.xseq.x42.net1)=1.2 v(xfe.xseq.xclkbuf.net1)=1.2

* switch driver
.nodeset v(xfe.xcore.xdrv.dbh1)=3.3 v(xfe.xcore.xdrv.dbh2)=0 v(xfe.xcore.xdrv.dbh3)=0 v(xfe.xcore.xdrv.dbh4)=0
.nodeset v(xfe.xcore.xdrv.dbl1)=0 v(xfe.xcore.xdrv.dbl2)=0 v(xfe.xcore.xdrv.dbl3)=3.3 v(xfe.xcore.xdrv.dbl4)=0
.nodeset v(xfe.xcore.xdrv.eaz)=3.3 v(xfe.xcore.xdrv.ebh1)=3.3 v(xfe.xcore.xdrv.ebh2)=0 v(xfe.xcore.xdrv.ebh3)=0
.nodeset v(xfe.xcore.xdrv.ebh4)=0 v(xfe.xcore.xdrv.ebl1)=0 v(xfe.xcore.xdrv.ebl2)=0 v(xfe.xcore.xdrv.ebl3)=3.3
.nodeset v(xfe.xcore.xdrv.ebl4)=0 v(xfe.xcore.xdrv.elref0)=3.3 v(xfe.xcore.xdrv.elref1)=3.3 v(xfe.xcore.xdrv.elref2)=3.3
.nodeset v(xfe.xcore.xdrv.elref3)=3.3 v(xfe.xcore.xdrv.elva0)=0 v(xfe.xcore.xdrv.elva1)=0 v(xfe.xcore.xdrv.elva2)=0
.nodeset v(xfe.xcore.xdrv.elva3)=0 v(xfe.xcore.xdrv.erref0)=3.3 v(xfe.xcore.xdrv.erref1)=3.3 v(xfe.xcore.xdrv.erref2)=3.3
.nodeset v(xfe.xcore.xdrv.erref3)=3.3 v(xfe.xcore.xdrv.ersn0)=0 v(xfe.xcore.xdrv.ersn1)=0 v(xfe.xcore.xdrv.ersn2)=0
.nodeset v(xfe.xcore.xdrv.ersn3)=0 v(xfe.xcore.xdrv.esa)=3.3 v(xfe.xcore.xdrv.esb)=0 v(xfe.xcore.xdrv.eth)=3.3
.nodeset v(xfe.xcore.xdrv.kbh1)=0 v(xfe.xcore.xdrv.kbh2)=3.3 v(xfe.xcore.xdrv.kbh3)=3.3 v(xfe.xcore.xdrv.kbh4)=3.3
.nodeset v(xfe.xcore.xdrv.kbl1)=3.3 v(xfe.xcore.xdrv.kbl2)=3.3 v(xfe.xcore.xdrv.kbl3)=0 v(xfe.xcore.xdrv.kbl4)=3.3
.nodeset v(xfe.xcore.xdrv.naz)=0 v(xfe.xcore.xdrv.nbh1)=0 v(xfe.xcore.xdrv.nbh2)=3.3 v(xfe.xcore.xdrv.nbh3)=3.3
.nodeset v(xfe.xcore.xdrv.nbh4)=3.3 v(xfe.xcore.xdrv.nbl1)=3.3 v(xfe.xcore.xdrv.nbl2)=3.3 v(xfe.xcore.xdrv.nbl3)=0
.nodeset v(xfe.xcore.xdrv.nbl4)=3.3 v(xfe.xcore.xdrv.nlref0)=0 v(xfe.xcore.xdrv.nlref1)=0 v(xfe.xcore.xdrv.nlref2)=0
.nodeset v(xfe.xcore.xdrv.nlref3)=0 v(xfe.xcore.xdrv.nq02)=0 v(xfe.xcore.xdrv.nq13)=3.3 v(xfe.xcore.xdrv.nrref0)=0
.nodeset v(xfe.xcore.xdrv.nrref1)=0 v(xfe.xcore.xdrv.nrref2)=0 v(xfe.xcore.xdrv.nrref3)=0 v(xfe.xcore.xdrv.nrsn0)=3.3
.nodeset v(xfe.xcore.xdrv.nrsn1)=3.3 v(xfe.xcore.xdrv.nrsn2)=3.3 v(xfe.xcore.xdrv.nrsn3)=3.3 v(xfe.xcore.xdrv.nth)=0
.nodeset v(xfe.xcore.xdrv.o12)=0 v(xfe.xcore.xdrv.o30a)=3.3 v(xfe.xcore.xdrv.o30b)=3.3 v(xfe.xcore.xdrv.p0)=3.3
.nodeset v(xfe.xcore.xdrv.p0b)=0 v(xfe.xcore.xdrv.p1)=0 v(xfe.xcore.xdrv.p1b)=3.3 v(xfe.xcore.xdrv.p2)=0
.nodeset v(xfe.xcore.xdrv.p2b)=3.3 v(xfe.xcore.xdrv.p3)=0 v(xfe.xcore.xdrv.p3b)=3.3 v(xfe.xcore.xdrv.pa)=0
.nodeset v(xfe.xcore.xdrv.pb)=3.3 v(xfe.xcore.xdrv.pn)=3.3 v(xfe.xcore.xdrv.por)=0 v(xfe.xcore.xdrv.q0)=3.3
.nodeset v(xfe.xcore.xdrv.q1)=0 v(xfe.xcore.xdrv.q2)=0 v(xfe.xcore.xdrv.q3)=0 v(xfe.xcore.xdrv.r)=3.3
.nodeset v(xfe.xcore.xdrv.rb)=0 v(xfe.xcore.xdrv.rs)=3.3 v(xfe.xcore.xdrv.rsb)=0 v(xfe.xcore.xdrv.t0)=3.3
.nodeset v(xfe.xcore.xdrv.t1)=3.3 v(xfe.xcore.xdrv.t2)=3.3 v(xfe.xcore.xdrv.t3)=3.3 v(xfe.xcore.xdrv.tk)=0
.nodeset v(xfe.xcore.xdrv.tkb)=3.3 v(xfe.xcore.xdrv.ts)=3.3 v(xfe.xcore.xdrv.tsb)=0 v(xfe.xcore.xdrv.va)=0
.nodeset v(xfe.xcore.xdrv.vb)=3.3 v(xfe.xcore.xdrv.vok_b)=0 v(xfe.xcore.xdrv.xaz.n)=0 v(xfe.xcore.xdrv.xaz.xcn.1)=0
.nodeset v(xfe.xcore.xdrv.xazn.m)=0 v(xfe.xcore.xdrv.xf)=0 v(xfe.xcore.xdrv.xfb)=3.3 v(xfe.xcore.xdrv.xkh1.m)=3.3
.nodeset v(xfe.xcore.xdrv.xkh2.m)=3.3 v(xfe.xcore.xdrv.xkh3.m)=3.368 v(xfe.xcore.xdrv.xkh4.m)=3.3 v(xfe.xcore.xdrv.xkl1.m)=3.371
.nodeset v(xfe.xcore.xdrv.xkl2.m)=3.3 v(xfe.xcore.xdrv.xkl3.m)=3.3 v(xfe.xcore.xdrv.xkl4.m)=3.3 v(xfe.xcore.xdrv.xlref0.n)=0
.nodeset v(xfe.xcore.xdrv.xlref0.xcn.1)=0 v(xfe.xcore.xdrv.xlref0n.m1)=0 v(xfe.xcore.xdrv.xlref0n.m2)=0 v(xfe.xcore.xdrv.xlref1.n)=0
.nodeset v(xfe.xcore.xdrv.xlref1.xcn.1)=0 v(xfe.xcore.xdrv.xlref1n.m)=0 v(xfe.xcore.xdrv.xlref2.n)=0 v(xfe.xcore.xdrv.xlref2.xcn.1)=0
.nodeset v(xfe.xcore.xdrv.xlref2n.m)=0 v(xfe.xcore.xdrv.xlref3.n)=0 v(xfe.xcore.xdrv.xlref3.xcn.1)=0 v(xfe.xcore.xdrv.xlref3n.m)=0
.nodeset v(xfe.xcore.xdrv.xls0.a)=0 v(xfe.xcore.xdrv.xls0.b)=3.3 v(xfe.xcore.xdrv.xls0.inb)=0 v(xfe.xcore.xdrv.xls1.a)=3.3
.nodeset v(xfe.xcore.xdrv.xls1.b)=0 v(xfe.xcore.xdrv.xls1.inb)=1.2 v(xfe.xcore.xdrv.xls2.a)=3.3 v(xfe.xcore.xdrv.xls2.b)=0
.nodeset v(xfe.xcore.xdrv.xls2.inb)=1.2 v(xfe.xcore.xdrv.xls3.a)=3.3 v(xfe.xcore.xdrv.xls3.b)=0 v(xfe.xcore.xdrv.xls3.inb)=1.2
.nodeset v(xfe.xcore.xdrv.xls4.a)=3.3 v(xfe.xcore.xdrv.xls4.b)=0 v(xfe.xcore.xdrv.xls4.inb)=1.2 v(xfe.xcore.xdrv.xls5.a)=3.3
.nodeset v(xfe.xcore.xdrv.xls5.b)=0 v(xfe.xcore.xdrv.xls5.inb)=1.2 v(xfe.xcore.xdrv.xls6.a)=0 v(xfe.xcore.xdrv.xls6.b)=3.3
.nodeset v(xfe.xcore.xdrv.xls6.inb)=0 v(xfe.xcore.xdrv.xls7.a)=0 v(xfe.xcore.xdrv.xls7.b)=3.3 v(xfe.xcore.xdrv.xls7.inb)=0
.nodeset v(xfe.xcore.xdrv.xlva0.n)=3.3 v(xfe.xcore.xdrv.xlva0.xcn.1)=3.3 v(xfe.xcore.xdrv.xlva0g.m)=3.3 v(xfe.xcore.xdrv.xlva1.n)=3.3
.nodeset v(xfe.xcore.xdrv.xlva1.xcn.1)=3.3 v(xfe.xcore.xdrv.xlva1g.m)=3.3 v(xfe.xcore.xdrv.xlva2.n)=3.3 v(xfe.xcore.xdrv.xlva2.xcn.1)=3.3
.nodeset v(xfe.xcore.xdrv.xlva2g.m)=3.3 v(xfe.xcore.xdrv.xlva3.n)=3.3 v(xfe.xcore.xdrv.xlva3.xcn.1)=3.3 v(xfe.xcore.xdrv.xlva3g.m)=3.3
.nodeset v(xfe.xcore.xdrv.xmd0.n)=0 v(xfe.xcore.xdrv.xmd0.xcn.1)=0 v(xfe.xcore.xdrv.xmd1.n)=3.3 v(xfe.xcore.xdrv.xmd1.xcn.1)=3.3
.nodeset v(xfe.xcore.xdrv.xmd2.n)=3.3 v(xfe.xcore.xdrv.xmd2.xcn.1)=3.3 v(xfe.xcore.xdrv.xmd3.n)=3.3 v(xfe.xcore.xdrv.xmd3.xcn.1)=3.3
.nodeset v(xfe.xcore.xdrv.xmh0.n)=0 v(xfe.xcore.xdrv.xmh0.xcn.1)=0 v(xfe.xcore.xdrv.xmh0n.m)=0 v(xfe.xcore.xdrv.xmh1.n)=3.3
.nodeset v(xfe.xcore.xdrv.xmh1.xcn.1)=3.3 v(xfe.xcore.xdrv.xmh1n.m)=2.668 v(xfe.xcore.xdrv.xmh2.n)=3.3 v(xfe.xcore.xdrv.xmh2.xcn.1)=3.3
.nodeset v(xfe.xcore.xdrv.xmh2n.m)=2.668 v(xfe.xcore.xdrv.xmh3.n)=3.3 v(xfe.xcore.xdrv.xmh3.xcn.1)=3.3 v(xfe.xcore.xdrv.xmh3n.m)=2.668
.nodeset v(xfe.xcore.xdrv.xml0.n)=3.3 v(xfe.xcore.xdrv.xml0.xcn.1)=3.3 v(xfe.xcore.xdrv.xml0n.m)=2.668 v(xfe.xcore.xdrv.xml1.n)=3.3
.nodeset v(xfe.xcore.xdrv.xml1.xcn.1)=3.3 v(xfe.xcore.xdrv.xml1n.m)=2.668 v(xfe.xcore.xdrv.xml2.n)=0 v(xfe.xcore.xdrv.xml2.xcn.1)=0
.nodeset v(xfe.xcore.xdrv.xml2n.m)=0 v(xfe.xcore.xdrv.xml3.n)=3.3 v(xfe.xcore.xdrv.xml3.xcn.1)=3.3 v(xfe.xcore.xdrv.xml3n.m)=2.668
.nodeset v(xfe.xcore.xdrv.xo12.m)=3.3 v(xfe.xcore.xdrv.xo30a.m)=3.3 v(xfe.xcore.xdrv.xo30b.m)=3.3 v(xfe.xcore.xdrv.xpor2.1)=3.3
.nodeset v(xfe.xcore.xdrv.xq02.m)=3.3 v(xfe.xcore.xdrv.xq13.m)=3.3 v(xfe.xcore.xdrv.xrdy.m)=3.3 v(xfe.xcore.xdrv.xrref0.n)=0
.nodeset v(xfe.xcore.xdrv.xrref0.xcn.1)=0 v(xfe.xcore.xdrv.xrref0n.m)=0 v(xfe.xcore.xdrv.xrref1.n)=0 v(xfe.xcore.xdrv.xrref1.xcn.1)=0
.nodeset v(xfe.xcore.xdrv.xrref1n.m)=0 v(xfe.xcore.xdrv.xrref2.n)=0 v(xfe.xcore.xdrv.xrref2.xcn.1)=0 v(xfe.xcore.xdrv.xrref2n.m)=0
.nodeset v(xfe.xcore.xdrv.xrref3.n)=0 v(xfe.xcore.xdrv.xrref3.xcn.1)=0 v(xfe.xcore.xdrv.xrref3n.m)=0 v(xfe.xcore.xdrv.xrsn0.n)=3.3
.nodeset v(xfe.xcore.xdrv.xrsn0.xcn.1)=3.3 v(xfe.xcore.xdrv.xrsn0n.m)=2.668 v(xfe.xcore.xdrv.xrsn1.n)=3.3 v(xfe.xcore.xdrv.xrsn1.xcn.1)=3.3
.nodeset v(xfe.xcore.xdrv.xrsn1n.m)=2.668 v(xfe.xcore.xdrv.xrsn2.n)=3.3 v(xfe.xcore.xdrv.xrsn2.xcn.1)=3.3 v(xfe.xcore.xdrv.xrsn2n.m)=2.668
.nodeset v(xfe.xcore.xdrv.xrsn3.n)=3.3 v(xfe.xcore.xdrv.xrsn3.xcn.1)=3.3 v(xfe.xcore.xdrv.xrsn3n.m)=2.668 v(xfe.xcore.xdrv.xsad.n)=0
.nodeset v(xfe.xcore.xdrv.xsad.xcn.1)=0 v(xfe.xcore.xdrv.xsan.m)=3.3 v(xfe.xcore.xdrv.xsbd.n)=3.3 v(xfe.xcore.xdrv.xsbd.xcn.1)=3.3
.nodeset v(xfe.xcore.xdrv.xsbn.m)=0.969 v(xfe.xcore.xdrv.xt0.m)=0 v(xfe.xcore.xdrv.xt1.m)=-0.067 v(xfe.xcore.xdrv.xt2.m)=-0.067
.nodeset v(xfe.xcore.xdrv.xt3.m)=-0.067 v(xfe.xcore.xdrv.xth.n)=0 v(xfe.xcore.xdrv.xth.xcn.1)=0 v(xfe.xcore.xdrv.xthn.m)=0

* bias currents
.nodeset v(xfe.xcore.xbias.a1)=2.525 v(xfe.xcore.xbias.a2)=2.527 v(xfe.xcore.xbias.n1)=0.924 v(xfe.xcore.xbias.nr)=0.144
.nodeset v(xfe.xcore.xbias.o1)=2.525 v(xfe.xcore.xbias.o2)=2.525 v(xfe.xcore.xbias.o3)=2.525 v(xfe.xcore.xbias.o4)=2.525
.nodeset v(xfe.xcore.xbias.p)=2.043 v(xfe.xcore.xbias.pc)=1.279 v(xfe.xcore.xbias.st)=3.3 v(xfe.xcore.xbias.xcst.1)=3.3
.nodeset v(xfe.xcore.xbias.xr1.dt)=0

* bias amplifier
.nodeset v(xfe.xcore.xa0.xamp.d)=2.037 v(xfe.xcore.xa0.xamp.g)=2.236 v(xfe.xcore.xa0.xamp.tail)=1.06 v(xfe.xcore.xa0.xamp.xcc.1)=2.236
.nodeset v(xfe.xcore.xa0.xamp.xrz.dt)=0 v(xfe.xcore.xa0.xamp.z)=2.236 v(xfe.xcore.xa0.xhold.xcf.1)=2.062 v(xfe.xcore.xa0.xhold.xrf.dt)=0

* matrix
.nodeset v(xfe.xcore.xspin.nbh1)=0 v(xfe.xcore.xspin.nbh2)=3.3 v(xfe.xcore.xspin.nbh3)=3.3 v(xfe.xcore.xspin.nbh4)=3.3
.nodeset v(xfe.xcore.xspin.nsa)=0 v(xfe.xcore.xspin.nsb)=3.3

* averager
.nodeset v(xfe.xcore.xavg.a4o)=1.491 v(xfe.xcore.xavg.azb)=0 v(xfe.xcore.xavg.fb)=1.491 v(xfe.xcore.xavg.hold)=1.491
.nodeset v(xfe.xcore.xavg.l0)=1.491 v(xfe.xcore.xavg.l1)=1.491 v(xfe.xcore.xavg.l2)=1.491 v(xfe.xcore.xavg.l3)=1.491
.nodeset v(xfe.xcore.xavg.lref0b)=0 v(xfe.xcore.xavg.lref1b)=0 v(xfe.xcore.xavg.lref2b)=0 v(xfe.xcore.xavg.lref3b)=0
.nodeset v(xfe.xcore.xavg.lva0b)=3.3 v(xfe.xcore.xavg.lva1b)=3.3 v(xfe.xcore.xavg.lva2b)=3.3 v(xfe.xcore.xavg.lva3b)=3.3
.nodeset v(xfe.xcore.xavg.pb)=2.408 v(xfe.xcore.xavg.r0)=1.491 v(xfe.xcore.xavg.r1)=1.491 v(xfe.xcore.xavg.r2)=1.491
.nodeset v(xfe.xcore.xavg.r3)=1.491 v(xfe.xcore.xavg.rref0b)=0 v(xfe.xcore.xavg.rref1b)=0 v(xfe.xcore.xavg.rref2b)=0
.nodeset v(xfe.xcore.xavg.rref3b)=0 v(xfe.xcore.xavg.rsn0b)=3.3 v(xfe.xcore.xavg.rsn1b)=3.3 v(xfe.xcore.xavg.rsn2b)=3.3
.nodeset v(xfe.xcore.xavg.rsn3b)=3.3 v(xfe.xcore.xavg.sn)=1.491 v(xfe.xcore.xavg.thb)=0 v(xfe.xcore.xavg.xa4.tail)=2.64
.nodeset v(xfe.xcore.xavg.xa4.x1)=1.068 v(xfe.xcore.xavg.xa4.x2)=1.061 v(xfe.xcore.xavg.xa4.xcc.1)=1.061 v(xfe.xcore.xavg.xa4.xrz.dt)=0
.nodeset v(xfe.xcore.xavg.xa4.z)=1.061 v(xfe.xcore.xavg.xa5.tail)=2.649 v(xfe.xcore.xavg.xa5.x1)=1.335 v(xfe.xcore.xavg.xa5.x2)=1.324
.nodeset v(xfe.xcore.xavg.xa5.xcc.1)=1.324 v(xfe.xcore.xavg.xa5.xrz.dt)=0 v(xfe.xcore.xavg.xa5.z)=1.324 v(xfe.xcore.xavg.xcf0.1)=1.491
.nodeset v(xfe.xcore.xavg.xcf1.1)=1.491 v(xfe.xcore.xavg.xcf2.1)=1.491 v(xfe.xcore.xavg.xcf3.1)=1.491 v(xfe.xcore.xavg.xch.1)=1.491
.nodeset v(xfe.xcore.xavg.xcs0.1)=1.491 v(xfe.xcore.xavg.xcs1.1)=1.491 v(xfe.xcore.xavg.xcs2.1)=1.491 v(xfe.xcore.xavg.xcs3.1)=1.491

* reference buffer
.nodeset v(xfe.xcore.xa6.mid)=1.5 v(xfe.xcore.xa6.xamp.d1)=2.25 v(xfe.xcore.xa6.xamp.d2)=2.217 v(xfe.xcore.xa6.xamp.d3)=0.909
.nodeset v(xfe.xcore.xa6.xamp.tail)=0.686 v(xfe.xcore.xa6.xdec.xc1.1)=1.491 v(xfe.xcore.xa6.xdec.xc2.1)=1.491 v(xfe.xcore.xa6.xdec.xc3.1)=1.491
.nodeset v(xfe.xcore.xa6.xdec.xc4.1)=1.491 v(xfe.xcore.xa6.xdec.xc5.1)=1.491 v(xfe.xcore.xa6.xdec.xc6.1)=1.491 v(xfe.xcore.xa6.xdec.xc7.1)=1.491
.nodeset v(xfe.xcore.xa6.xdec.xc8.1)=1.491 v(xfe.xcore.xa6.xdec.xc9.1)=1.491 v(xfe.xcore.xa6.xdec.xc10.1)=1.491 v(xfe.xcore.xa6.xdec.xc11.1)=1.491
.nodeset v(xfe.xcore.xa6.xdec.xc12.1)=1.491 v(xfe.xcore.xa6.xdec.xc13.1)=1.491 v(xfe.xcore.xa6.xdec.xc14.1)=1.491 v(xfe.xcore.xa6.xdec.xc15.1)=1.491
.nodeset v(xfe.xcore.xa6.xdec.xc16.1)=1.491 v(xfe.xcore.xa6.xdec.xc17.1)=1.491 v(xfe.xcore.xa6.xdec.xc18.1)=1.491 v(xfe.xcore.xa6.xdec.xc19.1)=1.491
.nodeset v(xfe.xcore.xa6.xdec.xc20.1)=1.491 v(xfe.xcore.xa6.xdiv.m2)=1 v(xfe.xcore.xa6.xdiv.m3)=0.5 v(xfe.xcore.xa6.xdiv.xr1.dt)=0
.nodeset v(xfe.xcore.xa6.xdiv.xr2.dt)=0 v(xfe.xcore.xa6.xdiv.xr3.dt)=0 v(xfe.xcore.xa6.xdiv.xr4.dt)=0

.control
* a failed operating point must void the run instead of falling back to a transient
optran 1 1 1 1f 1f 0
op

* every matrix and averager enable within 10 % of a rail
let rail = v(vdd)
let off_rail = 0
foreach enable ebh1 ebh2 ebh3 ebh4 ebl1 ebl2 ebl3 ebl4 esa esb lva0 lva1 lva2 lva3 lref0 lref1 lref2 lref3 rref0 rref1 rref2 rref3 rsn0 rsn1 rsn2 rsn3 az th
  let level = v(xfe.xcore.$enable) / rail
  if (level gt 0.1) & (level lt 0.9)
    let off_rail = off_rail + 1
    echo "off rail: $enable"
  end
end
echo "enables_off_rail = $&off_rail"

if off_rail eq 0
  noise v(xfe.xcore.va, outref) vc2 lin 1 100k 100k 1
  let gain = onoise_spectrum / inoise_spectrum
  let inamp = inoise_spectrum
  let switch = onoise_n.xfe.xcore.xspin.xsan2.nsg13_hv_nmos / gain
  let resistor = onoise_n.xfe.xcore.xamp.xr1_1.nr1 / gain

  noise v(out, outref) vc2 lin 1 100k 100k
  let averager = onoise_spectrum / 100

  * four samples a frame of 2 kT/C_S each, scaled by C_S/C_F = 1/4 and by 100,
  * spread over the 12.5 kHz Nyquist band of the 25 kHz frame rate. it is taken
  * at 125 C at every corner, the upper bound over the temperature range
  let kelvin = 398.15
  let ktc = sqrt(4 * 2 * 1.380649e-23 * kelvin / c_sample) / 4 / 100 / sqrt(12.5e3)

  let en = sqrt(noise1.inamp^2 + averager^2 + ktc^2)
  let en_nv_rthz = en * 1e9
  let inamp_nv = noise1.inamp * 1e9
  let averager_nv = averager * 1e9
  let ktc_nv = ktc * 1e9
  let switch_nv = noise1.switch * 1e9
  let resistor_nv = noise1.resistor * 1e9
  echo "en_inamp_nv_rthz = $&inamp_nv"
  echo "en_averager_nv_rthz = $&averager_nv"
  echo "en_ktc_nv_rthz = $&ktc_nv"
  echo "en_sense_switch_nv_rthz = $&switch_nv"
  echo "en_r1_nv_rthz = $&resistor_nv"
  echo "en_nv_rthz = $&en_nv_rthz"
end
.endc
.end
