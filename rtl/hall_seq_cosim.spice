* the sequencer as its rtl in icarus, for the transistor runs of the analog blocks
* the bridges switch between 0 and vddd with 1 ns edges
.subckt hall_seq CLK RST_N PH0 PH1 PH2 PH3 TRK XFER RINT SH VALID VDDD VSS
aseq [CLK RST_N] [PH3 PH2 PH1 PH0 TRK XFER RINT SH VALID] hall_seq_rtl
.model hall_seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/hall_seq.vvp"]
.ends hall_seq
.model auto_adc adc_bridge(in_low={0.3*vddd} in_high={0.7*vddd})
.model auto_dac dac_bridge(out_low=0 out_high={vddd} t_rise=1n t_fall=1n)
