* krespur vco: complementary V-to-I with a current limit, band switches, five-stage current-starved ring

.subckt vco vctrl band0 band1 en ck ck_out vdd vss

* reference current i0, set by the drop across xrpt rather than by vdd
* i0 runs high so that xmnc copies it at a low ratio, because the reference's noise reaches pb
* scaled by that ratio
xrs vdd n1 vss rppd w=4u l=42.2u b=0
xmn1 n1 n1 sx vss sg13_lv_nmos w=3.32u l=1.5u ng=4 as=0.7221p ad=0.4814p ps=7.46u pd=4.98u
xrpt n1 n0 vss rppd w=4u l=100u b=0
xmn0 n0 n0 sx vss sg13_lv_nmos w=17.2u l=1.5u ng=8 as=3.118p ad=2.494p ps=22.6u pd=18.08u

* enable: the V-to-I nmos return through xmen; with it off xmpin lifts pb to vdd and the ring stops
xmen sx en vss vss sg13_lv_nmos w=16u l=0.13u ng=4 as=3.48p ad=2.32p ps=24.68u pd=17.16u

* summing node pb: a fixed share, plus the nmos input (limited by xmnt), less the pmos input
* xrc takes part of the fixed share without 1/f noise. A larger part through rppd spreads the
* share over the corners more than i0 does and costs band 3 its reach at ss_cold
xrc pb sx vss rppd w=1u l=48u b=0
xmnc pb n0 sx vss sg13_lv_nmos w=40u l=1.5u ng=4 as=8.7p ad=5.8p ps=61.74u pd=41.16u
xmnin pb vctrl ns vss sg13_lv_nmos w=2.4u l=1u ng=2 as=0.696p ad=0.348p ps=5.56u pd=2.78u
xmnt ns n0 sx vss sg13_lv_nmos w=10.92u l=1.5u ng=4 as=2.375p ad=1.583p ps=17.1u pd=12.08u
xrp vdd ps vss rppd w=2u l=22.8u b=0
xmpin pb vctrl ps vdd sg13_lv_pmos w=13.32u l=0.5u ng=4 as=2.897p ad=1.931p ps=19.84u pd=14.48u

* starving bias
* xmpd and xmpm at L 2 um for their 1/f noise, which the loop takes for a change of vctrl
* xmnd keeps the starvers' length, because at L 2 um nb fell 50 mV at ss_cold
xmpd pb pb vdd vdd sg13_lv_pmos w=100u l=2u ng=25 as=15.08p ad=15.08p ps=111.5u pd=111.5u
xmpm nb pb vdd vdd sg13_lv_pmos w=100u l=2u ng=25 as=15.08p ad=15.08p ps=111.5u pd=111.5u
xmnd nb nb vss vss sg13_lv_nmos w=8u l=0.26u ng=2 as=2.32p ad=1.16p ps=17.16u pd=8.58u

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
* the band1 switches are 9.9 um so that their capacitors still follow the ring at ff, 1.08 V and 125 C
xmsp2 tp2 pb vdd vdd sg13_lv_pmos w=105u l=0.26u ng=27 as=15.79p ad=15.79p ps=117u pd=117u
xmip2 r3 r2 tp2 vdd sg13_lv_pmos w=39.4u l=0.13u ng=10 as=6.856p ad=5.713p ps=50.76u pd=42.3u
xmin2 r3 r2 tn2 vss sg13_lv_nmos w=19.7u l=0.13u ng=5 as=3.428p ad=3.428p ps=25.38u pd=25.38u
xmsn2 tn2 nb vss vss sg13_lv_nmos w=52.5u l=0.26u ng=14 as=8.7p ad=7.612p ps=64.64u pd=56.56u
xmsw2 r3 b1n c2 vss sg13_lv_nmos w=9.9u l=0.13u ng=3 as=1.914p ad=1.914p ps=14.36u pd=14.36u
xcsw2 c2 vss cap_cmim w=19.58u l=19.58u

* stage 3, band1 cap
xmsp3 tp3 pb vdd vdd sg13_lv_pmos w=105u l=0.26u ng=27 as=15.79p ad=15.79p ps=117u pd=117u
xmip3 r4 r3 tp3 vdd sg13_lv_pmos w=39.4u l=0.13u ng=10 as=6.856p ad=5.713p ps=50.76u pd=42.3u
xmin3 r4 r3 tn3 vss sg13_lv_nmos w=19.7u l=0.13u ng=5 as=3.428p ad=3.428p ps=25.38u pd=25.38u
xmsn3 tn3 nb vss vss sg13_lv_nmos w=52.5u l=0.26u ng=14 as=8.7p ad=7.612p ps=64.64u pd=56.56u
xmsw3 r4 b1n c3 vss sg13_lv_nmos w=9.9u l=0.13u ng=3 as=1.914p ad=1.914p ps=14.36u pd=14.36u
xcsw3 c3 vss cap_cmim w=19.58u l=19.58u

* stage 4, band1 cap
xmsp4 tp4 pb vdd vdd sg13_lv_pmos w=105u l=0.26u ng=27 as=15.79p ad=15.79p ps=117u pd=117u
xmip4 r0 r4 tp4 vdd sg13_lv_pmos w=39.4u l=0.13u ng=10 as=6.856p ad=5.713p ps=50.76u pd=42.3u
xmin4 r0 r4 tn4 vss sg13_lv_nmos w=19.7u l=0.13u ng=5 as=3.428p ad=3.428p ps=25.38u pd=25.38u
xmsn4 tn4 nb vss vss sg13_lv_nmos w=52.5u l=0.26u ng=14 as=8.7p ad=7.612p ps=64.64u pd=56.56u
xmsw4 r0 b1n c4 vss sg13_lv_nmos w=9.9u l=0.13u ng=3 as=1.914p ad=1.914p ps=14.36u pd=14.36u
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
