* krespur charge pump: current-steering, cascoded, replica-biased up current

* sense is tied to rep in cp and opened by the replica testbench
.subckt cp_core up upb dn dnb out hold ibias en preset rep sense vdd vss

* control inverters
xen_n enb en vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xen_p enb en vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpre_n presetb preset vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpre_p presetb preset vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* bias from ibias
xbias ibias ibias vdd vdd sg13_lv_pmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u  ; 20 uA diode, gm/ID 12
xref vbn ibias vdd vdd sg13_lv_pmos w=24u l=1u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u  ; 30 uA into the down reference
xncas_feed vbncas ibias vdd vdd sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u  ; 10 uA
xncas vbncas vbncas vss vss sg13_lv_nmos w=1.2u l=2u as=0.408p ad=0.408p ps=3.08u pd=3.08u  ; diode about 0.55 V, src Vds about 0.2 V
xpcas_sink vbpcas vbn vss vss sg13_lv_nmos w=6u l=2u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u  ; 10 uA mirror of the down source
xpcas vbpcas vbpcas vdd vdd sg13_lv_pmos w=2.5u l=1u as=0.85p ad=0.85p ps=5.68u pd=5.68u  ; diode about vdd - 0.65 V

* down reference stack, same devices as the down path
xref_src ndref vbn vss vss sg13_lv_nmos w=18u l=2u ng=6 as=4.32p ad=3.42p ps=26.88u pd=20.28u
xref_cas vbn vbncas ndref vss sg13_lv_nmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u  ; drain at vbn, gate of the sources

* disabled bias while en is low
xvbn_off vbn enb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xvbp_off vbp en vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* up path
* the stack is never switched off, so its current is steered between out and park
xup_src dpu vbp vdd vdd sg13_lv_pmos w=24u l=1u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u  ; 30 uA, gm/ID 10, 24 um2 for mismatch
xup_cas cup vbpcas dpu vdd sg13_lv_pmos w=20u l=0.25u ng=5 as=4.4p ad=4.4p ps=26.2u pd=26.2u  ; gm/ID 16
xup_sw cup upb out vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=1.14p ad=2.04p ps=6.76u pd=13.36u  ; 5 uA/um against 170 uA/um at full drive, deep triode
xup_park cup up park vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=1.14p ad=2.04p ps=6.76u pd=13.36u
xup_dummy out up out vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u  ; half-size dummy cancels switch charge

* down path
xdn_src ddn vbn vss vss sg13_lv_nmos w=18u l=2u ng=6 as=4.32p ad=3.42p ps=26.88u pd=20.28u  ; 30 uA, gm/ID 12, 36 um2 for mismatch
xdn_cas cdn vbncas ddn vss sg13_lv_nmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u  ; gm/ID 18
xdn_sw cdn dn out vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xdn_park cdn dnb park vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xdn_dummy out dnb out vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u

* park follows out
* two five-transistor amplifiers drive park in parallel, so that one of them works at each end of 0.3 to 0.75 V
* park only returns the up/down difference and the charge of the offset window, so 5 uA tails and the cap suffice
xpark_ntail tpark_n vbn vss vss sg13_lv_nmos w=3u l=2u as=1.02p ad=1.02p ps=6.68u pd=6.68u  ; 5 uA, 1:6 of the down source
xpark_n1 pln out tpark_n vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; 2.5 uA, gm/ID 24
xpark_n2 park park tpark_n vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpark_nload1 pln pln vdd vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; gm/ID 11, Vsg 0.51 V
xpark_nload2 park pln vdd vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpark_ptail tpark_p ibias vdd vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; 5 uA, 1:4 of the bias diode
xpark_p1 plp out tpark_p vdd sg13_lv_pmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u  ; 2.5 uA, gm/ID 22
xpark_p2 park park tpark_p vdd sg13_lv_pmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xpark_pload1 plp plp vss vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; gm/ID 13, Vgs 0.35 V
xpark_pload2 park plp vss vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcpark park vss cap_cmim w=25.8u l=25.8u ; 1 pF holds park through the offset window

* replica stack, always on
xrep_up_src dpr vbp vdd vdd sg13_lv_pmos w=24u l=1u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u
xrep_up_cas cur vbpcas dpr vdd sg13_lv_pmos w=20u l=0.25u ng=5 as=4.4p ad=4.4p ps=26.2u pd=26.2u
xrep_up_sw cur vss rep vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=1.14p ad=2.04p ps=6.76u pd=13.36u
xrep_dn_sw cdr vdd rep vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xrep_dn_cas cdr vbncas ddr vss sg13_lv_nmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xrep_dn_src ddr vbn vss vss sg13_lv_nmos w=18u l=2u ng=6 as=4.32p ad=3.42p ps=26.88u pd=20.28u

* replica amplifier, rail-to-rail input
* the amplifier compares rep with hold, not with out, so that the pump's own pulses on out do not move vbp
* vbp is the diode of the up mirror, fed by both pairs so that the common mode can span 0.3 to 0.75 V
xamp_ntail tn vbn vss vss sg13_lv_nmos w=6u l=2u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u  ; 10 uA
xamp_n1 dn1 sense tn vss sg13_lv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u  ; weak inversion
xamp_n2 vbp hold tn vss sg13_lv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xamp_load1 dn1 dn1 vdd vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xamp_diode vbp vbp vdd vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; 1:6 to the up sources
xamp_ptail tp ibias vdd vdd sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u  ; 10 uA
xamp_p1 dp1 sense tp vdd sg13_lv_pmos w=20u l=0.5u ng=5 as=4.4p ad=4.4p ps=26.2u pd=26.2u
xamp_p2 dp2 hold tp vdd sg13_lv_pmos w=20u l=0.5u ng=5 as=4.4p ad=4.4p ps=26.2u pd=26.2u
xamp_fold1 dp1 dp1 vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xamp_fold2 vbp dp1 vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xamp_load2 dp2 dp2 vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* miller compensation, vbp to rep
xrz vbp cz vss rppd w=1u l=11.5u b=0 ; about 3 kohm, cancels the rhp zero
xcc cz rep cap_cmim w=25.8u l=25.8u ; 1 pF

* discharge while en is low
xdischarge hold enb vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* preset to mid-range while preset is high
xrtop vdd vref vss rppd w=0.5u l=54u b=0 ; divider ratio 0.435
xrbot vref vrs vss rppd w=0.5u l=41.6u b=0
xdiv_sw vrs preset vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpre_tail_on vtp presetb ibias vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpre_tail_off vtp preset vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpre_tail tpp vtp vdd vdd sg13_lv_pmos w=12u l=1u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u  ; 15 uA
xpre_a pda vref tpp vdd sg13_lv_pmos w=20u l=0.5u ng=5 as=4.4p ad=4.4p ps=26.2u pd=26.2u
xpre_b pdb hold tpp vdd sg13_lv_pmos w=20u l=0.5u ng=5 as=4.4p ad=4.4p ps=26.2u pd=26.2u
xpre_da pda pda vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpre_db pdb pdb vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpre_da_off pda presetb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpre_db_off pdb presetb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpre_mirror pk pdb vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpre_k pk pk vdd vdd sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpre_k_off pk preset vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpre_source hold pk vdd vdd sg13_lv_pmos w=40u l=0.5u ng=20 as=8.2p ad=7.6p ps=52.2u pd=47.6u  ; x20, slews 0.3 mA
xpre_sink hold pda vss vss sg13_lv_nmos w=40u l=1u ng=20 as=8.2p ad=7.6p ps=52.2u pd=47.6u  ; x20

* estimated wire loads
cw_vbp vbp vss 5f
cw_vbn vbn vss 5f
cw_vbpcas vbpcas vss 3f
cw_vbncas vbncas vss 3f
cw_out out vss 5f
cw_park park vss 5f
cw_cup cup vss 2f
cw_cdn cdn vss 2f
cw_rep rep vss 3f
cw_hold hold vss 5f
.ends cp_core

.subckt cp up upb dn dnb out hold ibias en preset vdd vss
xcore up upb dn dnb out hold ibias en preset rep rep vdd vss cp_core
.ends cp
