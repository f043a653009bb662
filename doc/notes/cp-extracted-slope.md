# Pump gain slope on the extracted pump

With pfd, cp and lf simulated from their folded extractions, the pump-gain
testbench gave a slope error of 16.2% at ss_cold against the 15% of the row
pump_gain_slope, where the schematic gives 8.3% (`signoff sim
signoff/krespur.toml pumpgain --corner ss_cold --schematic`). The cause was
crosstalk between the pump's up and down switch controls in the pump's own
wiring. The four control spines now keep 3 um between the two paths, and the
extracted figure is 10.7% at ss_cold.

## Cause

In the testbench the reference has 1 ns edges, so at zero offset the down
pulse starts 0.29 ns before the up pulse at ss_cold (design note
"Source-switched pump with clamped nodes"). The edges at the switches therefore
coincide near +290 ps and zero charge falls near +230 ps. The local slope
stayed within 7% of 30 uA up to about +130 ps and rose to 34.9 uA at +260 ps,
the range in which the down edge leads the up edge by less than about 150 ps.
There the charge moves between the two paths. Integrated over a period, the
down cascode's drain current falls by less than 30 uA per step of offset, and
the up cascode's rises although its pulse keeps its width. Every figure in
this section is from ss_cold.

In cp the controls were drawn as Metal4 spines at 0.6 um pitch in the order
dnb, up, upb, dn, from the top edge down to rows 6 and 5. The extraction gave
1.93 fF between up and dnb and 2.04 fF between upb and dn, against 12 to
15 fF of wiring on each line in the detector and the pump together. A control
edge of one path that arrives within one edge time of the other path's edge
pushes that edge by an amount that depends on the offset, so the charge per
step departs from Icp where the edges come close. The extracted detector's
edges (110 to 130 ps from 20% to 80%, against 55 to 90 ps on the schematic)
widen that window.

The cause was found with private copies of the testbench under build/, on the
extracted pfd, cp and lf, which are not project testbenches. The drain
currents and edges above are from one of them that holds each offset for three
periods. The short deck runs offsets +100 to +300 ps in 10 ps
steps, two periods each, and computes the testbench's figure over them. Each
variant below takes wiring capacitors out of cp's extraction only.

| cp's extraction | Worst local slope error (%) |
|---|---|
| as extracted | 16.25 |
| no wiring capacitors | 9.49 |
| every coupling capacitor turned into capacitance to ground | 14.63 |
| no wiring on sup, sud, dpu, sdn, sdd, ddn | 16.04 |
| no wiring on vbpcas, vbncas | 16.13 |
| no wiring on vbp, vbn, rep, cz | 15.43 |
| no wiring on out, hold, vclamp_up, vclamp_dn | 15.87 |
| no wiring on up, upb, dn, dnb | 10.23 |
| wiring of up, upb, dn, dnb to ground | 10.55 |
| the four couplings between up or upb and dn or dnb to ground | 9.90 |

The up source node sup (29 fF of wiring) and its dummy's node sud were among
the first suspects, but taking their wiring out moved the figure by 0.2%. The
bias lines move by 2.7 mV (vbp) and 7.0 mV (vbn) on the extraction (the
testbench's excursions in sim_pg_base_ss_cold), and taking their wiring out
moved the figure by less than 1%. The same short deck on the mended layout
gives 10.49%.

The whole testbench, run from copies of its deck with the cells mixed, gave
the following at ss_cold:

| pfd | cp | lf | Slope error (%) |
|---|---|---|---|
| extracted | extracted | extracted | 16.23 |
| schematic | extracted | extracted | 12.27 |
| extracted | schematic | extracted | 9.41 |

With the schematic pump, the extracted detector and filter cost about 1%
against the schematic's 8.3%. With the extracted pump and filter, the
extracted detector costs 4%, because its slower edges hold the two paths'
edges in each other's window for longer.

## Fix

krespur/layout/cp.py keeps the spines of up and upb at least 3 um (the
clearance already kept between the noisy nets and out or hold) from those of
dn and dnb, and places each complement's spine beside its own control. The
spines are now at x = 5.7 um (upb), 6.3 um (up), 9.3 um (dnb) and 9.9 um (dn),
with en, enb and vrs, which are static while the loop runs, between the two
pairs. In the extraction (`make layout folded`) the four couplings between
the paths fell from 4.05 fF to 0.34 fF, of which 0.28 fF is up to dnb.

## Attempts

1. Spine clearance between the up and down controls, as above. pumpgain on
   the extracted pfd, cp and lf with `signoff sim signoff/krespur.toml pumpgain
   --corner CORNER` (folded extraction, folders sim_pg_fix1_CORNER under
   build/), and the same bench in `signoff run signoff/cp.toml`, which
   simulates Magic's extraction with every finger as its own device:

| Corner | Slope error (%), before | after, folded | after, cp.toml | pump_q0 (fC), before | after, folded | after, cp.toml | Flat steps, after |
|---|---|---|---|---|---|---|---|
| ss_cold | 16.23 | 10.65 | 11.11 | 7.27 | 7.21 | 7.20 | 0 |
| ff_cold | 12.9 | 10.03 | 10.13 | 1.84 | 2.22 | 2.00 | 0 |
| ss_hot | 20.5 | 14.62 | 14.31 | 0.040 | 0.195 | 0.297 | 0 |

The figures before at ss_cold are from the folded command (folder
sim_pg_base_ss_cold), and those at ff_cold and ss_hot from `signoff run
signoff/cp.toml` before the change (design note "Charge pump layout"). The
slope row is judged at ss_cold and ff_cold only.

The other rows of the pump, on the folded extraction with `signoff sim
signoff/krespur.toml cp --corner CORNER --samples 30`, and replica_stability
with `signoff sim signoff/krespur.toml replica` (cp_core, which has no layout,
so from its schematic):

| Row | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| cp_mismatch, worst of 30 (%) | 3.59 | 3.03 | 4.59 | 4.34 |
| cp_systematic (%) | 0.023 | 0.25 | 0.30 | 0.013 |
| cp_source_margin (mV) | 73.0 | 53.8 | 51.1 | 59.9 |
| cp_flat (%) | 0.61 | 1.68 | 0.52 | 0.19 |
| cp_headroom (mV) | -29.9 | -116.6 | 39.8 | 31.8 |
| replica_stability (deg) | 71.9 | 72.1 | 77.2 | 71.5 |

cp_systematic_crossed (ff at 1.08 V and 125 C) is 0.30%. Before the change
the `.ci/run` of commit 800e6fe on the extracted core gave 4.59% for
cp_mismatch, 0.30% for both systematic rows, 51.1 mV for the source margin,
1.68% for cp_flat and -116.6 mV for cp_headroom, each the worst of its
corners, so none of these worst figures moved. cp_headroom is still missed at
ss_hot and tt, as before.

## Not mended

The extracted detector's reset pulse is 4.25 ns at ss_cold against 2.58 ns on
its schematic (from the rising to the falling edge of up at half the supply, in
a short copy of the testbench at zero offset). The delay chain and rst carry
7 to 11 fF and 42 fF of wiring, which slows the chain of 1.05 um inverters. The
longer pulse keeps the dead-zone margin and is not the cause of the slope
error. With the schematic pump it gave 9.41% against the schematic's 8.3% (the
mixed runs above), so it is part of the 2.3% that still lies between the
extracted figure and the schematic's. Its effect on the loop's noise and spurs
has not been run.
