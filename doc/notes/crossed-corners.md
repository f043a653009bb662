# Crossed corners

The locked corners move supply, temperature, transistors and passives together:
tt, ss_hot and ss_cold (ss, 1.08 V, wcs passives) and ff_cold (ff, 1.32 V, bcs
passives). The specification's ranges (1.08 to 1.32 V, -40 to 125 C, process and
passives each slow or fast) also allow the crossings below. Each block's
shortest bench was run once at each crossing, on the schematic netlists and
outside CI. Every block works at every crossing. Two cases missed a row and
were mended, and each is kept as a project row at its crossing: the pump's
systematic mismatch (cp_systematic_crossed) and the VCO's lowest band
(reach_580_crossed), both at ff, 1.08 V and 125 C.

## Crossings

| Crossing | Transistors | vdd | Temperature | Resistors | Capacitors |
|---|---|---|---|---|---|
| ss_cold_hv | ss | 1.32 V | -40 C | wcs | wcs |
| ff_hot_lv | ff | 1.08 V | 125 C | bcs | bcs |
| ss_bcs_hot | ss | 1.08 V | 125 C | bcs | bcs |
| ss_bcs_cold | ss | 1.08 V | -40 C | bcs | bcs |
| ff_wcs_cold | ff | 1.32 V | -40 C | wcs | wcs |
| ff_wcs_hot | ff | 1.08 V | 125 C | wcs | wcs |
| lf_rwcs_cbcs | tt | 1.2 V | -40, 27 and 125 C | wcs | bcs |
| lf_rbcs_cwcs | tt | 1.2 V | -40, 27 and 125 C | bcs | wcs |

The HBT corner follows the resistors. No block holds a bipolar device, and the
loop filter holds no transistor, so the last two crossings apply to lf alone.

## Running them

The first two crossings are locked corners at another supply or temperature, and
were run on the project's configuration:

    signoff sim signoff/krespur.toml BENCH -j 1 --corner ss_cold --at vdd=1.32 --out build/sim_cross_BENCH_c1
    signoff sim signoff/krespur.toml BENCH -j 1 --corner ff_cold --at vdd=1.08 --at temp=125 --out build/sim_cross_BENCH_c2

signoff refuses `--at vdd` for the notch bench, whose deck has no supply, so
notch ran there under the named corners ss_cold_hv and ff_hot_lv. Every other
crossing is a named corner of a scratch configuration kept outside the project,
because CI runs every configuration in signoff/. It includes
signoff/krespur.toml, adds the corners of the table above as `[[corner]]`
entries and the prescaler deck as the bench presctoggle, and is run from the
project's root:

    signoff sim /tmp/cross/crossings.toml BENCH -j 1 --corner CROSSING --out build/sim_cross_BENCH_CROSSING
    signoff sim /tmp/cross/crossings.toml notch -j 1 --corner lf_rwcs_cbcs --at temp=-40,27,125 --out build/sim_cross_notch_lf_rwcs_cbcs
    signoff sim /tmp/cross/crossings.toml presctoggle -j 1 --corner CROSSING --at fhi_mhz=F --out build/sim_cross_presc_CROSSING

For comparison, vtoi ran at the four locked corners and tune at ff_cold, on the
project's configuration (`signoff sim signoff/krespur.toml BENCH -j 1 --corner
CORNER --out build/sim_cross_BENCH_CORNER`).

With `--corner`, signoff judges each row at the named corner even where the row
lists fewer corners (notch_null at tt, vtoi_monotonic at the cold corners), so
its verdicts on those rows were not taken over. The results below say which
limits were applied.

## Prescaler check

The prescaler has no bench of its own. The deck drives presc's ck from a pulse
source through two kit inverters (2 um PMOS over 1 um NMOS, the size of the
VCO's ck tap), with en high and 5 fF on ck2. It runs at 20 MHz and then at F,
the highest frequency that the tune bench printed at that crossing (f_b3_vdd_mhz,
band 3 with vctrl at vdd). Over 8 input periods at 20 MHz and 16 at F, starting
2.5 periods in, it counts the rising crossings of vdd/2 on ck and on ck2 and
prints missed = (ck rises) - 2 (ck2 rises), which is 0 when ck2 toggles at half
the input. The same deck at ss_hot and 5 GHz counted 16 rises of ck against 4
of ck2 (missed = 8), so the count catches a prescaler that cannot follow.
At the four locked corners the deck ran at 1900 MHz, the ceiling that the
VCO's current limit keeps, and at ff_cold also at the tune bench's own figure
there (1814 MHz).

## Results

The column Met judges pfd_hold, notch_attenuation, reach_580, reach_920,
vtoi_monotonic and the prescaler's count of 0 at both frequencies, and the
VCO's top frequency (the highest of f_b0_vdd_mhz to f_b3_vdd_mhz) against the
1.9 GHz that the current limit must hold. notch_null (24 to 26 MHz) is applied on
the two lf crossings only, whose R C product stays near typical. Elsewhere the
null moves with the passives as at the locked ss and ff corners, and is given
for reference.

| Block | Bench | Crossing | Figures | Met |
|---|---|---|---|---|
| pfd | pfdhold | ss_cold_hv | drift 0.33 mV | yes |
| pfd | pfdhold | ff_hot_lv | drift 0.65 mV | yes |
| pfd | pfdhold | ss_bcs_hot | drift 0.33 mV | yes |
| pfd | pfdhold | ss_bcs_cold | drift 0.24 mV | yes |
| pfd | pfdhold | ff_wcs_cold | drift 0.47 mV | yes |
| pfd | pfdhold | ff_wcs_hot | drift 0.65 mV | yes |
| lf | notch | ss_cold_hv | -22.2 dB at 25 MHz, null 20.87 MHz | yes |
| lf | notch | ff_hot_lv | -21.8 dB at 25 MHz, null 30.21 MHz | yes |
| lf | notch | ss_bcs_hot | -21.8 dB at 25 MHz, null 30.21 MHz | yes |
| lf | notch | ss_bcs_cold | -20.5 dB at 25 MHz, null 31.12 MHz | yes |
| lf | notch | ff_wcs_cold | -22.2 dB at 25 MHz, null 20.87 MHz | yes |
| lf | notch | ff_wcs_hot | -20.9 dB at 25 MHz, null 20.26 MHz | yes |
| lf | notch | lf_rwcs_cbcs, -40 C | -41.8 dB at 25 MHz, null 25.48 MHz | yes |
| lf | notch | lf_rwcs_cbcs, 27 C | -47.8 dB at 25 MHz, null 25.24 MHz | yes |
| lf | notch | lf_rwcs_cbcs, 125 C | -46.9 dB at 25 MHz, null 24.73 MHz | yes |
| lf | notch | lf_rbcs_cwcs, -40 C | -41.5 dB at 25 MHz, null 25.49 MHz | yes |
| lf | notch | lf_rbcs_cwcs, 27 C | -47.4 dB at 25 MHz, null 25.24 MHz | yes |
| lf | notch | lf_rbcs_cwcs, 125 C | -46.8 dB at 25 MHz, null 24.74 MHz | yes |
| vco | tune | ss_cold_hv | reach_580 150.9 MHz, reach_920 90.0 MHz, top 1371 MHz | yes |
| vco | tune | ff_hot_lv | reach_580 -40.1 MHz, reach_920 82.6 MHz, top 1589 MHz | **no**, reach_580 |
| vco | tune | ss_bcs_hot | reach_580 29.7 MHz, reach_920 101.2 MHz, top 1228 MHz | yes |
| vco | tune | ss_bcs_cold | reach_580 76.2 MHz, reach_920 79.7 MHz, top 1108 MHz | yes |
| vco | tune | ff_wcs_cold | reach_580 177.2 MHz, reach_920 167.5 MHz, top 1564 MHz | yes |
| vco | tune | ff_wcs_hot | reach_580 107.2 MHz, reach_920 230.2 MHz, top 1437 MHz | yes |
| vco | tune | ff_cold (locked) | reach_580 131.1 MHz, reach_920 125.1 MHz, top 1814 MHz | yes |
| vco | vtoi | ss_cold_hv | min gain 68.9 uA/V, 63.3 to 111.9 uA over 0.3 to 0.75 V | yes |
| vco | vtoi | ff_hot_lv | min gain 58.2 uA/V, 83.6 to 128.2 uA over 0.3 to 0.75 V | yes |
| vco | vtoi | ss_bcs_hot | min gain 39.9 uA/V, 78.8 to 115.2 uA over 0.3 to 0.75 V | yes |
| vco | vtoi | ss_bcs_cold | min gain 13.0 uA/V, 70.9 to 107.3 uA over 0.3 to 0.75 V | yes |
| vco | vtoi | ff_wcs_cold | min gain 77.4 uA/V, 62.6 to 113.3 uA over 0.3 to 0.75 V | yes |
| vco | vtoi | ff_wcs_hot | min gain 46.7 uA/V, 69.2 to 107.9 uA over 0.3 to 0.75 V | yes |
| presc | presctoggle | ss_cold_hv | missed 0 at 20 MHz, 0 at 1371 MHz, ck2 swings -0.05 to 1.38 V there | yes |
| presc | presctoggle | ff_hot_lv | missed 0 at 20 MHz, 0 at 1589 MHz, ck2 swings -0.03 to 1.11 V there | yes |
| presc | presctoggle | ss_bcs_hot | missed 0 at 20 MHz, 0 at 1228 MHz, ck2 swings -0.04 to 1.12 V there | yes |
| presc | presctoggle | ss_bcs_cold | missed 0 at 20 MHz, 0 at 1108 MHz, ck2 swings -0.06 to 1.15 V there | yes |
| presc | presctoggle | ff_wcs_cold | missed 0 at 20 MHz, 0 at 1564 MHz, ck2 swings -0.04 to 1.37 V there | yes |
| presc | presctoggle | ff_wcs_hot | missed 0 at 20 MHz, 0 at 1437 MHz, ck2 swings -0.03 to 1.11 V there | yes |
| presc | presctoggle | tt (locked) | missed 0 at 20 MHz, 0 at 1900 MHz, ck2 swings -0.04 to 1.25 V there | yes |
| presc | presctoggle | ss_hot (locked) | missed 0 at 20 MHz, 0 at 1900 MHz, ck2 swings -0.04 to 1.13 V there | yes |
| presc | presctoggle | ss_cold (locked) | missed 0 at 20 MHz, 0 at 1900 MHz, ck2 swings -0.06 to 1.15 V there | yes |
| presc | presctoggle | ff_cold (locked) | missed 0 at 20 MHz, 0 at 1900 MHz, ck2 swings -0.04 to 1.37 V there | yes |
| presc | presctoggle | ff_cold (locked) | missed 0 at 20 MHz, 0 at 1814 MHz, ck2 swings -0.04 to 1.37 V there | yes |

The PFD keeps its undriven node within 0.65 mV at every crossing, including ff,
125 C and 1.08 V, where the cell without keepers once set itself falsely (note
"PFD flip-flop node lifted by leakage"). The pump was not run. The loop filter
attenuates 25 MHz by at least 20.5 dB at every crossing. With the resistors and
capacitors at opposite corners the two errors cancel in R C, so the null stays
within 24.73 to 25.49 MHz over -40 to 125 C and the attenuation within -41.5 to
-47.8 dB. The highest VCO frequency of any crossing is 1589 MHz (ff_hot_lv), below 1.9 GHz.
The V-to-I's smallest gain is 13.0 uA/V at ss_bcs_cold, where it nears its
current limit at 0.75 V (107.3 uA against 108.6 uA at vdd); the locked ss_cold
gives 7.0 uA/V on the same bench.

## Band 0 above 580 MHz at ff, 1.08 V, 125 C

At 0.3 V band 0 runs at 620 MHz and band 1 starts at 837 MHz, so no band
reaches down to 580 MHz (reach_580 is -40.1 MHz), and 600 MHz (N = 24) is out of
reach as well. The 920 MHz side holds with 82.6 MHz. The rest of the VCO works
there: the V-to-I rises monotonically, the top frequency is 1589 MHz and the
prescaler follows it.

The band capacitors lose most of their effect at 125 C and 1.08 V. Against
ff_cold, which has the same devices and passives, the starving current at 0.3 V
is only 5% higher (83.6 uA against 79.4 uA) and band 3, which
switches no capacitor, runs 12% faster at 0.3 V (1181 against 1059 MHz), but
band 0 runs 38% faster (620 against 449 MHz). At 0.75 V the period that the
stage 2 to 4 capacitors add (band 1 over band 3) falls from 0.36 ns at ff_cold to
0.13 ns here. The wcs passives show the same: from ff_wcs_cold to ff_wcs_hot
band 3 at 0.75 V stays near 1.4 GHz (1422 and 1400 MHz), while band 1 rises from
808 to 1173 MHz and the added period falls from 0.53 ns to 0.14 ns. The reading
is that the 6.6 um NMOS band switches, with their gates at vdd, have little
overdrive at 1.08 V and lower mobility at 125 C, so their on-resistance
approaches the stage delay and the capacitors behind them follow the ring nodes
only in part. The bcs passives add to it: the bcs resistors raise the starving
current (69.2 uA at ff_wcs_hot, 83.6 uA here) and the bcs capacitors are
smaller, so band 0 starts at 473 MHz at ff_wcs_hot and at 620 MHz here. No locked
corner has fast devices, bcs passives, 1.08 V and 125 C together.

The fix proposed is wider band switches, so that their on-resistance times the
band capacitance stays well below the stage delay at 125 C and 1.08 V, starting
with those of stages 2 to 4 (xmsw2 to xmsw4), which serve bands 0 and 1. Band 0
must come down by about 10% at this crossing, to about 560 MHz, to keep the 20
MHz margin that reach_580 holds below 600 MHz. Every width added puts drain
junction on a ring node and slows band 3 (note "Band capacitor switches"), which
carries 920 MHz at ss_bcs_cold. Larger capacitors behind the present switches
would help less, because the switches' time constant grows with them. The
change must be judged on the tune bench at the locked corners and at this
crossing, and the band rule and the loop bench rerun, because the band gains
move.

## Charge pump

The source-switched pump was run at the six crossings after it landed, with
the cp and replica benches and no mismatch samples (`signoff sim
/tmp/cross/crossings.toml cp replica -j 1 --samples 0 --corner CROSSING`, the
scratch configuration above without the prescaler deck).

| Crossing | Systematic mismatch | Source margin | Flatness | cp_headroom | Replica margin |
|---|---|---|---|---|---|
| ss_cold_hv | 0.08% | 60.1 mV | 0.37% | 28.1 mV | 72.1 deg |
| ff_hot_lv | 6.91% | 70.8 mV | 1.56% | -123.8 mV | 67.3 deg |
| ss_bcs_hot | 0.63% | 71.9 mV | 1.57% | -121.7 mV | 66.3 deg |
| ss_bcs_cold | 0.16% | 57.7 mV | 0.62% | 12.9 mV | 67.8 deg |
| ff_wcs_cold | 0.11% | 62.0 mV | 0.20% | 23.9 mV | 72.7 deg |
| ff_wcs_hot | 6.91% | 70.8 mV | 1.56% | -123.8 mV | 70.7 deg |

Fast devices at 1.08 V and 125 C left the up current 4.2% under the down
current at 0.3 V and 6.9% under it at 0.75 V (32.7 uA against 34.8 uA at
0.525 V), with either set of passives, against cp_systematic's 1%. The cause
was the preset sink's leakage on hold, which the testbench reads as up current
lost and down current gained. A switch under the sink and a mirror that
balances the replica amplifier's pairs bring the crossing to 0.25% with bcs
passives and 0.19% with wcs (design note "Pump balance at fast, hot,
low-supply corners"), and cp_systematic_crossed holds the case at 1%.
cp_headroom misses at the hot crossings as it does at ss_hot.

## Wider band 1 switches

xmsw2 to xmsw4 are now 9.9 um (note "V-to-I noise and the band switches"). At
ff, 1.08 V and 125 C band 0 starts at 546.8 MHz and reach_580 is 33.2 MHz,
reach_920 150.0 MHz (`signoff sim signoff/krespur.toml tune --corner ff_cold
--at vdd=1.08 --at temp=125 --out build/sim_tune_cross_l`, schematic), and
reach_580_crossed holds the case.

## VCO after the V-to-I redesign

The tune and vtoi benches ran again at the six crossings with the quieter
V-to-I and the 9.9 um band switches (commit 168cde4, `signoff sim
/tmp/cross/crossings.toml BENCH -j 1 --corner CROSSING`, schematic). Every
row holds. At ff_wcs_cold band 0 at 0.3 V runs below the 296 MHz that the tune
bench's 62 ns window can count, so the bench printed no reach figure there;
the reach figures in the table come from its printed band table (band 1 from
357.9 to 674.3 MHz, band 2 from 591.0 to 1030.1 MHz). Every top frequency lies
below the one at which the prescaler was run at that crossing above.

| Crossing | reach_580 | reach_920 | Top | vtoi smallest gain | V-to-I current, 0.3 to 0.75 V |
|---|---|---|---|---|---|
| ss_cold_hv | 76.8 MHz | 85.1 MHz | 1315 MHz | 132.6 uA/V | 150.3 to 242.7 uA |
| ff_hot_lv | 42.1 MHz | 118.4 MHz | 1522 MHz | 108.3 uA/V | 159.5 to 242.0 uA |
| ss_bcs_hot | 52.2 MHz | 67.7 MHz | 1172 MHz | 73.6 uA/V | 151.4 to 218.6 uA |
| ss_bcs_cold | 93.2 MHz | 115.0 MHz | 1055 MHz | 25.2 uA/V | 157.7 to 226.3 uA |
| ff_wcs_cold | 94.3 MHz (table) | 110.1 MHz (table) | 1492 MHz | 148.4 uA/V | 147.2 to 243.8 uA |
| ff_wcs_hot | 90.3 MHz | 144.5 MHz | 1377 MHz | 87.9 uA/V | 134.5 to 207.0 uA |

## Drawn blocks on their extractions

The detector, the pump and the loop filter are now drawn, and
signoff/krespur.toml simulates them from their folded extractions. The pump's
down cascodes (xref_cas, xdn_cas, xrep_dn_cas) are 40/0.5 um in four fingers.
Each drawn block's shortest bench was run again at every crossing that applies
to it, at commit 4cb6ab3, outside CI and on the extracted netlists. The scratch
configuration is the one above without the prescaler deck. Every run had its
own folder under build/, one ngspice thread and no time limit:

    signoff sim /tmp/cross/crossings.toml cp -j 1 --samples 0 --corner CROSSING --out build/sim_xd_cp_CROSSING
    signoff sim /tmp/cross/crossings.toml replica -j 1 --corner CROSSING --out build/sim_xd_replica_CROSSING
    signoff sim /tmp/cross/crossings.toml pfdhold -j 1 --corner CROSSING --out build/sim_xd_pfdhold_CROSSING
    signoff sim /tmp/cross/crossings.toml notch -j 1 --corner CROSSING --out build/sim_xd_notch_CROSSING
    signoff sim /tmp/cross/crossings.toml notch -j 1 --corner lf_rwcs_cbcs --at temp=-40,27,125 --out build/sim_xd_notch_lf_rwcs_cbcs
    signoff sim /tmp/cross/crossings.toml notch -j 1 --corner lf_rbcs_cwcs --at temp=-40,27,125 --out build/sim_xd_notch_lf_rbcs_cwcs
    signoff sim /tmp/cross/crossings.toml pumpgain -j 1 --samples 0 --corner CROSSING --out build/sim_xd_pumpgain_CROSSING
    signoff sim signoff/krespur.toml cp -j 1 --samples 0 --corner ff_cold --at vdd=1.08 --at temp=125 --out build/sim_xd_cp_ff_cold_lv_hot

cp, replica, pfdhold and notch ran at the six crossings of transistors and
passives, and notch also at the two lf crossings. pumpgain ran only at
ss_cold_hv and ff_hot_lv, the crossings nearest ss_cold and ff_cold, at which
its rows are judged. notch ran with the 30 fixed-seed mismatch samples of
notch_attenuation, and cp without samples. The replica bench opens the loop in
cp_core, which has no layout of its own, so its loop is the schematic of
cp_core with the extracted filter.

The limits applied are those of pfd_hold, notch_attenuation (every sample),
cp_systematic, cp_source_margin, cp_flat, cp_headroom, replica_stability,
pump_gain_slope, pump_dead_zone and pump_q0. notch_null is applied on the two
lf crossings only, as above. cp_mismatch was not judged. With `--corner`,
signoff also ran the cp bench at cp_systematic_crossed's own 1.08 V and 125 C
at each crossing. Those runs repeat ss_hot and the hot crossings and are left
out of the tables.

### Pump

| Crossing | cp_systematic | cp_source_margin | cp_flat | cp_headroom | Up and down at 0.525 V | Replica margin | Met |
|---|---|---|---|---|---|---|---|
| ss_cold_hv | 0.10% | 56.2 mV | 0.30% | 38.2 mV | 30.94 and 30.95 uA | 77.1 deg | yes |
| ff_hot_lv | 0.30% | 64.3 mV | 1.50% | -120.3 mV | 33.48 and 33.40 uA | 68.8 deg | **no**, cp_headroom |
| ss_bcs_hot | 0.53% | 53.8 mV | 1.68% | -116.6 mV | 31.41 and 31.25 uA | 68.2 deg | **no**, cp_headroom |
| ss_bcs_cold | 0.30% | 51.1 mV | 0.52% | 39.8 mV | 30.48 and 30.50 uA | 72.3 deg | yes |
| ff_wcs_cold | 0.01% | 59.9 mV | 0.19% | 31.8 mV | 31.47 and 31.47 uA | 77.6 deg | yes |
| ff_wcs_hot | 0.14% | 64.3 mV | 1.51% | -120.3 mV | 33.65 and 33.61 uA | 73.1 deg | **no**, cp_headroom |

The run on the project's configuration at ff_cold with 1.08 V and 125 C gave
the figures of ff_hot_lv, and cp_systematic_crossed holds there with 0.30%.

cp_headroom misses at the three hot crossings with 1.08 V, as it does at
ss_hot. The cascodes leave saturation within the 0.3 to 0.75 V range. At
ff_hot_lv the up cascode falls 101.4 mV and the down cascode 120.3 mV short of
Vdsat, and at ss_bcs_hot 87.2 mV and 116.6 mV. The sources keep 53.8 to 79.3 mV of margin, so
the output current moves by at most 1.68% for out +-40 mV. The row is open at
ss_hot for the same reason (pending, cp_headroom).

### Pump gain

| Crossing | pump_gain_slope | pump_dead_zone | Charge at 0 ps (pump_q0) | Charge at -300 and +300 ps | vbp and vbn excursion | Met |
|---|---|---|---|---|---|---|
| ss_cold_hv | 13.7% | 0 | -3.58 fC | -12.74 and 6.10 fC | 2.9 and 7.3 mV | yes |
| ff_hot_lv | 26.9% | 0 | 1.24 fC | -8.71 and 11.67 fC | 4.3 and 10.1 mV | **no**, pump_gain_slope |
| ff_hot_lv, schematic | 16.7% | 0 | 1.87 fC | -8.09 and 11.94 fC | 5.1 and 11.7 mV | **no**, pump_gain_slope |

The bench takes the local slope of the charge per period over +-30 ps and
compares it with 30 uA. At ff_hot_lv the slope is 31.4 to 34.2 uA for negative
offsets (33.2 uA on average, the pump's dc current there) and rises to 38.1 uA
at +140 ps on the up side (35.4 uA on average over positive offsets). Two
causes add. The pump runs 11% above 30 uA at this crossing (below), and the up
path gains charge as its pulse lengthens, as pending records at ss_cold on the
extraction. Against the crossing's own 33.4 uA the worst slope is 13.8% high.
The same bench on the schematic (`--schematic`, folder
build/sim_xd_pumpgain_ff_hot_lv_schematic) misses the row as well, with 16.7%.
There the slope averages 32.9 uA for negative offsets and peaks at 35.0 uA at
+210 ps, so the reference's excess fails the row on its own at this crossing,
and the extraction adds about 3 uA to the up side's peak.
At ss_cold_hv the slope averages 30.8 uA for negative offsets and peaks at
34.1 uA at +170 ps.

These runs are from before the pump's up and down control spines were drawn
apart (design note "Pump gain slope on the extracted pump"). After that change
the same crossing (`signoff sim signoff/krespur.toml pumpgain --corner ff_cold
--at vdd=1.08 --at temp=125`, extracted pfd, cp and lf) gives 19.4% with no
flat step and 1.56 fC at zero offset, so the reference's excess still fails
the row there. The case is kept as the project row pump_gain_slope_crossed,
listed in signoff/pending.

### Pump reference at ff, 1.08 V and 125 C

The operating points below come from a scratch deck outside the project
(build/xd_cp_refop): the cp bench's circuit and corner header with the
extracted pump and filter, and an operating point at out = 0.525 V with up on
and then with down on. At tt, ff_cold and ff_hot_lv the schematic gave the
same values to four digits, because the extraction adds only capacitance. The column "24 um, schematic"
holds the figures recorded for the earlier down cascodes (design note "Pump
balance at fast, hot, low-supply corners").

| Quantity | tt | ff_cold | ff_hot_lv | 24 um, schematic, ff_hot_lv |
|---|---|---|---|---|
| vbn | 277.0 mV | 274.4 mV | 175.3 mV | 169 mV |
| xref_cas Vds against Vdsat | 73.8 against 123.2 mV | 107.8 against 99.2 mV | 13.2 against 206.5 mV | 18 mV |
| xref_src Vds against Vdsat | 199.4 against 129.0 mV | 163.5 against 104.7 mV | 156.8 against 168.0 mV | 146 against 168 mV |
| Reference branch (xref_src) | 30.76 uA | 31.20 uA | 30.83 uA | |
| Pump source (xdn_src, down on) | 31.11 uA | 31.47 uA | 33.73 uA | 33.7 uA |
| Output, up and down | 31.09 and 31.08 uA | 31.46 and 31.47 uA | 33.48 and 33.40 uA | |
| Up clamp sink (xclamp_up_sink) | 32.35 uA | 36.27 uA | 31.22 uA | 32 uA |
| Replica amplifier tail (xamp_ntail) | 9.78 uA | 10.07 uA | 11.42 uA | 12 to 14 uA |

The down reference still leaves saturation at this crossing. The gate of xref_cas
at 0.472 V holds ndref at 0.162 V, only 13 mV below vbn, so xref_src has 11 mV
less than its Vdsat (22 mV less with the 24 um cascodes). The reference branch
carries 30.8 uA, as at tt, but the pump's sources, with 114 mV of margin at the
same gate voltage, carry 9.4% more than it, against 1.1% at tt and 0.9% at
ff_cold. The pump current is unchanged from the 24 um cascodes. The wcs
passives (ff_wcs_hot) give the same reference, with the output at 33.65 and
33.61 uA.

The up clamp's sink, drawn as 20 uA, carries 31 to 36 uA at every corner in the
table, with its drain at 0.88 to 1.10 V against 0.16 to 0.20 V on xref_src. Its
excess over 20 uA is therefore not an effect of this crossing, and it was not
analysed further.

### Detector

| Crossing | hold_drift_mv | Met |
|---|---|---|
| ss_cold_hv | 6.80 mV | yes |
| ff_hot_lv | 7.02 mV | yes |
| ss_bcs_hot | 5.98 mV | yes |
| ss_bcs_cold | 5.25 mV | yes |
| ff_wcs_cold | 7.74 mV | yes |
| ff_wcs_hot | 7.02 mV | yes |

The detector holds no passive device, so the crossings that differ from a
locked corner only in their passives repeat its figure (ss_bcs_hot gives that
of ss_hot, ss_bcs_cold that of ss_cold, ff_wcs_cold that of ff_cold). The
extracted cell shows a coupling step of 5 to 8 mV on x through the hold, where
the schematic gave 0.24 to 0.65 mV at the same crossings (Results, above). The
design note "PFD layout" (section Sign-off) finds the same step at the locked
corners.

### Loop filter

| Crossing | fref_db, typical | fref_db, worst of 30 | Null | Met |
|---|---|---|---|---|
| ss_cold_hv | -22.04 dB | -21.93 dB | 20.77 MHz | yes |
| ff_hot_lv | -22.15 dB | -22.13 dB | 30.03 MHz | yes |
| ss_bcs_hot | -22.15 dB | -22.13 dB | 30.03 MHz | yes |
| ss_bcs_cold | -20.83 dB | -20.81 dB | 30.93 MHz | yes |
| ff_wcs_cold | -22.04 dB | -21.93 dB | 20.77 MHz | yes |
| ff_wcs_hot | -20.76 dB | -20.67 dB | 20.16 MHz | yes |
| lf_rwcs_cbcs, -40 C | -45.08 dB | -44.75 dB | 25.33 MHz | yes |
| lf_rwcs_cbcs, 27 C | -55.54 dB | -54.50 dB | 25.09 MHz | yes |
| lf_rwcs_cbcs, 125 C | -43.08 dB | -41.96 dB | 24.59 MHz | yes |
| lf_rbcs_cwcs, -40 C | -44.12 dB | -43.81 dB | 25.36 MHz | yes |
| lf_rbcs_cwcs, 27 C | -53.31 dB | -52.45 dB | 25.12 MHz | yes |
| lf_rbcs_cwcs, 125 C | -43.52 dB | -42.31 dB | 24.62 MHz | yes |

The filter attenuates 25 MHz by at least 20.67 dB at every crossing and every
sample. Its figures depend only on the passives and the temperature, so
crossings with the same passives and temperature give the same figures. On the
two lf crossings the null lies within 24.59 to 25.36 MHz, about 0.6% below the
schematic's figures above, close to the 0.5% that the wiring on mr and mc
gives at tt (design note "Loop filter layout").

### Not run

The VCO and the prescaler are not drawn, so tune, vtoi and the prescaler deck
were not run again. cp_mismatch's 30 samples were not run at any crossing.
pumpgain ran only at ss_cold_hv and ff_hot_lv. The loop, model and coupling
benches and the relock cases were not run at any crossing.
