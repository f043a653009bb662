# Pump balance at fast, hot, low-supply corners

The source-switched pump holds its up current to its down current within 0.32%
at the four locked corners and the six crossings. Two parts of the pump were
changed for this, both outside the current paths themselves: the preset sink
that hangs on hold, and the replica amplifier that sets vbp.

## Cause

At ff, 1.08 V and 125 C the pump's own sources were balanced. With out at
0.525 V the up source carried 34.03 uA, the replica 34.02 uA and the down
source 33.98 uA, yet the cp testbench read 32.71 uA up and 34.78 uA down. The
difference was the preset sink xpre_sink. With its gate at 0 V its twenty
fingers, whose threshold falls to 0.135 V there, passed 1.11 uA from hold to
vss. That current reaches hold from out through the 7.5 kohm of the filter, so
the testbench takes it from the up current and adds it to the down current,
2.2 uA in all or 6.6% of Icp. It grows with hold through DIBL, which is why the
error ran from 4.2% at 0.3 V to 6.9% at 0.75 V. In a locked loop the same
current is drawn from the filter every period and must be made up by the pump.

At ss_hot the sink leaked 0.12 uA at 0.525 V, which had masked part of an error
of the opposite sign. With the sink held off, 0.3 V still showed +1.35% at
ff_hot_lv and +1.09% at ss_hot. The replica amplifier held rep 39 to 44 mV
above hold at ff_hot_lv (23 to 31 mV at tt). Its vbp diode takes about 8 uA,
while the two pairs at balance deliver half of the n tail through n2 and half
of the p tail through the fold mirror, 10 to 12 uA, so the pairs settle
unbalanced. At the hot corners the down cascode is in triode at 0.3 V (the
known cp_headroom miss), so the replica's down stack at 0.34 V passed about 1%
more than the pump's at 0.3 V, and vbp copied that into the up current.

## Changes

| Device | Size | Reason |
|---|---|---|
| xpre_sink_sw (new, gate preset) | 10/0.13 um, 2 fingers | stacked under the sink, whose source then rises to about 0.13 V while preset is low |
| xamp_mirror (new, gate dn1) | 4/0.5 um | sources 0.8 of n1's current into vbp |
| xcc | 37.5 um square, 2.1 pF (was 1.4 pF) | brings the replica loop's crossover back to where it was |

The stacked switch cuts the sink's leakage at ff_hot_lv from 1.11 uA to
0.03 uA. During preset the sink carries 80 to 150 uA, and the switch, deep in
triode at 15 uA/um (tables/gmid_nmos.csv gives 282 uA/um at 1.08 V in
saturation), drops 6 to 12 mV. The preset level rises by 1.6 to 6.3 mV and the
rise to 0.42 V is unchanged (280 ns at ss_cold, 138 ns at ff_cold), read from a
scratch transient of the pump and filter with preset high for 320 ns,
schematic, at ss_cold, ff_cold and ss_hot. That deck is not a project
testbench.

The mirror copies the n pair's sense side into vbp, which adds to the current
that the pairs deliver there, so they balance near the diode's 8 uA. It was
sized from tables/gmid_pmos.csv at the diode xamp_load1's density (about
1.2 uA/um at L 0.5 um, gm/ID 14), with 0.8 of its width. Below 0.3 V at ss_cold
the n pair is off and so is the mirror, and the p pair alone holds vbp as
before. A fixed current into vbp, or a wider vbp diode, would be drawn at every
common mode. A 2.5 uA source from the ibias mirror met 0.76% at ff_hot_lv but
left cp_flat at 5.6% at ss_cold, where the p tail could no longer supply it,
and 3.75 uA gave 7.4% for cp_systematic there. A 3 um mirror (0.6 of n1's
current) left 0.49% at ff_hot_lv.

The mirror also raises the amplifier's gain. With 1.4 pF the replica loop at
ff_cold crossed at 17.4 MHz with 60.2 deg, so the Miller capacitor was enlarged
until the crossover returned to its former 12.4 MHz (12.3 MHz before).
Lengthening the fold mirror to 4/2 um, tried first, moved the figure at
ff_hot_lv by only 0.03% and was left out.

## Results

Schematic. cp and replica with `--samples 0`, each crossing through a copy of
/tmp/cross/crossings.toml whose include points at this tree. The folders are
under build/.

| Corner | cp_systematic (%) | Source margin (mV) | Flatness (%) | cp_headroom (mV) | Replica margin (deg) | cp folder | replica folder |
|---|---|---|---|---|---|---|---|
| tt | 0.03 | 72.5 | 0.69 | -36.4 | 71.1 | sim_cp_F_tt | sim_rep_F_tt |
| ss_hot | 0.18 | 72.3 | 1.65 | -121.7 | 71.4 | sim_cp_F_ss_hot | sim_rep_F_ss_hot |
| ss_cold | 0.22 | 57.7 | 0.61 | 12.8 | 76.4 | sim_cp_F_ss_cold | sim_rep_F_ss_cold |
| ff_cold | 0.01 | 62.0 | 0.20 | 23.9 | 70.8 | sim_cp_F_ff_cold | sim_rep_F_ff_cold |
| ss_cold_hv | 0.09 | 60.1 | 0.36 | 28.1 | 76.6 | sim_cpx_F_ss_cold_hv | sim_repx_F_ss_cold_hv |
| ff_hot_lv | 0.25 | 70.8 | 1.49 | -123.7 | 68.2 | sim_cpx_F_ff_hot_lv | sim_repx_F_ff_hot_lv |
| ss_bcs_hot | 0.32 | 72.3 | 1.64 | -121.7 | 67.3 | sim_cpx_F_ss_bcs_hot | sim_repx_F_ss_bcs_hot |
| ss_bcs_cold | 0.23 | 57.7 | 0.61 | 12.8 | 70.9 | sim_cpx_F_ss_bcs_cold | sim_repx_F_ss_bcs_cold |
| ff_wcs_cold | 0.005 | 62.0 | 0.20 | 23.9 | 77.4 | sim_cpx_F_ff_wcs_cold | sim_repx_F_ff_wcs_cold |
| ff_wcs_hot | 0.19 | 70.8 | 1.49 | -123.7 | 72.8 | sim_cpx_F_ff_wcs_hot | sim_repx_F_ff_wcs_hot |

Before the change the same runs gave 0.16% (tt), 0.68% (ss_hot), 0.15%
(ss_cold), 0.10% (ff_cold) and 6.91% at both ff crossings (folders
sim_cp_base_* and sim_cpx_base_*). cp_headroom is unchanged and still misses at
tt, ss_hot and the hot crossings.

pumpgain, schematic, `signoff sim signoff/krespur.toml pumpgain --corner CORNER
--samples 0`, at the three corners of pump_q0. The figures before the change
are those of the design note "Source-switched pump with clamped nodes".

| Corner | pump_q0 (fC) | Before (fC) | Slope error (%) | Flat steps | vbp / vbn excursion (mV) | Folder |
|---|---|---|---|---|---|---|
| ss_cold | -7.28 | -7.2 | 8.49 | 0 | 3.6 / 8.0 | sim_pg_F_ss_cold |
| ff_cold | -2.42 | -2.4 | 9.53 | 0 | 4.8 / 9.1 | sim_pg_F_ff_cold |
| ss_hot | -1.96 | -1.7 | 13.9 | 0 | 4.2 / 11.7 | sim_pg_F_ss_hot |

cp_mismatch, schematic, `signoff sim signoff/krespur.toml cp --corner CORNER
--samples 30`:

| Corner | Worst of 30 (%) | Before (%) | Folder |
|---|---|---|---|
| ss_cold | 4.59 (sample 5) | 4.49 | sim_cp_F30_ss_cold |
| tt | 3.60 (sample 5) | 3.51 | sim_cp_F30_tt |

The worst sample rose by about 0.1% at both corners. The likely source is the
random mismatch of the new mirror against xamp_load1, which adds to the
amplifier's offset.

## Not run

The loop and model benches were not run, so the lock time, the spurs and the
pump's noise with the new preset sink and amplifier are not known. pumpgain was
run only at its three corners, not at the crossings, and cp_mismatch only at
ss_cold and tt, not at ss_hot, ff_cold or any crossing. The preset was checked
only in the scratch transient named above. No layout exists, so every figure
here comes from the schematic.

## Open point

At ff and 125 C the down reference leaves saturation. With vbn, the sources'
gate voltage, at only 0.169 V, xref_cas has 18 mV across it and xref_src
0.146 V against a Vdsat of 0.168 V. Every mirror of vbn then runs above its
ratio, the pump's sources at 33.7 uA instead of 30 uA (ff_hot_lv), the n tail
of the replica amplifier at 12 to 14 uA and the up clamp sink at 32 uA. The up
and down currents still match, so cp_systematic does not see it, but it adds to
the pump's gain spread.
