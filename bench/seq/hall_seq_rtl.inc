* sequencer as its rtl in icarus, for the whole-circuit transients. each output
* reaches the driver through a kit buffer at vddd, so the level shifters see a
* real cell's edge. the bridges switch at half of vddd with no band between, since
* icarus counts both 0 to x and x to 1 as an edge.
.subckt hall_seq_rtl CLK RST_N PH0 PH1 PH2 PH3 TRK XFER RINT SH VALID VDDD VSS
ain [CLK RST_N] [dclk drst_n] seq_in
aseq [dclk drst_n] [dph0 dph1 dph2 dph3 dtrk dxfer drint dsh dvalid] null seq_rtl
aout [dph0 dph1 dph2 dph3 dtrk dxfer drint dsh dvalid] [bph0 bph1 bph2 bph3 btrk bxfer brint bsh bvalid] seq_out
.model seq_in adc_bridge in_low={vddd/2} in_high={vddd/2}
.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/hall_seq.vvp"]
.model seq_out dac_bridge out_low=0 out_high={vddd} t_rise=1n t_fall=1n

* output buffers
xb0 PH0 bph0 VDDD VSS sg13g2_buf_1
xb1 PH1 bph1 VDDD VSS sg13g2_buf_1
xb2 PH2 bph2 VDDD VSS sg13g2_buf_1
xb3 PH3 bph3 VDDD VSS sg13g2_buf_1
xb4 TRK btrk VDDD VSS sg13g2_buf_1
xb5 XFER bxfer VDDD VSS sg13g2_buf_1
xb6 RINT brint VDDD VSS sg13g2_buf_1
xb7 SH bsh VDDD VSS sg13g2_buf_1
xb8 VALID bvalid VDDD VSS sg13g2_buf_1
.ends hall_seq_rtl
