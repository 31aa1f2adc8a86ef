* The cells of bench seq
.subckt hall_seq CLK RST_N PH_0 PH_1 PH_2 PH_3 TRK XFER RINT SH VALID VDDD VSS
x0 CLK_BUF CLK VDDD VSS sg13g2_buf_4
.ends hall_seq
