* loops: a4rst a4xfer a4hold a5 a4rst2 a4xfer2 a4hold2

* bias and reference
xavg_ibias vdd 0 avg_ibuf avg_iamp avg_ib avg_iref hall_ibias
xavg_tbuf avg_ibuf avg_ibuf 0 0 sg13_hv_nmos w=8u l=2u ng=2
xavg_tamp avg_iamp avg_iamp 0 0 sg13_hv_nmos w=8u l=2u ng=2
xavg_tref avg_iref avg_iref 0 0 sg13_hv_nmos w=8u l=2u ng=2
xavg_bias vdd 0 avg_ib avg_pb avg_pb5 hall_avg_bias
* ref stands in for the reference buffer output, ac ground
ravg_ref1 vdd avg_ref 1.8k
ravg_ref2 avg_ref 0 1.5k
cavg_ref avg_ref 0 100p

* the summing node is internal to hall_avg, so each a4 loop is rebuilt from hall_avg_a4
* with the block's own capacitors, switches and strays in the state named.

* a4 in reset (phase 1 and rst_n low)
xavg_r_refs avg_ref avg_r_refs 0 hall_avg_refs
xavg_r_a4 vdd 0 avg_ref avg_r_sn tx_a4rst avg_pb hall_avg_a4
vtian_a4rst tx_a4rst ty_a4rst dc 0 ac {tian_v}
itian_a4rst 0 ty_a4rst dc 0 ac {tian_i}
xavg_r_az ty_a4rst avg_r_sn vdd 0 vdd 0 hall_avg_tg wn=2u wp=4u
xavg_r_fref avg_r_refs avg_r_fb vdd 0 vdd 0 hall_avg_tg wn=1u wp=2u
xavg_r_fout ty_a4rst avg_r_fb 0 vdd vdd 0 hall_avg_tg wn=2u wp=4u
xavg_r_cf0 avg_r_sn avg_r_fb cap_cmim w=36.5u l=36.5u
xavg_r_cf1 avg_r_sn avg_r_fb cap_cmim w=36.5u l=36.5u
xavg_r_cf2 avg_r_sn avg_r_fx cap_cmim w=36.5u l=36.5u
xavg_r_cf3 avg_r_sn avg_r_fx cap_cmim w=36.5u l=36.5u
xavg_r_fmode avg_r_fb avg_r_fx vdd 0 vdd 0 hall_avg_tg wn=1u wp=2u
xavg_r_fpark avg_ref avg_r_fx 0 vdd vdd 0 hall_avg_tg wn=1u wp=2u
xavg_r_cs0 avg_r_r0 avg_r_l0 cap_cmim w=36.5u l=36.5u
xavg_r_lva0 avg_ref avg_r_l0 0 vdd vdd 0 hall_avg_tg wn=1u wp=2u
xavg_r_lref0 avg_r_refs avg_r_l0 vdd 0 vdd 0 hall_avg_tg wn=1u wp=2u
xavg_r_rref0 avg_r_refs avg_r_r0 vdd 0 vdd 0 hall_avg_tg
xavg_r_rsn0 avg_r_sn avg_r_r0 0 vdd vdd 0 hall_avg_tg
xavg_r_pl0 avg_r_l0 0 cparasitic c=60f
xavg_r_pr0 avg_r_r0 0 cparasitic c=20f
xavg_r_cs1 avg_r_r1 avg_r_l1 cap_cmim w=36.5u l=36.5u
xavg_r_lva1 avg_ref avg_r_l1 0 vdd vdd 0 hall_avg_tg wn=1u wp=2u
xavg_r_lref1 avg_r_refs avg_r_l1 vdd 0 vdd 0 hall_avg_tg wn=1u wp=2u
xavg_r_rref1 avg_r_refs avg_r_r1 vdd 0 vdd 0 hall_avg_tg
xavg_r_rsn1 avg_r_sn avg_r_r1 0 vdd vdd 0 hall_avg_tg
xavg_r_pl1 avg_r_l1 0 cparasitic c=60f
xavg_r_pr1 avg_r_r1 0 cparasitic c=20f
xavg_r_cs2 avg_r_r2 avg_r_l2 cap_cmim w=36.5u l=36.5u
xavg_r_lva2 avg_ref avg_r_l2 0 vdd vdd 0 hall_avg_tg wn=1u wp=2u
xavg_r_lref2 avg_r_refs avg_r_l2 vdd 0 vdd 0 hall_avg_tg wn=1u wp=2u
xavg_r_rref2 avg_r_refs avg_r_r2 0 vdd vdd 0 hall_avg_tg
xavg_r_rsn2 avg_r_sn avg_r_r2 vdd 0 vdd 0 hall_avg_tg
xavg_r_pl2 avg_r_l2 0 cparasitic c=60f
xavg_r_pr2 avg_r_r2 0 cparasitic c=20f
xavg_r_cs3 avg_r_r3 avg_r_l3 cap_cmim w=36.5u l=36.5u
xavg_r_lva3 avg_ref avg_r_l3 0 vdd vdd 0 hall_avg_tg wn=1u wp=2u
xavg_r_lref3 avg_r_refs avg_r_l3 vdd 0 vdd 0 hall_avg_tg wn=1u wp=2u
xavg_r_rref3 avg_r_refs avg_r_r3 0 vdd vdd 0 hall_avg_tg
xavg_r_rsn3 avg_r_sn avg_r_r3 vdd 0 vdd 0 hall_avg_tg
xavg_r_pl3 avg_r_l3 0 cparasitic c=60f
xavg_r_pr3 avg_r_r3 0 cparasitic c=20f
xavg_r_th ty_a4rst avg_r_hold 0 vdd vdd 0 hall_avg_tg
xavg_r_ch avg_r_hold avg_ref cap_cmim w=36.5u l=36.5u
xavg_r_psn avg_r_sn 0 cparasitic c=50f
xavg_r_pfb avg_r_fb 0 cparasitic c=70f
xavg_r_pfx avg_r_fx 0 cparasitic c=30f
xavg_r_pa4 ty_a4rst 0 cparasitic c=50f
xavg_r_phd avg_r_hold 0 cparasitic c=20f

* a4 in transfer (phase 2, every sampling capacitor on the summing node)
xavg_x_refs avg_ref avg_x_refs 0 hall_avg_refs
xavg_x_a4 vdd 0 avg_ref avg_x_sn tx_a4xfer avg_pb hall_avg_a4
vtian_a4xfer tx_a4xfer ty_a4xfer dc 0 ac {tian_v}
itian_a4xfer 0 ty_a4xfer dc 0 ac {tian_i}
xavg_x_az ty_a4xfer avg_x_sn 0 vdd vdd 0 hall_avg_tg wn=2u wp=4u
xavg_x_fref avg_x_refs avg_x_fb 0 vdd vdd 0 hall_avg_tg wn=1u wp=2u
xavg_x_fout ty_a4xfer avg_x_fb vdd 0 vdd 0 hall_avg_tg wn=2u wp=4u
xavg_x_cf0 avg_x_sn avg_x_fb cap_cmim w=36.5u l=36.5u
xavg_x_cf1 avg_x_sn avg_x_fb cap_cmim w=36.5u l=36.5u
xavg_x_cf2 avg_x_sn avg_x_fx cap_cmim w=36.5u l=36.5u
xavg_x_cf3 avg_x_sn avg_x_fx cap_cmim w=36.5u l=36.5u
xavg_x_fmode avg_x_fb avg_x_fx vdd 0 vdd 0 hall_avg_tg wn=1u wp=2u
xavg_x_fpark avg_ref avg_x_fx 0 vdd vdd 0 hall_avg_tg wn=1u wp=2u
xavg_x_cs0 avg_x_r0 avg_x_l0 cap_cmim w=36.5u l=36.5u
xavg_x_lva0 avg_ref avg_x_l0 0 vdd vdd 0 hall_avg_tg wn=1u wp=2u
xavg_x_lref0 avg_x_refs avg_x_l0 vdd 0 vdd 0 hall_avg_tg wn=1u wp=2u
xavg_x_rref0 avg_x_refs avg_x_r0 0 vdd vdd 0 hall_avg_tg
xavg_x_rsn0 avg_x_sn avg_x_r0 vdd 0 vdd 0 hall_avg_tg
xavg_x_pl0 avg_x_l0 0 cparasitic c=60f
xavg_x_pr0 avg_x_r0 0 cparasitic c=20f
xavg_x_cs1 avg_x_r1 avg_x_l1 cap_cmim w=36.5u l=36.5u
xavg_x_lva1 avg_ref avg_x_l1 0 vdd vdd 0 hall_avg_tg wn=1u wp=2u
xavg_x_lref1 avg_x_refs avg_x_l1 vdd 0 vdd 0 hall_avg_tg wn=1u wp=2u
xavg_x_rref1 avg_x_refs avg_x_r1 0 vdd vdd 0 hall_avg_tg
xavg_x_rsn1 avg_x_sn avg_x_r1 vdd 0 vdd 0 hall_avg_tg
xavg_x_pl1 avg_x_l1 0 cparasitic c=60f
xavg_x_pr1 avg_x_r1 0 cparasitic c=20f
xavg_x_cs2 avg_x_r2 avg_x_l2 cap_cmim w=36.5u l=36.5u
xavg_x_lva2 avg_ref avg_x_l2 0 vdd vdd 0 hall_avg_tg wn=1u wp=2u
xavg_x_lref2 avg_x_refs avg_x_l2 vdd 0 vdd 0 hall_avg_tg wn=1u wp=2u
xavg_x_rref2 avg_x_refs avg_x_r2 0 vdd vdd 0 hall_avg_tg
xavg_x_rsn2 avg_x_sn avg_x_r2 vdd 0 vdd 0 hall_avg_tg
xavg_x_pl2 avg_x_l2 0 cparasitic c=60f
xavg_x_pr2 avg_x_r2 0 cparasitic c=20f
xavg_x_cs3 avg_x_r3 avg_x_l3 cap_cmim w=36.5u l=36.5u
xavg_x_lva3 avg_ref avg_x_l3 0 vdd vdd 0 hall_avg_tg wn=1u wp=2u
xavg_x_lref3 avg_x_refs avg_x_l3 vdd 0 vdd 0 hall_avg_tg wn=1u wp=2u
xavg_x_rref3 avg_x_refs avg_x_r3 0 vdd vdd 0 hall_avg_tg
xavg_x_rsn3 avg_x_sn avg_x_r3 vdd 0 vdd 0 hall_avg_tg
xavg_x_pl3 avg_x_l3 0 cparasitic c=60f
xavg_x_pr3 avg_x_r3 0 cparasitic c=20f
xavg_x_th ty_a4xfer avg_x_hold 0 vdd vdd 0 hall_avg_tg
xavg_x_ch avg_x_hold avg_ref cap_cmim w=36.5u l=36.5u
xavg_x_psn avg_x_sn 0 cparasitic c=50f
xavg_x_pfb avg_x_fb 0 cparasitic c=70f
xavg_x_pfx avg_x_fx 0 cparasitic c=30f
xavg_x_pa4 ty_a4xfer 0 cparasitic c=50f
xavg_x_phd avg_x_hold 0 cparasitic c=20f
* 1 gohm sets the dc point of the floating summing node, its pole sits near 20 Hz
ravg_x_dc ty_a4xfer avg_x_sn 1g

* a4 holding while a5 tracks (phase 0)
xavg_h_refs avg_ref avg_h_refs 0 hall_avg_refs
xavg_h_a4 vdd 0 avg_ref avg_h_sn tx_a4hold avg_pb hall_avg_a4
vtian_a4hold tx_a4hold ty_a4hold dc 0 ac {tian_v}
itian_a4hold 0 ty_a4hold dc 0 ac {tian_i}
xavg_h_az ty_a4hold avg_h_sn 0 vdd vdd 0 hall_avg_tg wn=2u wp=4u
xavg_h_fref avg_h_refs avg_h_fb 0 vdd vdd 0 hall_avg_tg wn=1u wp=2u
xavg_h_fout ty_a4hold avg_h_fb vdd 0 vdd 0 hall_avg_tg wn=2u wp=4u
xavg_h_cf0 avg_h_sn avg_h_fb cap_cmim w=36.5u l=36.5u
xavg_h_cf1 avg_h_sn avg_h_fb cap_cmim w=36.5u l=36.5u
xavg_h_cf2 avg_h_sn avg_h_fx cap_cmim w=36.5u l=36.5u
xavg_h_cf3 avg_h_sn avg_h_fx cap_cmim w=36.5u l=36.5u
xavg_h_fmode avg_h_fb avg_h_fx vdd 0 vdd 0 hall_avg_tg wn=1u wp=2u
xavg_h_fpark avg_ref avg_h_fx 0 vdd vdd 0 hall_avg_tg wn=1u wp=2u
xavg_h_cs0 avg_h_r0 avg_h_l0 cap_cmim w=36.5u l=36.5u
xavg_h_lva0 avg_ref avg_h_l0 0 vdd vdd 0 hall_avg_tg wn=1u wp=2u
xavg_h_lref0 avg_h_refs avg_h_l0 vdd 0 vdd 0 hall_avg_tg wn=1u wp=2u
xavg_h_rref0 avg_h_refs avg_h_r0 vdd 0 vdd 0 hall_avg_tg
xavg_h_rsn0 avg_h_sn avg_h_r0 0 vdd vdd 0 hall_avg_tg
xavg_h_pl0 avg_h_l0 0 cparasitic c=60f
xavg_h_pr0 avg_h_r0 0 cparasitic c=20f
xavg_h_cs1 avg_h_r1 avg_h_l1 cap_cmim w=36.5u l=36.5u
xavg_h_lva1 avg_ref avg_h_l1 0 vdd vdd 0 hall_avg_tg wn=1u wp=2u
xavg_h_lref1 avg_h_refs avg_h_l1 vdd 0 vdd 0 hall_avg_tg wn=1u wp=2u
xavg_h_rref1 avg_h_refs avg_h_r1 vdd 0 vdd 0 hall_avg_tg
xavg_h_rsn1 avg_h_sn avg_h_r1 0 vdd vdd 0 hall_avg_tg
xavg_h_pl1 avg_h_l1 0 cparasitic c=60f
xavg_h_pr1 avg_h_r1 0 cparasitic c=20f
xavg_h_cs2 avg_h_r2 avg_h_l2 cap_cmim w=36.5u l=36.5u
xavg_h_lva2 avg_ref avg_h_l2 0 vdd vdd 0 hall_avg_tg wn=1u wp=2u
xavg_h_lref2 avg_h_refs avg_h_l2 vdd 0 vdd 0 hall_avg_tg wn=1u wp=2u
xavg_h_rref2 avg_h_refs avg_h_r2 vdd 0 vdd 0 hall_avg_tg
xavg_h_rsn2 avg_h_sn avg_h_r2 0 vdd vdd 0 hall_avg_tg
xavg_h_pl2 avg_h_l2 0 cparasitic c=60f
xavg_h_pr2 avg_h_r2 0 cparasitic c=20f
xavg_h_cs3 avg_h_r3 avg_h_l3 cap_cmim w=36.5u l=36.5u
xavg_h_lva3 avg_ref avg_h_l3 0 vdd vdd 0 hall_avg_tg wn=1u wp=2u
xavg_h_lref3 avg_h_refs avg_h_l3 vdd 0 vdd 0 hall_avg_tg wn=1u wp=2u
xavg_h_rref3 avg_h_refs avg_h_r3 vdd 0 vdd 0 hall_avg_tg
xavg_h_rsn3 avg_h_sn avg_h_r3 0 vdd vdd 0 hall_avg_tg
xavg_h_pl3 avg_h_l3 0 cparasitic c=60f
xavg_h_pr3 avg_h_r3 0 cparasitic c=20f
xavg_h_th ty_a4hold avg_h_hold vdd 0 vdd 0 hall_avg_tg
xavg_h_ch avg_h_hold avg_ref cap_cmim w=36.5u l=36.5u
xavg_h_a5 vdd 0 avg_h_hold avg_h_out avg_h_out avg_pb5 hall_avg_a5
cavg_h_load avg_h_out 0 5p
xavg_h_psn avg_h_sn 0 cparasitic c=50f
xavg_h_pfb avg_h_fb 0 cparasitic c=70f
xavg_h_pfx avg_h_fx 0 cparasitic c=30f
xavg_h_pa4 ty_a4hold 0 cparasitic c=50f
xavg_h_phd avg_h_hold 0 cparasitic c=20f
* 1 gohm sets the dc point of the floating summing node, its pole sits near 20 Hz
ravg_h_dc ty_a4hold avg_h_sn 1g

* a5 follower with its 5 pF load, hold node tracking ref in place of a4
xavg_f_a5 vdd 0 avg_f_hold ty_a5 tx_a5 avg_pb5 hall_avg_a5
vtian_a5 tx_a5 ty_a5 dc 0 ac {tian_v}
itian_a5 0 ty_a5 dc 0 ac {tian_i}
cavg_f_load ty_a5 0 5p
xavg_f_th avg_ref avg_f_hold vdd 0 vdd 0 hall_avg_tg
xavg_f_ch avg_f_hold avg_ref cap_cmim w=36.5u l=36.5u
xavg_f_phd avg_f_hold 0 cparasitic c=20f

* current-mode loops on their own ref node, since every probe is driven at once and a
* shared ref carries one loop's test signal into the others
ravg_cref1 vdd avg_cref 1.8k
ravg_cref2 avg_cref 0 1.5k
cavg_cref avg_cref 0 100p

* a4 in reset in current mode, two units of c_f parked on ref
xavg_r2_refs avg_cref avg_r2_refs 0 hall_avg_refs
xavg_r2_a4 vdd 0 avg_cref avg_r2_sn tx_a4rst2 avg_pb hall_avg_a4
vtian_a4rst2 tx_a4rst2 ty_a4rst2 dc 0 ac {tian_v}
itian_a4rst2 0 ty_a4rst2 dc 0 ac {tian_i}
xavg_r2_az ty_a4rst2 avg_r2_sn vdd 0 vdd 0 hall_avg_tg wn=2u wp=4u
xavg_r2_fref avg_r2_refs avg_r2_fb vdd 0 vdd 0 hall_avg_tg wn=1u wp=2u
xavg_r2_fout ty_a4rst2 avg_r2_fb 0 vdd vdd 0 hall_avg_tg wn=2u wp=4u
xavg_r2_cf0 avg_r2_sn avg_r2_fb cap_cmim w=36.5u l=36.5u
xavg_r2_cf1 avg_r2_sn avg_r2_fb cap_cmim w=36.5u l=36.5u
xavg_r2_cf2 avg_r2_sn avg_r2_fx cap_cmim w=36.5u l=36.5u
xavg_r2_cf3 avg_r2_sn avg_r2_fx cap_cmim w=36.5u l=36.5u
xavg_r2_fmode avg_r2_fb avg_r2_fx 0 vdd vdd 0 hall_avg_tg wn=1u wp=2u
xavg_r2_fpark avg_cref avg_r2_fx vdd 0 vdd 0 hall_avg_tg wn=1u wp=2u
xavg_r2_cs0 avg_r2_r0 avg_r2_l0 cap_cmim w=36.5u l=36.5u
xavg_r2_lva0 avg_cref avg_r2_l0 0 vdd vdd 0 hall_avg_tg wn=1u wp=2u
xavg_r2_lref0 avg_r2_refs avg_r2_l0 vdd 0 vdd 0 hall_avg_tg wn=1u wp=2u
xavg_r2_rref0 avg_r2_refs avg_r2_r0 vdd 0 vdd 0 hall_avg_tg
xavg_r2_rsn0 avg_r2_sn avg_r2_r0 0 vdd vdd 0 hall_avg_tg
xavg_r2_pl0 avg_r2_l0 0 cparasitic c=60f
xavg_r2_pr0 avg_r2_r0 0 cparasitic c=20f
xavg_r2_cs1 avg_r2_r1 avg_r2_l1 cap_cmim w=36.5u l=36.5u
xavg_r2_lva1 avg_cref avg_r2_l1 0 vdd vdd 0 hall_avg_tg wn=1u wp=2u
xavg_r2_lref1 avg_r2_refs avg_r2_l1 vdd 0 vdd 0 hall_avg_tg wn=1u wp=2u
xavg_r2_rref1 avg_r2_refs avg_r2_r1 vdd 0 vdd 0 hall_avg_tg
xavg_r2_rsn1 avg_r2_sn avg_r2_r1 0 vdd vdd 0 hall_avg_tg
xavg_r2_pl1 avg_r2_l1 0 cparasitic c=60f
xavg_r2_pr1 avg_r2_r1 0 cparasitic c=20f
xavg_r2_cs2 avg_r2_r2 avg_r2_l2 cap_cmim w=36.5u l=36.5u
xavg_r2_lva2 avg_cref avg_r2_l2 0 vdd vdd 0 hall_avg_tg wn=1u wp=2u
xavg_r2_lref2 avg_r2_refs avg_r2_l2 vdd 0 vdd 0 hall_avg_tg wn=1u wp=2u
xavg_r2_rref2 avg_r2_refs avg_r2_r2 0 vdd vdd 0 hall_avg_tg
xavg_r2_rsn2 avg_r2_sn avg_r2_r2 vdd 0 vdd 0 hall_avg_tg
xavg_r2_pl2 avg_r2_l2 0 cparasitic c=60f
xavg_r2_pr2 avg_r2_r2 0 cparasitic c=20f
xavg_r2_cs3 avg_r2_r3 avg_r2_l3 cap_cmim w=36.5u l=36.5u
xavg_r2_lva3 avg_cref avg_r2_l3 0 vdd vdd 0 hall_avg_tg wn=1u wp=2u
xavg_r2_lref3 avg_r2_refs avg_r2_l3 vdd 0 vdd 0 hall_avg_tg wn=1u wp=2u
xavg_r2_rref3 avg_r2_refs avg_r2_r3 0 vdd vdd 0 hall_avg_tg
xavg_r2_rsn3 avg_r2_sn avg_r2_r3 vdd 0 vdd 0 hall_avg_tg
xavg_r2_pl3 avg_r2_l3 0 cparasitic c=60f
xavg_r2_pr3 avg_r2_r3 0 cparasitic c=20f
xavg_r2_th ty_a4rst2 avg_r2_hold 0 vdd vdd 0 hall_avg_tg
xavg_r2_ch avg_r2_hold avg_cref cap_cmim w=36.5u l=36.5u
xavg_r2_psn avg_r2_sn 0 cparasitic c=50f
xavg_r2_pfb avg_r2_fb 0 cparasitic c=70f
xavg_r2_pfx avg_r2_fx 0 cparasitic c=30f
xavg_r2_pa4 ty_a4rst2 0 cparasitic c=50f
xavg_r2_phd avg_r2_hold 0 cparasitic c=20f

* a4 in transfer in current mode
xavg_x2_refs avg_cref avg_x2_refs 0 hall_avg_refs
xavg_x2_a4 vdd 0 avg_cref avg_x2_sn tx_a4xfer2 avg_pb hall_avg_a4
vtian_a4xfer2 tx_a4xfer2 ty_a4xfer2 dc 0 ac {tian_v}
itian_a4xfer2 0 ty_a4xfer2 dc 0 ac {tian_i}
xavg_x2_az ty_a4xfer2 avg_x2_sn 0 vdd vdd 0 hall_avg_tg wn=2u wp=4u
xavg_x2_fref avg_x2_refs avg_x2_fb 0 vdd vdd 0 hall_avg_tg wn=1u wp=2u
xavg_x2_fout ty_a4xfer2 avg_x2_fb vdd 0 vdd 0 hall_avg_tg wn=2u wp=4u
xavg_x2_cf0 avg_x2_sn avg_x2_fb cap_cmim w=36.5u l=36.5u
xavg_x2_cf1 avg_x2_sn avg_x2_fb cap_cmim w=36.5u l=36.5u
xavg_x2_cf2 avg_x2_sn avg_x2_fx cap_cmim w=36.5u l=36.5u
xavg_x2_cf3 avg_x2_sn avg_x2_fx cap_cmim w=36.5u l=36.5u
xavg_x2_fmode avg_x2_fb avg_x2_fx 0 vdd vdd 0 hall_avg_tg wn=1u wp=2u
xavg_x2_fpark avg_cref avg_x2_fx vdd 0 vdd 0 hall_avg_tg wn=1u wp=2u
xavg_x2_cs0 avg_x2_r0 avg_x2_l0 cap_cmim w=36.5u l=36.5u
xavg_x2_lva0 avg_cref avg_x2_l0 0 vdd vdd 0 hall_avg_tg wn=1u wp=2u
xavg_x2_lref0 avg_x2_refs avg_x2_l0 vdd 0 vdd 0 hall_avg_tg wn=1u wp=2u
xavg_x2_rref0 avg_x2_refs avg_x2_r0 0 vdd vdd 0 hall_avg_tg
xavg_x2_rsn0 avg_x2_sn avg_x2_r0 vdd 0 vdd 0 hall_avg_tg
xavg_x2_pl0 avg_x2_l0 0 cparasitic c=60f
xavg_x2_pr0 avg_x2_r0 0 cparasitic c=20f
xavg_x2_cs1 avg_x2_r1 avg_x2_l1 cap_cmim w=36.5u l=36.5u
xavg_x2_lva1 avg_cref avg_x2_l1 0 vdd vdd 0 hall_avg_tg wn=1u wp=2u
xavg_x2_lref1 avg_x2_refs avg_x2_l1 vdd 0 vdd 0 hall_avg_tg wn=1u wp=2u
xavg_x2_rref1 avg_x2_refs avg_x2_r1 0 vdd vdd 0 hall_avg_tg
xavg_x2_rsn1 avg_x2_sn avg_x2_r1 vdd 0 vdd 0 hall_avg_tg
xavg_x2_pl1 avg_x2_l1 0 cparasitic c=60f
xavg_x2_pr1 avg_x2_r1 0 cparasitic c=20f
xavg_x2_cs2 avg_x2_r2 avg_x2_l2 cap_cmim w=36.5u l=36.5u
xavg_x2_lva2 avg_cref avg_x2_l2 0 vdd vdd 0 hall_avg_tg wn=1u wp=2u
xavg_x2_lref2 avg_x2_refs avg_x2_l2 vdd 0 vdd 0 hall_avg_tg wn=1u wp=2u
xavg_x2_rref2 avg_x2_refs avg_x2_r2 0 vdd vdd 0 hall_avg_tg
xavg_x2_rsn2 avg_x2_sn avg_x2_r2 vdd 0 vdd 0 hall_avg_tg
xavg_x2_pl2 avg_x2_l2 0 cparasitic c=60f
xavg_x2_pr2 avg_x2_r2 0 cparasitic c=20f
xavg_x2_cs3 avg_x2_r3 avg_x2_l3 cap_cmim w=36.5u l=36.5u
xavg_x2_lva3 avg_cref avg_x2_l3 0 vdd vdd 0 hall_avg_tg wn=1u wp=2u
xavg_x2_lref3 avg_x2_refs avg_x2_l3 vdd 0 vdd 0 hall_avg_tg wn=1u wp=2u
xavg_x2_rref3 avg_x2_refs avg_x2_r3 0 vdd vdd 0 hall_avg_tg
xavg_x2_rsn3 avg_x2_sn avg_x2_r3 vdd 0 vdd 0 hall_avg_tg
xavg_x2_pl3 avg_x2_l3 0 cparasitic c=60f
xavg_x2_pr3 avg_x2_r3 0 cparasitic c=20f
xavg_x2_th ty_a4xfer2 avg_x2_hold 0 vdd vdd 0 hall_avg_tg
xavg_x2_ch avg_x2_hold avg_cref cap_cmim w=36.5u l=36.5u
xavg_x2_psn avg_x2_sn 0 cparasitic c=50f
xavg_x2_pfb avg_x2_fb 0 cparasitic c=70f
xavg_x2_pfx avg_x2_fx 0 cparasitic c=30f
xavg_x2_pa4 ty_a4xfer2 0 cparasitic c=50f
xavg_x2_phd avg_x2_hold 0 cparasitic c=20f
* 1 gohm sets the dc point of the floating summing node, its pole sits near 20 Hz
ravg_x2_dc ty_a4xfer2 avg_x2_sn 1g

* a4 holding in current mode
xavg_h2_refs avg_cref avg_h2_refs 0 hall_avg_refs
xavg_h2_a4 vdd 0 avg_cref avg_h2_sn tx_a4hold2 avg_pb hall_avg_a4
vtian_a4hold2 tx_a4hold2 ty_a4hold2 dc 0 ac {tian_v}
itian_a4hold2 0 ty_a4hold2 dc 0 ac {tian_i}
xavg_h2_az ty_a4hold2 avg_h2_sn 0 vdd vdd 0 hall_avg_tg wn=2u wp=4u
xavg_h2_fref avg_h2_refs avg_h2_fb 0 vdd vdd 0 hall_avg_tg wn=1u wp=2u
xavg_h2_fout ty_a4hold2 avg_h2_fb vdd 0 vdd 0 hall_avg_tg wn=2u wp=4u
xavg_h2_cf0 avg_h2_sn avg_h2_fb cap_cmim w=36.5u l=36.5u
xavg_h2_cf1 avg_h2_sn avg_h2_fb cap_cmim w=36.5u l=36.5u
xavg_h2_cf2 avg_h2_sn avg_h2_fx cap_cmim w=36.5u l=36.5u
xavg_h2_cf3 avg_h2_sn avg_h2_fx cap_cmim w=36.5u l=36.5u
xavg_h2_fmode avg_h2_fb avg_h2_fx 0 vdd vdd 0 hall_avg_tg wn=1u wp=2u
xavg_h2_fpark avg_cref avg_h2_fx vdd 0 vdd 0 hall_avg_tg wn=1u wp=2u
xavg_h2_cs0 avg_h2_r0 avg_h2_l0 cap_cmim w=36.5u l=36.5u
xavg_h2_lva0 avg_cref avg_h2_l0 0 vdd vdd 0 hall_avg_tg wn=1u wp=2u
xavg_h2_lref0 avg_h2_refs avg_h2_l0 vdd 0 vdd 0 hall_avg_tg wn=1u wp=2u
xavg_h2_rref0 avg_h2_refs avg_h2_r0 vdd 0 vdd 0 hall_avg_tg
xavg_h2_rsn0 avg_h2_sn avg_h2_r0 0 vdd vdd 0 hall_avg_tg
xavg_h2_pl0 avg_h2_l0 0 cparasitic c=60f
xavg_h2_pr0 avg_h2_r0 0 cparasitic c=20f
xavg_h2_cs1 avg_h2_r1 avg_h2_l1 cap_cmim w=36.5u l=36.5u
xavg_h2_lva1 avg_cref avg_h2_l1 0 vdd vdd 0 hall_avg_tg wn=1u wp=2u
xavg_h2_lref1 avg_h2_refs avg_h2_l1 vdd 0 vdd 0 hall_avg_tg wn=1u wp=2u
xavg_h2_rref1 avg_h2_refs avg_h2_r1 vdd 0 vdd 0 hall_avg_tg
xavg_h2_rsn1 avg_h2_sn avg_h2_r1 0 vdd vdd 0 hall_avg_tg
xavg_h2_pl1 avg_h2_l1 0 cparasitic c=60f
xavg_h2_pr1 avg_h2_r1 0 cparasitic c=20f
xavg_h2_cs2 avg_h2_r2 avg_h2_l2 cap_cmim w=36.5u l=36.5u
xavg_h2_lva2 avg_cref avg_h2_l2 0 vdd vdd 0 hall_avg_tg wn=1u wp=2u
xavg_h2_lref2 avg_h2_refs avg_h2_l2 vdd 0 vdd 0 hall_avg_tg wn=1u wp=2u
xavg_h2_rref2 avg_h2_refs avg_h2_r2 vdd 0 vdd 0 hall_avg_tg
xavg_h2_rsn2 avg_h2_sn avg_h2_r2 0 vdd vdd 0 hall_avg_tg
xavg_h2_pl2 avg_h2_l2 0 cparasitic c=60f
xavg_h2_pr2 avg_h2_r2 0 cparasitic c=20f
xavg_h2_cs3 avg_h2_r3 avg_h2_l3 cap_cmim w=36.5u l=36.5u
xavg_h2_lva3 avg_cref avg_h2_l3 0 vdd vdd 0 hall_avg_tg wn=1u wp=2u
xavg_h2_lref3 avg_h2_refs avg_h2_l3 vdd 0 vdd 0 hall_avg_tg wn=1u wp=2u
xavg_h2_rref3 avg_h2_refs avg_h2_r3 vdd 0 vdd 0 hall_avg_tg
xavg_h2_rsn3 avg_h2_sn avg_h2_r3 0 vdd vdd 0 hall_avg_tg
xavg_h2_pl3 avg_h2_l3 0 cparasitic c=60f
xavg_h2_pr3 avg_h2_r3 0 cparasitic c=20f
xavg_h2_th ty_a4hold2 avg_h2_hold vdd 0 vdd 0 hall_avg_tg
xavg_h2_ch avg_h2_hold avg_cref cap_cmim w=36.5u l=36.5u
xavg_h2_a5 vdd 0 avg_h2_hold avg_h2_out avg_h2_out avg_pb5 hall_avg_a5
cavg_h2_load avg_h2_out 0 5p
xavg_h2_psn avg_h2_sn 0 cparasitic c=50f
xavg_h2_pfb avg_h2_fb 0 cparasitic c=70f
xavg_h2_pfx avg_h2_fx 0 cparasitic c=30f
xavg_h2_pa4 ty_a4hold2 0 cparasitic c=50f
xavg_h2_phd avg_h2_hold 0 cparasitic c=20f
* 1 gohm sets the dc point of the floating summing node, its pole sits near 20 Hz
ravg_h2_dc ty_a4hold2 avg_h2_sn 1g
