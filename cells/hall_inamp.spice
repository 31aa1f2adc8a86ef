.subckt hall_inamp VDD VSS INP INN REF VA T0 T1 T2 T3 T4 IB
* bias
xnb IB IB VSS VSS sg13_hv_nmos w=4u l=2u ng=1
xnm bp IB VSS VSS sg13_hv_nmos w=4u l=2u ng=1
xpb bp bp VDD VDD sg13_hv_pmos w=40u l=1u ng=4 ; 10 uA reference for every tail and load

* first stage
xa1 VDD VSS INP n1 o1 bp hall_inamp_opamp
xa2 VDD VSS INN n2 o2 bp hall_inamp_opamp
xr2a_1 o1 r2a_1 VSS rppd w=2u l=12u ; 12 units, g1 = 25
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
xr1_1 n1 n2 VSS rppd w=2u l=12u ; 1.59 kohm
xr2b_1 o2 r2b_1 VSS rppd w=2u l=12u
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
xa3 VDD VSS x3p x3n VA bp hall_inamp_opamp_small
xr3a_1 o2 r3a_1 VSS rppd w=2u l=77u ; 40 kohm
xr3a_2 r3a_1 r3a_2 VSS rppd w=2u l=77u
xr3a_3 r3a_2 r3a_3 VSS rppd w=2u l=77u
xr3a_4 r3a_3 x3n VSS rppd w=2u l=77u
xr3b_1 o1 r3b_1 VSS rppd w=2u l=77u
xr3b_2 r3b_1 r3b_2 VSS rppd w=2u l=77u
xr3b_3 r3b_2 r3b_3 VSS rppd w=2u l=77u
xr3b_4 r3b_3 x3p VSS rppd w=2u l=77u
xrta0_1 x3n sa0 VSS rppd w=2u l=6.22u ; 0.5 % of r4 at code 16 plus the bit 0 switch
xtna0 x3n tn0 sa0 VSS sg13_hv_nmos w=160u l=0.5u ng=2 ; 15 to 30 ohm, halved in width each bit so the law stays linear, 80 um fingers keep the extracted netlist small
xrta1_1 sa0 rta1_1 VSS rppd w=2u l=6.22u
xrta1_2 rta1_1 sa1 VSS rppd w=2u l=6.22u
xtna1 sa0 tn1 sa1 VSS sg13_hv_nmos w=80u l=0.5u ng=1 ; one finger from here on
xrta2_1 sa1 rta2_1 VSS rppd w=2u l=6.22u
xrta2_2 rta2_1 rta2_2 VSS rppd w=2u l=6.22u
xrta2_3 rta2_2 rta2_3 VSS rppd w=2u l=6.22u
xrta2_4 rta2_3 sa2 VSS rppd w=2u l=6.22u
xtna2 sa1 tn2 sa2 VSS sg13_hv_nmos w=40u l=0.5u ng=1
xrta3_1 sa2 rta3_1 VSS rppd w=2u l=6.22u
xrta3_2 rta3_1 rta3_2 VSS rppd w=2u l=6.22u
xrta3_3 rta3_2 rta3_3 VSS rppd w=2u l=6.22u
xrta3_4 rta3_3 rta3_4 VSS rppd w=2u l=6.22u
xrta3_5 rta3_4 rta3_5 VSS rppd w=2u l=6.22u
xrta3_6 rta3_5 rta3_6 VSS rppd w=2u l=6.22u
xrta3_7 rta3_6 rta3_7 VSS rppd w=2u l=6.22u
xrta3_8 rta3_7 sa3 VSS rppd w=2u l=6.22u
xtna3 sa2 tn3 sa3 VSS sg13_hv_nmos w=20u l=0.5u ng=1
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
xtna4 sa3 tn4 sa4 VSS sg13_hv_nmos w=10u l=0.5u ng=1 ; nmos alone, a pmos adds nothing at 1.1 V
xr4a_1 sa4 r4a_1 VSS rppd w=2u l=77u ; 15 units fixed, r4/r3 = 4.09 at code 16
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
xtnb0 x3p tn0 sb0 VSS sg13_hv_nmos w=160u l=0.5u ng=2 ; fingers as the a side
xrtb1_1 sb0 rtb1_1 VSS rppd w=2u l=6.22u
xrtb1_2 rtb1_1 sb1 VSS rppd w=2u l=6.22u
xtnb1 sb0 tn1 sb1 VSS sg13_hv_nmos w=80u l=0.5u ng=1
xrtb2_1 sb1 rtb2_1 VSS rppd w=2u l=6.22u
xrtb2_2 rtb2_1 rtb2_2 VSS rppd w=2u l=6.22u
xrtb2_3 rtb2_2 rtb2_3 VSS rppd w=2u l=6.22u
xrtb2_4 rtb2_3 sb2 VSS rppd w=2u l=6.22u
xtnb2 sb1 tn2 sb2 VSS sg13_hv_nmos w=40u l=0.5u ng=1
xrtb3_1 sb2 rtb3_1 VSS rppd w=2u l=6.22u
xrtb3_2 rtb3_1 rtb3_2 VSS rppd w=2u l=6.22u
xrtb3_3 rtb3_2 rtb3_3 VSS rppd w=2u l=6.22u
xrtb3_4 rtb3_3 rtb3_4 VSS rppd w=2u l=6.22u
xrtb3_5 rtb3_4 rtb3_5 VSS rppd w=2u l=6.22u
xrtb3_6 rtb3_5 rtb3_6 VSS rppd w=2u l=6.22u
xrtb3_7 rtb3_6 rtb3_7 VSS rppd w=2u l=6.22u
xrtb3_8 rtb3_7 sb3 VSS rppd w=2u l=6.22u
xtnb3 sb2 tn3 sb3 VSS sg13_hv_nmos w=20u l=0.5u ng=1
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
.ends hall_inamp
