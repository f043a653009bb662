* krespur vco: complementary V-to-I with a current limit, band switches, five-stage current-starved ring

.subckt vco vctrl band0 band1 en ck ck_out vdd vss

* reference current i0, set by the drop across xrpt rather than by vdd
xrs vdd n1 vss rppd w=1.0u l=42.2u b=0
xmn1 n1 n1 sx vss sg13_lv_nmos w=0.83u l=1.5u as=0.2822p ad=0.2822p ps=2.34u pd=2.34u
xrpt n1 n0 vss rppd w=1.0u l=100u b=0
xmn0 n0 n0 sx vss sg13_lv_nmos w=4.3u l=1.5u ng=2 as=1.247p ad=0.6235p ps=9.76u pd=4.88u

* enable: the V-to-I nmos return through xmen; with it off xmpin lifts pb to vdd and the ring stops
xmen sx en vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.32p ad=1.16p ps=17.16u pd=8.58u

* summing node pb: a fixed share of i0, plus the nmos input (limited by xmnt), less the pmos input
xmnc pb n0 sx vss sg13_lv_nmos w=29.7u l=1.5u ng=8 as=5.383p ad=4.306p ps=40.02u pd=32.02u
xmnin pb vctrl ns vss sg13_lv_nmos w=1.2u l=1u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xmnt ns n0 sx vss sg13_lv_nmos w=5.46u l=1.5u ng=2 as=1.583p ad=0.7917p ps=12.08u pd=6.04u
xrp vdd ps vss rppd w=1.0u l=22.8u b=0
xmpin pb vctrl ps vdd sg13_lv_pmos w=6.66u l=0.5u ng=2 as=1.931p ad=0.9657p ps=14.48u pd=7.24u

* starving bias
xmpd pb pb vdd vdd sg13_lv_pmos w=8.5u l=0.26u ng=3 as=1.643p ad=1.643p ps=12.49u pd=12.49u
xmpm nb pb vdd vdd sg13_lv_pmos w=8.5u l=0.26u ng=3 as=1.643p ad=1.643p ps=12.49u pd=12.49u
xmnd nb nb vss vss sg13_lv_nmos w=4.25u l=0.26u ng=2 as=1.232p ad=0.6162p ps=9.66u pd=4.83u

* band bits, inverted for the nmos cap switches
xmb0p b0n band0 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmb0n b0n band0 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmb1p b1n band1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmb1n b1n band1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* stage 0, band0 cap
xmsp0 tp0 pb vdd vdd sg13_lv_pmos w=105u l=0.26u ng=27 as=15.79p ad=15.79p ps=117u pd=117u
xmip0 r1 r0 tp0 vdd sg13_lv_pmos w=39.4u l=0.13u ng=10 as=6.856p ad=5.713p ps=50.76u pd=42.3u
xmin0 r1 r0 tn0 vss sg13_lv_nmos w=19.7u l=0.13u ng=5 as=3.428p ad=3.428p ps=25.38u pd=25.38u
xmsn0 tn0 nb vss vss sg13_lv_nmos w=52.5u l=0.26u ng=14 as=8.7p ad=7.612p ps=64.64u pd=56.56u
xmsw0 r1 b0n c0 vss sg13_lv_nmos w=6.6u l=0.13u ng=2 as=1.914p ad=0.957p ps=14.36u pd=7.18u
xcsw0 c0 vss cap_cmim w=14.21u l=14.21u

* stage 1, band0 cap
xmsp1 tp1 pb vdd vdd sg13_lv_pmos w=105u l=0.26u ng=27 as=15.79p ad=15.79p ps=117u pd=117u
xmip1 r2 r1 tp1 vdd sg13_lv_pmos w=39.4u l=0.13u ng=10 as=6.856p ad=5.713p ps=50.76u pd=42.3u
xmin1 r2 r1 tn1 vss sg13_lv_nmos w=19.7u l=0.13u ng=5 as=3.428p ad=3.428p ps=25.38u pd=25.38u
xmsn1 tn1 nb vss vss sg13_lv_nmos w=52.5u l=0.26u ng=14 as=8.7p ad=7.612p ps=64.64u pd=56.56u
xmsw1 r2 b0n c1 vss sg13_lv_nmos w=6.6u l=0.13u ng=2 as=1.914p ad=0.957p ps=14.36u pd=7.18u
xcsw1 c1 vss cap_cmim w=14.21u l=14.21u

* stage 2, band1 cap
xmsp2 tp2 pb vdd vdd sg13_lv_pmos w=105u l=0.26u ng=27 as=15.79p ad=15.79p ps=117u pd=117u
xmip2 r3 r2 tp2 vdd sg13_lv_pmos w=39.4u l=0.13u ng=10 as=6.856p ad=5.713p ps=50.76u pd=42.3u
xmin2 r3 r2 tn2 vss sg13_lv_nmos w=19.7u l=0.13u ng=5 as=3.428p ad=3.428p ps=25.38u pd=25.38u
xmsn2 tn2 nb vss vss sg13_lv_nmos w=52.5u l=0.26u ng=14 as=8.7p ad=7.612p ps=64.64u pd=56.56u
xmsw2 r3 b1n c2 vss sg13_lv_nmos w=6.6u l=0.13u ng=2 as=1.914p ad=0.957p ps=14.36u pd=7.18u
xcsw2 c2 vss cap_cmim w=19.58u l=19.58u

* stage 3, band1 cap
xmsp3 tp3 pb vdd vdd sg13_lv_pmos w=105u l=0.26u ng=27 as=15.79p ad=15.79p ps=117u pd=117u
xmip3 r4 r3 tp3 vdd sg13_lv_pmos w=39.4u l=0.13u ng=10 as=6.856p ad=5.713p ps=50.76u pd=42.3u
xmin3 r4 r3 tn3 vss sg13_lv_nmos w=19.7u l=0.13u ng=5 as=3.428p ad=3.428p ps=25.38u pd=25.38u
xmsn3 tn3 nb vss vss sg13_lv_nmos w=52.5u l=0.26u ng=14 as=8.7p ad=7.612p ps=64.64u pd=56.56u
xmsw3 r4 b1n c3 vss sg13_lv_nmos w=6.6u l=0.13u ng=2 as=1.914p ad=0.957p ps=14.36u pd=7.18u
xcsw3 c3 vss cap_cmim w=19.58u l=19.58u

* stage 4, band1 cap
xmsp4 tp4 pb vdd vdd sg13_lv_pmos w=105u l=0.26u ng=27 as=15.79p ad=15.79p ps=117u pd=117u
xmip4 r0 r4 tp4 vdd sg13_lv_pmos w=39.4u l=0.13u ng=10 as=6.856p ad=5.713p ps=50.76u pd=42.3u
xmin4 r0 r4 tn4 vss sg13_lv_nmos w=19.7u l=0.13u ng=5 as=3.428p ad=3.428p ps=25.38u pd=25.38u
xmsn4 tn4 nb vss vss sg13_lv_nmos w=52.5u l=0.26u ng=14 as=8.7p ad=7.612p ps=64.64u pd=56.56u
xmsw4 r0 b1n c4 vss sg13_lv_nmos w=6.6u l=0.13u ng=2 as=1.914p ad=0.957p ps=14.36u pd=7.18u
xcsw4 c4 vss cap_cmim w=19.58u l=19.58u

* taps: ck and ck_out read r0 through inverters of their own
* ck_out has its own tap, because the prescaler's input changes with its state and an
* output buffered from ck alternated by about 10 ps between even and odd periods. Both
* taps sit on r0 so that their edges coincide, which saves the transient a tenth of its
* time points against a tap on another node.
xmap ck r0 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xman ck r0 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmtp tap r0 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmtn tap r0 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* dummy gate loads, equal to the two taps, so that every ring node carries the same load
xmd1p vdd r1 vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmd1n vss r1 vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmd2p vdd r2 vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmd2n vss r2 vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmd3p vdd r3 vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmd3n vss r3 vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmd4p vdd r4 vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmd4n vss r4 vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmcp ck_out tap vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmcn ck_out tap vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* estimated wire loads
cw_vctrl vctrl vss 5f
cw_n0 n0 vss 2f
cw_pb pb vss 5f
cw_nb nb vss 5f
cw_r0 r0 vss 3f
cw_r1 r1 vss 3f
cw_r2 r2 vss 3f
cw_r3 r3 vss 3f
cw_r4 r4 vss 3f
cw_ck ck vss 5f
cw_tap tap vss 5f
cw_ck_out ck_out vss 5f
.ends vco
