* krespur phase-frequency detector with reference input stage

.subckt pfd ref_in fb en up upb dn dnb refb vdd vss

* reference input stage
xrin1_n ref_i ref_in vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; small input load on the 50 ohm source
xrin1_p ref_i ref_in vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrin2_n refb ref_i vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; drives the flip-flop and the divider bridge
xrin2_p refb ref_i vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* feedback input, matched to the reference path
xfin1_n fb_i fb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xfin1_p fb_i fb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xfin2_n fbb fb_i vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xfin2_p fbb fb_i vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* up and down flip-flops
xfug1_n0 fug1_s0 fu_b vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xfug1_n1 fu_a fu_d fug1_s0 vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xfug1_p0 fu_a fu_d vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xfug1_p1 fu_a fu_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xfug2_n0 fug2_s0 refb vss vss sg13_lv_nmos w=2.25u l=0.13u as=0.765p ad=0.765p ps=5.18u pd=5.18u
xfug2_n1 fug2_s1 clr fug2_s0 vss sg13_lv_nmos w=2.25u l=0.13u as=0.765p ad=0.765p ps=5.18u pd=5.18u
xfug2_n2 fu_b fu_a fug2_s1 vss sg13_lv_nmos w=2.25u l=0.13u as=0.765p ad=0.765p ps=5.18u pd=5.18u
xfug2_p0 fu_b fu_a vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xfug2_p1 fu_b clr vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xfug2_p2 fu_b refb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xfug3_n0 fug3_s0 fu_d vss vss sg13_lv_nmos w=2.25u l=0.13u as=0.765p ad=0.765p ps=5.18u pd=5.18u
xfug3_n1 fug3_s1 refb fug3_s0 vss sg13_lv_nmos w=2.25u l=0.13u as=0.765p ad=0.765p ps=5.18u pd=5.18u
xfug3_n2 fu_c fu_b fug3_s1 vss sg13_lv_nmos w=2.25u l=0.13u as=0.765p ad=0.765p ps=5.18u pd=5.18u
xfug3_p0 fu_c fu_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xfug3_p1 fu_c refb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xfug3_p2 fu_c fu_d vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xfug4_n0 fug4_s0 clr vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xfug4_n1 fu_d fu_c fug4_s0 vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xfug4_p0 fu_d fu_c vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xfug4_p1 fu_d clr vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xfug5_n0 fug5_s0 fu_qb vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xfug5_n1 qu fu_b fug5_s0 vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xfug5_p0 qu fu_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xfug5_p1 qu fu_qb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xfug6_n0 fug6_s0 clr vss vss sg13_lv_nmos w=2.25u l=0.13u as=0.765p ad=0.765p ps=5.18u pd=5.18u
xfug6_n1 fug6_s1 fu_c fug6_s0 vss sg13_lv_nmos w=2.25u l=0.13u as=0.765p ad=0.765p ps=5.18u pd=5.18u
xfug6_n2 fu_qb qu fug6_s1 vss sg13_lv_nmos w=2.25u l=0.13u as=0.765p ad=0.765p ps=5.18u pd=5.18u
xfug6_p0 fu_qb qu vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xfug6_p1 fu_qb fu_c vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xfug6_p2 fu_qb clr vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xfdg1_n0 fdg1_s0 fd_b vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xfdg1_n1 fd_a fd_d fdg1_s0 vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xfdg1_p0 fd_a fd_d vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xfdg1_p1 fd_a fd_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xfdg2_n0 fdg2_s0 fbb vss vss sg13_lv_nmos w=2.25u l=0.13u as=0.765p ad=0.765p ps=5.18u pd=5.18u
xfdg2_n1 fdg2_s1 clr fdg2_s0 vss sg13_lv_nmos w=2.25u l=0.13u as=0.765p ad=0.765p ps=5.18u pd=5.18u
xfdg2_n2 fd_b fd_a fdg2_s1 vss sg13_lv_nmos w=2.25u l=0.13u as=0.765p ad=0.765p ps=5.18u pd=5.18u
xfdg2_p0 fd_b fd_a vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xfdg2_p1 fd_b clr vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xfdg2_p2 fd_b fbb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xfdg3_n0 fdg3_s0 fd_d vss vss sg13_lv_nmos w=2.25u l=0.13u as=0.765p ad=0.765p ps=5.18u pd=5.18u
xfdg3_n1 fdg3_s1 fbb fdg3_s0 vss sg13_lv_nmos w=2.25u l=0.13u as=0.765p ad=0.765p ps=5.18u pd=5.18u
xfdg3_n2 fd_c fd_b fdg3_s1 vss sg13_lv_nmos w=2.25u l=0.13u as=0.765p ad=0.765p ps=5.18u pd=5.18u
xfdg3_p0 fd_c fd_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xfdg3_p1 fd_c fbb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xfdg3_p2 fd_c fd_d vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xfdg4_n0 fdg4_s0 clr vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xfdg4_n1 fd_d fd_c fdg4_s0 vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xfdg4_p0 fd_d fd_c vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xfdg4_p1 fd_d clr vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xfdg5_n0 fdg5_s0 fd_qb vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xfdg5_n1 qd fd_b fdg5_s0 vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xfdg5_p0 qd fd_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xfdg5_p1 qd fd_qb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xfdg6_n0 fdg6_s0 clr vss vss sg13_lv_nmos w=2.25u l=0.13u as=0.765p ad=0.765p ps=5.18u pd=5.18u
xfdg6_n1 fdg6_s1 fd_c fdg6_s0 vss sg13_lv_nmos w=2.25u l=0.13u as=0.765p ad=0.765p ps=5.18u pd=5.18u
xfdg6_n2 fd_qb qd fdg6_s1 vss sg13_lv_nmos w=2.25u l=0.13u as=0.765p ad=0.765p ps=5.18u pd=5.18u
xfdg6_p0 fd_qb qd vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xfdg6_p1 fd_qb fd_c vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xfdg6_p2 fd_qb clr vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* reset with delay against dead zone
xrs_n0 rs_s0 qd vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xrs_n1 both qu rs_s0 vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xrs_p0 both qu vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrs_p1 both qd vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdl0_n dly0 both vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; L 0.5u sets the reset pulse, 1.3 ns at ss_cold
xdl0_p dly0 both vdd vdd sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdl1_n dly1 dly0 vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdl1_p dly1 dly0 vdd vdd sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdl2_n dly2 dly1 vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdl2_p dly2 dly1 vdd vdd sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdl3_n late dly2 vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdl3_p late dly2 vdd vdd sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xren_n0 ren_s0 en vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xren_n1 clrb late ren_s0 vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xren_p0 clrb late vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xren_p1 clrb en vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrclr_n clr clrb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrclr_p clr clrb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* complementary outputs, equal delay
xuo1_n u_i qu vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xuo1_p u_i qu vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xuo2_n up u_i vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xuo2_p up u_i vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xutg_n u_t vdd qu vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xutg_p u_t vss qu vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xuo3_n upb u_t vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xuo3_p upb u_t vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xuk1_n upb up vss vss sg13_lv_nmos w=0.3u l=0.26u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; weak cross-coupling aligns the crossings
xuk1_p upb up vdd vdd sg13_lv_pmos w=0.3u l=0.26u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xuk2_n up upb vss vss sg13_lv_nmos w=0.3u l=0.26u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xuk2_p up upb vdd vdd sg13_lv_pmos w=0.3u l=0.26u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdo1_n d_i qd vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdo1_p d_i qd vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdo2_n dn d_i vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdo2_p dn d_i vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdtg_n d_t vdd qd vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdtg_p d_t vss qd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdo3_n dnb d_t vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdo3_p dnb d_t vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdk1_n dnb dn vss vss sg13_lv_nmos w=0.3u l=0.26u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; weak cross-coupling aligns the crossings
xdk1_p dnb dn vdd vdd sg13_lv_pmos w=0.3u l=0.26u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdk2_n dn dnb vss vss sg13_lv_nmos w=0.3u l=0.26u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdk2_p dn dnb vdd vdd sg13_lv_pmos w=0.3u l=0.26u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* estimated wire loads
cw_refb refb vss 3f
cw_fbb fbb vss 2f
cw_clr clr vss 3f
cw_up up vss 3f
cw_upb upb vss 3f
cw_dn dn vss 3f
cw_dnb dnb vss 3f
.ends pfd
