* krespur charge pump devices: source-switched, cascoded, replica-biased up current

* sense is tied to rep in cp and opened by the replica testbench
.subckt cp_core up upb dn dnb out hold ibias en preset rep sense vdd vss

* control inverters
xen_n enb en vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xen_p enb en vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpre_n presetb preset vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpre_p presetb preset vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* bias from ibias
* icp is set here, by the 3:2 finger ratio of xref to xbias (30 uA from 20 uA)
xbias ibias ibias vdd vdd sg13_lv_pmos w=16u l=1u ng=2 as=5.44p ad=5.44p ps=33.36u pd=33.36u  ; 20 uA diode, gm/ID 12
xref vbn ibias vdd vdd sg13_lv_pmos w=24u l=1u ng=3 as=8.16p ad=8.16p ps=50.04u pd=50.04u  ; 30 uA into the down reference
xncas_feed vbncas ibias vdd vdd sg13_lv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; 10 uA
xncas vbncas vbncas vss vss sg13_lv_nmos w=1.6u l=2u as=0.544p ad=0.544p ps=3.88u pd=3.88u  ; holds the down sources' drains near Vdsat + 50 mV
xpcas_sink vbpcas vbn vss vss sg13_lv_nmos w=12u l=1u ng=2 as=4.08p ad=4.08p ps=25.36u pd=25.36u  ; 10 uA mirror of the down source
xpcas vbpcas vbpcas vdd vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; holds the up sources' drains near Vdsat + 50 mV

* down reference, a copy of the down stack with its switch held on
xref_sw sref vdd vss vss sg13_lv_nmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xref_src ndref vbn sref vss sg13_lv_nmos w=36u l=1u ng=4 as=12.24p ad=12.24p ps=74.72u pd=74.72u
xref_cas vbn vbncas ndref vss sg13_lv_nmos w=40u l=0.5u ng=4 as=13.6p ad=13.6p ps=82.72u pd=82.72u  ; drain at vbn, gate of the sources

* disabled bias while en is low
xvbn_off vbn enb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xvbp_off vbp en vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* off-state levels of the switched sources
* a mirror current through rppd sets each level about 0.25 V from its rail, where the off source passes under 1% of icp
* and its cascode stays biased. the caps take the charge of each switched node as it lands on its level
xclamp_up_sink vclamp_up vbn vss vss sg13_lv_nmos w=24u l=1u ng=3 as=8.16p ad=8.16p ps=50.04u pd=50.04u  ; 20 uA
xrclamp_up vdd vclamp_up vss rppd w=1u l=26u b=0
xcclamp_up vclamp_up vdd cap_cmim w=25.8u l=25.8u
xclamp_dn_feed vclamp_dn ibias vdd vdd sg13_lv_pmos w=16u l=1u ng=2 as=5.44p ad=5.44p ps=33.36u pd=33.36u  ; 20 uA
xrclamp_dn vclamp_dn vss vss rppd w=1u l=44u b=0
xcclamp_dn vclamp_dn vss cap_cmim w=25.8u l=25.8u

* up path
xup_sw sup upb vdd vdd sg13_lv_pmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xup_clamp sup up vclamp_up vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xup_src dpu vbp sup vdd sg13_lv_pmos w=70u l=0.5u ng=7 as=23.8p ad=23.8p ps=144.76u pd=144.76u  ; 35 um2 for mismatch, Vdsat 0.13 V at tt
xup_cas out vbpcas dpu vdd sg13_lv_pmos w=20u l=0.25u ng=2 as=6.8p ad=6.8p ps=41.36u pd=41.36u

* down path
xdn_sw sdn dn vss vss sg13_lv_nmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xdn_clamp sdn dnb vclamp_dn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdn_src ddn vbn sdn vss sg13_lv_nmos w=36u l=1u ng=4 as=12.24p ad=12.24p ps=74.72u pd=74.72u  ; 36 um2 for mismatch, Vdsat 0.13 V at tt
xdn_cas out vbncas ddn vss sg13_lv_nmos w=40u l=0.5u ng=4 as=13.6p ad=13.6p ps=82.72u pd=82.72u

* antiphase dummies
* each dummy source switches opposite its main source, so the channel charge on vbp and vbn stays constant
* this costs icp a side but leaves the replica loop as it is, which tens of pF on vbp would not
xup_dummy_sw sud up vdd vdd sg13_lv_pmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xup_dummy_clamp sud upb vclamp_up vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xup_dummy vss vbp sud vdd sg13_lv_pmos w=70u l=0.5u ng=7 as=23.8p ad=23.8p ps=144.76u pd=144.76u
xdn_dummy_sw sdd dnb vss vss sg13_lv_nmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xdn_dummy_clamp sdd dn vclamp_dn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdn_dummy vdd vbn sdd vss sg13_lv_nmos w=36u l=1u ng=4 as=12.24p ad=12.24p ps=74.72u pd=74.72u

* replica stack, always on
xrep_up_sw sur vss vdd vdd sg13_lv_pmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xrep_up_src dpr vbp sur vdd sg13_lv_pmos w=70u l=0.5u ng=7 as=23.8p ad=23.8p ps=144.76u pd=144.76u
xrep_up_cas rep vbpcas dpr vdd sg13_lv_pmos w=20u l=0.25u ng=2 as=6.8p ad=6.8p ps=41.36u pd=41.36u
xrep_dn_cas rep vbncas ddr vss sg13_lv_nmos w=40u l=0.5u ng=4 as=13.6p ad=13.6p ps=82.72u pd=82.72u
xrep_dn_src ddr vbn sdr vss sg13_lv_nmos w=36u l=1u ng=4 as=12.24p ad=12.24p ps=74.72u pd=74.72u
xrep_dn_sw sdr vdd vss vss sg13_lv_nmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u

* replica amplifier, rail-to-rail input
* the amplifier compares rep with hold, not with out, so that the pump's own pulses on out do not move vbp
* vbp is the diode of the up mirror, fed by both pairs so that the common mode can span 0.3 to 0.75 V
* a copy of n1's current also feeds vbp, so the pairs balance at the diode's current. with the diode alone rep sat up
* to 45 mV above hold, which moved the up current wherever a cascode is in triode at 0.3 or 0.75 V
xamp_ntail tn vbn vss vss sg13_lv_nmos w=12u l=1u ng=2 as=4.08p ad=4.08p ps=25.36u pd=25.36u  ; 10 uA
xamp_n1 dn1 sense tn vss sg13_lv_nmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u  ; weak inversion
xamp_n2 vbp hold tn vss sg13_lv_nmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xamp_load1 dn1 dn1 vdd vdd sg13_lv_pmos w=5u l=0.5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xamp_diode vbp vbp vdd vdd sg13_lv_pmos w=15u l=0.5u ng=2 as=5.1p ad=5.1p ps=31.36u pd=31.36u  ; about 8 uA of the pairs' 10 uA, so either pair alone can hold vbp
xamp_mirror vbp dn1 vdd vdd sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; 0.8 of n1's current, gm/ID 14 like its diode
xamp_ptail tp ibias vdd vdd sg13_lv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; 10 uA
xamp_p1 dp1 sense tp vdd sg13_lv_pmos w=20u l=0.5u ng=2 as=6.8p ad=6.8p ps=41.36u pd=41.36u
xamp_p2 dp2 hold tp vdd sg13_lv_pmos w=20u l=0.5u ng=2 as=6.8p ad=6.8p ps=41.36u pd=41.36u
xamp_fold1 dp1 dp1 vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xamp_fold2 vbp dp1 vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xamp_load2 dp2 dp2 vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* the up sources' drains still kick vbp through their overlap, which this cap holds to a few mV
xcvbp vbp vdd cap_cmim w=51.6u l=51.6u ; 4 pF

* miller compensation, vbp to rep
xrz vbp cz vss rppd w=1u l=11.5u b=0 ; about 3 kohm, cancels the rhp zero
xcc cz rep cap_cmim w=37.5u l=37.5u ; 2.1 pF, for the extra load on vbp and the mirror's gain

* discharge while en is low
xdischarge hold enb vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* preset to mid-range while preset is high
xrtop vdd vref vss rppd w=0.5u l=54u b=0 ; divider ratio 0.435
xrbot vref vrs vss rppd w=0.5u l=41.6u b=0
xdiv_sw vrs preset vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpre_tail_on vtp presetb ibias vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpre_tail_off vtp preset vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpre_tail tpp vtp vdd vdd sg13_lv_pmos w=12u l=1u ng=2 as=4.08p ad=4.08p ps=25.36u pd=25.36u  ; 15 uA
xpre_a pda vref tpp vdd sg13_lv_pmos w=20u l=0.5u ng=2 as=6.8p ad=6.8p ps=41.36u pd=41.36u
xpre_b pdb hold tpp vdd sg13_lv_pmos w=20u l=0.5u ng=2 as=6.8p ad=6.8p ps=41.36u pd=41.36u
xpre_da pda pda vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpre_db pdb pdb vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpre_da_off pda presetb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpre_db_off pdb presetb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpre_mirror pk pdb vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpre_k pk pk vdd vdd sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpre_k_off pk preset vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpre_source hold pk vdd vdd sg13_lv_pmos w=40u l=0.5u ng=4 as=13.6p ad=13.6p ps=82.72u pd=82.72u  ; slews 0.3 mA
* the sink's leakage is drawn from the loop filter, so an off switch below it lifts its source. alone, at ff,
* 1.08 V and 125 C, the sink leaked 1.1 uA from hold, which the pump had to make up
xpre_sink hold pda spk vss sg13_lv_nmos w=40u l=1u ng=20 as=13.6p ad=13.6p ps=93.6u pd=93.6u  ; x20, fingers as wide as the diode
xpre_sink_sw spk preset vss vss sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u  ; 10 mV at the sink's 150 uA
.ends cp_core
