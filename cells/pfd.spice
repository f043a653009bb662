* krespur phase-frequency detector with reference input stage

* true single-phase flip-flop with its data input tied high
* x is not driven while ck is high, and ck can stay high for microseconds while the loop
* starts, so x has weak keepers for that half period. qb has one for the other half.
.subckt pfd_ff ck rst q vdd vss
xp1 s1 rst vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; precharge has 20 ns for about 3 fF
xp2 x ck s1 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; rst in series keeps a reset from fighting the precharge
xn1 x rst vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; clears x in about 20 ps
xp3 qb x vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; lifts qb quickly on a reset
xn2 qb ck s2 vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; set path, 1 um in effect
xn3 s2 x vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp4 q qb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; about 10 fF of reset gate and output stage
xn4 q qb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xk_p qb q vdd vdd sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; weak keeper, about 1/30 of the set path's drive
xk_n qb q vss vss sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; weak keeper, about 1/10 of p3's drive
xkx_p x qb vdd vdd sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; holds x high after a set
xkx_n1 x ck s3 vss sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; holds x low after a reset while ck is high
xkx_n2 s3 qb vss vss sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; p2 leaks enough to set qb at ff, 125 C and 1.08 V
.ends pfd_ff

.subckt pfd ref_in fb en preset up upb dn dnb refb vdd vss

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

* up and down flip-flops: each sets on its clock's rising edge and clears while rst is high
xfu refb rst qu vdd vss pfd_ff
xfd fbb rst qd vdd vss pfd_ff

* reset with delay against dead zone
xrs_n0 rs_s0 qd vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xrs_n1 both qu rs_s0 vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xrs_p0 both qu vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrs_p1 both qd vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdl0_n dly0 both vss vss sg13_lv_nmos w=0.5u l=1.05u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; L 1.05u sets the reset pulse to three times the pump's turn-on at ss_cold
xdl0_p dly0 both vdd vdd sg13_lv_pmos w=1u l=1.05u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdl1_n dly1 dly0 vss vss sg13_lv_nmos w=0.5u l=1.05u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdl1_p dly1 dly0 vdd vdd sg13_lv_pmos w=1u l=1.05u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdl2_n dly2 dly1 vss vss sg13_lv_nmos w=0.5u l=1.05u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdl2_p dly2 dly1 vdd vdd sg13_lv_pmos w=1u l=1.05u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdl3_n late dly2 vss vss sg13_lv_nmos w=0.5u l=1.05u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdl3_p late dly2 vdd vdd sg13_lv_pmos w=1u l=1.05u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* reset held while en is low or preset is high, so the loop starts from the preset level
xpre_n presetb preset vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpre_p presetb preset vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xren_n0 ren_s0 en vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; three in series, 2 um keeps the release edge
xren_n2 ren_s1 presetb ren_s0 vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xren_n1 rst late ren_s1 vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xren_p0 rst late vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xren_p1 rst en vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xren_p2 rst presetb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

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

.ends pfd
