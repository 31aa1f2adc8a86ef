* loops: a1 a2 a3
* A1, A2 and A3 close their loops inside hall_inamp, so each loop is rebuilt here from the
* op-amp subcircuits with the block's own rppd network, trim switches at code 16 and loads.

.subckt inamp_loop_core VDD VSS IB INP INN REF T0 T1 T2 T3 T4 O1D O1 O2D O2 VAD VA
* bias
xnb IB IB VSS VSS sg13_hv_nmos w=4u l=2u ng=1
xnm bp IB VSS VSS sg13_hv_nmos w=4u l=2u ng=1
xpb bp bp VDD VDD sg13_hv_pmos w=40u l=1u ng=4

* first stage
xa1 VDD VSS INP n1 O1D bp hall_inamp_opamp
xa2 VDD VSS INN n2 O2D bp hall_inamp_opamp
xr2a_1 O1 r2a_1 VSS rppd w=2u l=12u
xr2a_2 r2a_1 r2a_2 VSS rppd w=2u l=12u
xr2a_3 r2a_2 r2a_3 VSS rppd w=2u l=12u
xr2a_4 r2a_3 r2a_4 VSS rppd w=2u l=12u
xr2a_5 r2a_4 r2a_5 VSS rppd w=2u l=12u
xr2a_6 r2a_5 r2a_6 VSS rppd w=2u l=12u
xr2a_7 r2a_6 r2a_7 VSS rppd w=2u l=12u
xr2a_8 r2a_7 r2a_8 VSS rppd w=2u l=12u
xr2a_9 r2a_8 r2a_9 VSS rppd w=2u l=12u
xr2a_10 r2a_9 r2a_10 VSS rppd w=2u l=12u
xr2a_11 r2a_10 r2a_11 VSS rppd w=2u l=12u
xr2a_12 r2a_11 n1 VSS rppd w=2u l=12u
xr1_1 n1 n2 VSS rppd w=2u l=12u
xr2b_1 O2 r2b_1 VSS rppd w=2u l=12u
xr2b_2 r2b_1 r2b_2 VSS rppd w=2u l=12u
xr2b_3 r2b_2 r2b_3 VSS rppd w=2u l=12u
xr2b_4 r2b_3 r2b_4 VSS rppd w=2u l=12u
xr2b_5 r2b_4 r2b_5 VSS rppd w=2u l=12u
xr2b_6 r2b_5 r2b_6 VSS rppd w=2u l=12u
xr2b_7 r2b_6 r2b_7 VSS rppd w=2u l=12u
xr2b_8 r2b_7 r2b_8 VSS rppd w=2u l=12u
xr2b_9 r2b_8 r2b_9 VSS rppd w=2u l=12u
xr2b_10 r2b_9 r2b_10 VSS rppd w=2u l=12u
xr2b_11 r2b_10 r2b_11 VSS rppd w=2u l=12u
xr2b_12 r2b_11 n2 VSS rppd w=2u l=12u

* difference stage
xa3 VDD VSS x3p x3n VAD bp hall_inamp_opamp_small
xr3a_1 O2 r3a_1 VSS rppd w=2u l=77u
xr3a_2 r3a_1 r3a_2 VSS rppd w=2u l=77u
xr3a_3 r3a_2 r3a_3 VSS rppd w=2u l=77u
xr3a_4 r3a_3 x3n VSS rppd w=2u l=77u
xr3b_1 O1 r3b_1 VSS rppd w=2u l=77u
xr3b_2 r3b_1 r3b_2 VSS rppd w=2u l=77u
xr3b_3 r3b_2 r3b_3 VSS rppd w=2u l=77u
xr3b_4 r3b_3 x3p VSS rppd w=2u l=77u
xrta0_1 x3n sa0 VSS rppd w=2u l=6.22u
xtna0 x3n tn0 sa0 VSS sg13_hv_nmos w=160u l=0.5u ng=16
xrta1_1 sa0 rta1_1 VSS rppd w=2u l=6.22u
xrta1_2 rta1_1 sa1 VSS rppd w=2u l=6.22u
xtna1 sa0 tn1 sa1 VSS sg13_hv_nmos w=80u l=0.5u ng=8
xrta2_1 sa1 rta2_1 VSS rppd w=2u l=6.22u
xrta2_2 rta2_1 rta2_2 VSS rppd w=2u l=6.22u
xrta2_3 rta2_2 rta2_3 VSS rppd w=2u l=6.22u
xrta2_4 rta2_3 sa2 VSS rppd w=2u l=6.22u
xtna2 sa1 tn2 sa2 VSS sg13_hv_nmos w=40u l=0.5u ng=4
xrta3_1 sa2 rta3_1 VSS rppd w=2u l=6.22u
xrta3_2 rta3_1 rta3_2 VSS rppd w=2u l=6.22u
xrta3_3 rta3_2 rta3_3 VSS rppd w=2u l=6.22u
xrta3_4 rta3_3 rta3_4 VSS rppd w=2u l=6.22u
xrta3_5 rta3_4 rta3_5 VSS rppd w=2u l=6.22u
xrta3_6 rta3_5 rta3_6 VSS rppd w=2u l=6.22u
xrta3_7 rta3_6 rta3_7 VSS rppd w=2u l=6.22u
xrta3_8 rta3_7 sa3 VSS rppd w=2u l=6.22u
xtna3 sa2 tn3 sa3 VSS sg13_hv_nmos w=20u l=0.5u ng=2
xrta4_1 sa3 rta4_1 VSS rppd w=2u l=6.22u
xrta4_2 rta4_1 rta4_2 VSS rppd w=2u l=6.22u
xrta4_3 rta4_2 rta4_3 VSS rppd w=2u l=6.22u
xrta4_4 rta4_3 rta4_4 VSS rppd w=2u l=6.22u
xrta4_5 rta4_4 rta4_5 VSS rppd w=2u l=6.22u
xrta4_6 rta4_5 rta4_6 VSS rppd w=2u l=6.22u
xrta4_7 rta4_6 rta4_7 VSS rppd w=2u l=6.22u
xrta4_8 rta4_7 rta4_8 VSS rppd w=2u l=6.22u
xrta4_9 rta4_8 rta4_9 VSS rppd w=2u l=6.22u
xrta4_10 rta4_9 rta4_10 VSS rppd w=2u l=6.22u
xrta4_11 rta4_10 rta4_11 VSS rppd w=2u l=6.22u
xrta4_12 rta4_11 rta4_12 VSS rppd w=2u l=6.22u
xrta4_13 rta4_12 rta4_13 VSS rppd w=2u l=6.22u
xrta4_14 rta4_13 rta4_14 VSS rppd w=2u l=6.22u
xrta4_15 rta4_14 rta4_15 VSS rppd w=2u l=6.22u
xrta4_16 rta4_15 sa4 VSS rppd w=2u l=6.22u
xtna4 sa3 tn4 sa4 VSS sg13_hv_nmos w=10u l=0.5u ng=1
xr4a_1 sa4 r4a_1 VSS rppd w=2u l=77u
xr4a_2 r4a_1 r4a_2 VSS rppd w=2u l=77u
xr4a_3 r4a_2 r4a_3 VSS rppd w=2u l=77u
xr4a_4 r4a_3 r4a_4 VSS rppd w=2u l=77u
xr4a_5 r4a_4 r4a_5 VSS rppd w=2u l=77u
xr4a_6 r4a_5 r4a_6 VSS rppd w=2u l=77u
xr4a_7 r4a_6 r4a_7 VSS rppd w=2u l=77u
xr4a_8 r4a_7 r4a_8 VSS rppd w=2u l=77u
xr4a_9 r4a_8 r4a_9 VSS rppd w=2u l=77u
xr4a_10 r4a_9 r4a_10 VSS rppd w=2u l=77u
xr4a_11 r4a_10 r4a_11 VSS rppd w=2u l=77u
xr4a_12 r4a_11 r4a_12 VSS rppd w=2u l=77u
xr4a_13 r4a_12 r4a_13 VSS rppd w=2u l=77u
xr4a_14 r4a_13 r4a_14 VSS rppd w=2u l=77u
xr4a_15 r4a_14 VA VSS rppd w=2u l=77u
xrtb0_1 x3p sb0 VSS rppd w=2u l=6.22u
xtnb0 x3p tn0 sb0 VSS sg13_hv_nmos w=160u l=0.5u ng=16
xrtb1_1 sb0 rtb1_1 VSS rppd w=2u l=6.22u
xrtb1_2 rtb1_1 sb1 VSS rppd w=2u l=6.22u
xtnb1 sb0 tn1 sb1 VSS sg13_hv_nmos w=80u l=0.5u ng=8
xrtb2_1 sb1 rtb2_1 VSS rppd w=2u l=6.22u
xrtb2_2 rtb2_1 rtb2_2 VSS rppd w=2u l=6.22u
xrtb2_3 rtb2_2 rtb2_3 VSS rppd w=2u l=6.22u
xrtb2_4 rtb2_3 sb2 VSS rppd w=2u l=6.22u
xtnb2 sb1 tn2 sb2 VSS sg13_hv_nmos w=40u l=0.5u ng=4
xrtb3_1 sb2 rtb3_1 VSS rppd w=2u l=6.22u
xrtb3_2 rtb3_1 rtb3_2 VSS rppd w=2u l=6.22u
xrtb3_3 rtb3_2 rtb3_3 VSS rppd w=2u l=6.22u
xrtb3_4 rtb3_3 rtb3_4 VSS rppd w=2u l=6.22u
xrtb3_5 rtb3_4 rtb3_5 VSS rppd w=2u l=6.22u
xrtb3_6 rtb3_5 rtb3_6 VSS rppd w=2u l=6.22u
xrtb3_7 rtb3_6 rtb3_7 VSS rppd w=2u l=6.22u
xrtb3_8 rtb3_7 sb3 VSS rppd w=2u l=6.22u
xtnb3 sb2 tn3 sb3 VSS sg13_hv_nmos w=20u l=0.5u ng=2
xrtb4_1 sb3 rtb4_1 VSS rppd w=2u l=6.22u
xrtb4_2 rtb4_1 rtb4_2 VSS rppd w=2u l=6.22u
xrtb4_3 rtb4_2 rtb4_3 VSS rppd w=2u l=6.22u
xrtb4_4 rtb4_3 rtb4_4 VSS rppd w=2u l=6.22u
xrtb4_5 rtb4_4 rtb4_5 VSS rppd w=2u l=6.22u
xrtb4_6 rtb4_5 rtb4_6 VSS rppd w=2u l=6.22u
xrtb4_7 rtb4_6 rtb4_7 VSS rppd w=2u l=6.22u
xrtb4_8 rtb4_7 rtb4_8 VSS rppd w=2u l=6.22u
xrtb4_9 rtb4_8 rtb4_9 VSS rppd w=2u l=6.22u
xrtb4_10 rtb4_9 rtb4_10 VSS rppd w=2u l=6.22u
xrtb4_11 rtb4_10 rtb4_11 VSS rppd w=2u l=6.22u
xrtb4_12 rtb4_11 rtb4_12 VSS rppd w=2u l=6.22u
xrtb4_13 rtb4_12 rtb4_13 VSS rppd w=2u l=6.22u
xrtb4_14 rtb4_13 rtb4_14 VSS rppd w=2u l=6.22u
xrtb4_15 rtb4_14 rtb4_15 VSS rppd w=2u l=6.22u
xrtb4_16 rtb4_15 sb4 VSS rppd w=2u l=6.22u
xtnb4 sb3 tn4 sb4 VSS sg13_hv_nmos w=10u l=0.5u ng=1
xr4b_1 sb4 r4b_1 VSS rppd w=2u l=77u
xr4b_2 r4b_1 r4b_2 VSS rppd w=2u l=77u
xr4b_3 r4b_2 r4b_3 VSS rppd w=2u l=77u
xr4b_4 r4b_3 r4b_4 VSS rppd w=2u l=77u
xr4b_5 r4b_4 r4b_5 VSS rppd w=2u l=77u
xr4b_6 r4b_5 r4b_6 VSS rppd w=2u l=77u
xr4b_7 r4b_6 r4b_7 VSS rppd w=2u l=77u
xr4b_8 r4b_7 r4b_8 VSS rppd w=2u l=77u
xr4b_9 r4b_8 r4b_9 VSS rppd w=2u l=77u
xr4b_10 r4b_9 r4b_10 VSS rppd w=2u l=77u
xr4b_11 r4b_10 r4b_11 VSS rppd w=2u l=77u
xr4b_12 r4b_11 r4b_12 VSS rppd w=2u l=77u
xr4b_13 r4b_12 r4b_13 VSS rppd w=2u l=77u
xr4b_14 r4b_13 r4b_14 VSS rppd w=2u l=77u
xr4b_15 r4b_14 REF VSS rppd w=2u l=77u

* trim drivers
xin0 tn0 T0 VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1
xip0 tn0 T0 VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1
xin1 tn1 T1 VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1
xip1 tn1 T1 VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1
xin2 tn2 T2 VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1
xip2 tn2 T2 VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1
xin3 tn3 T3 VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1
xip3 tn3 T3 VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1
xin4 tn4 T4 VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1
xip4 tn4 T4 VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1

* wiring
xco1 O1 VSS cparasitic c=150f
xco2 O2 VSS cparasitic c=150f
xcx3n x3n VSS cparasitic c=50f
xcx3p x3p VSS cparasitic c=50f
.ends inamp_loop_core

* bias and stimuli
xinamp_bias vdd 0 inamp_ib1 inamp_ib2 inamp_ib3 inamp_ib4 hall_ibias
xinamp_dummy inamp_ib4 inamp_ib4 0 0 sg13_hv_nmos w=4u l=2u ng=1
vinamp_ref inamp_ref 0 dc 1.5
vinamp_cm inamp_cm 0 dc 1.0

* loop a1
rinamp_a1_p inamp_cm inamp_a1_inp 300 ; sense switch
rinamp_a1_n inamp_cm inamp_a1_inn 300
xinamp_a1 vdd 0 inamp_ib1 inamp_a1_inp inamp_a1_inn inamp_ref 0 0 0 0 vdd tx_a1 ty_a1 inamp_a1_o2 inamp_a1_o2 inamp_a1_va inamp_a1_va inamp_loop_core
xinamp_a1_cs inamp_a1_va 0 cap_cmim w=36.5u l=36.5u ; averager sampling capacitor
xinamp_a1_cw inamp_a1_va 0 cparasitic c=1p ; wiring to the averager
vtian_a1 tx_a1 ty_a1 dc 0 ac {tian_v}
itian_a1 0 ty_a1 dc 0 ac {tian_i}

* loop a2
rinamp_a2_p inamp_cm inamp_a2_inp 300 ; sense switch
rinamp_a2_n inamp_cm inamp_a2_inn 300
xinamp_a2 vdd 0 inamp_ib2 inamp_a2_inp inamp_a2_inn inamp_ref 0 0 0 0 vdd inamp_a2_o1 inamp_a2_o1 tx_a2 ty_a2 inamp_a2_va inamp_a2_va inamp_loop_core
xinamp_a2_cs inamp_a2_va 0 cap_cmim w=36.5u l=36.5u ; averager sampling capacitor
xinamp_a2_cw inamp_a2_va 0 cparasitic c=1p ; wiring to the averager
vtian_a2 tx_a2 ty_a2 dc 0 ac {tian_v}
itian_a2 0 ty_a2 dc 0 ac {tian_i}

* loop a3
rinamp_a3_p inamp_cm inamp_a3_inp 300 ; sense switch
rinamp_a3_n inamp_cm inamp_a3_inn 300
xinamp_a3 vdd 0 inamp_ib3 inamp_a3_inp inamp_a3_inn inamp_ref 0 0 0 0 vdd inamp_a3_o1 inamp_a3_o1 inamp_a3_o2 inamp_a3_o2 tx_a3 ty_a3 inamp_loop_core
xinamp_a3_cs ty_a3 0 cap_cmim w=36.5u l=36.5u ; averager sampling capacitor
xinamp_a3_cw ty_a3 0 cparasitic c=1p ; wiring to the averager
vtian_a3 tx_a3 ty_a3 dc 0 ac {tian_v}
itian_a3 0 ty_a3 dc 0 ac {tian_i}
