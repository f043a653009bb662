# Charge pump layout

The charge pump `cp` is drawn by krespur/layout/cp.py on the kit's nmos,
pmos, rppd, cmim, ptap1, ntap1 and via_stack PCells (`make layout`, or
`python3 tools/draw.py --out build/layout cp`). The cell is 202.45 um wide
and 82.40 um tall (16,682 um2). The transistors and resistors stand in seven
rows on the left, 93 um wide, and the four MIM capacitors in two columns on
the right.

## Floorplan

Every transistor finger is a single-finger PCell in a column of its own, with
three Metal2 slots as in the PFD: the gate, contacted on poly 0.5 um below the
active, and the two source and drain strips. A strip on the row's rail runs
down to the rail on Metal1. Every other terminal goes up to Metal2 and along a
vertical stub to a horizontal Metal3 track laid over its own row, the tracks
being packed from the left edge. A vertical Metal4 spine joins the tracks of a
net that has terminals in more than one row, and carries each port to its
edge. The rppd resistors are turned to lie along their row and are reached at
their ends in the same way.

| Row (from the bottom) | Rail | Devices |
|---|---|---|
| 0 | vss | xrtop, xrclamp_up |
| 1 | vss | xrbot, xrz |
| 2 | vss | preset NMOS: xpre_sink with xpre_da, xpre_db, xpre_mirror, their off switches, xpre_sink_sw, xdiv_sw, xpre_n |
| 3 | vss | amplifier NMOS: xamp_n1, xamp_n2, xamp_ntail, xamp_fold1, xamp_fold2, xamp_load2, with xncas, xpcas_sink, xclamp_up_sink, xdischarge, xvbn_off, xen_n and xrclamp_dn |
| 4 | vdd | ibias mirror, amplifier PMOS, xpcas, xvbp_off, xen_p and the preset PMOS |
| 5 | vss | down switches and clamps, xref_sw, xrep_dn_sw, down mirror, down cascodes |
| 6 | vdd | up switches and clamps, xrep_up_sw, up mirror, up cascodes |

Every row has a 1.2 um Metal1 rail below it. ptap1 cells stand on every vss
rail and 1 um square ntap1 cells on every vdd rail, and each PMOS row shares
one NWell with its rail. The rails run the full width of the cell and are
joined by two Metal2 straps at the left edge (vss at x = 0.4 to 1.4 um, vdd at
x = 1.8 to 2.8 um). A terminal on the other supply, such as the drains of
xup_dummy on vss or the gates of xref_sw and xrep_dn_sw on vdd, reaches its
strap on a Metal3 track.

The capacitors stand in two columns: xcvbp with xcclamp_up above it, and xcc
with xcclamp_dn above it. The bottom plate of each is extended on Metal5 into
a strip along its left side, and the top plate on TopMetal1 into a strip
further left. Each strip drops through a via stack to the Metal3 track of its
net in the row beside it. The Metal3 tracks to the right-hand column pass
under or between the capacitors of the left-hand column, whose bottom plates
are both on vdd.

## Ports

| Port | Layer | Edge | Position (um) |
|---|---|---|---|
| en | Metal4 | top | x = 4.5 |
| upb | Metal4 | top | x = 5.7 |
| up | Metal4 | top | x = 6.3 |
| dnb | Metal4 | top | x = 9.3 |
| dn | Metal4 | top | x = 9.9 |
| preset | Metal4 | top | x = 58.5 |
| hold | Metal4 | bottom | x = 44.7 |
| out | Metal4 | bottom | x = 71.7 |
| ibias | Metal4 | left | y = 35.8 to 36.4 |
| vss | Metal1 | left and right | rail of row 0, y = 0 to 1.2 |
| vdd | Metal1 | left and right | rail of row 4, y = 35.7 to 36.9 |

The cell spans x = 0 to 202.45 um and y = -1.0 to 81.4 um. The top pins are
0.2 um wide and 0.5 um long at y = 80.9 to 81.4, the bottom pins at y = -1.0
to -0.5. Every other rail also reaches both edges on Metal1.

## Matching

The mirrors are drawn as common-centroid groups, each in one row with one
dummy finger at each end. A dummy finger has its gate, source and drain on the
row's rail, so LVS drops it as a shorted device. The order in each group is
found by a swap search from a mirrored round robin, which makes the centroids
of the first two devices of a group exact and, where the counts allow, those
of the others as well.

| Group | Fingers | Order between the end dummies |
|---|---|---|
| up mirror (vbp) | 7 + 7 + 7 of 10 um | R A D D R A A D R D R A A R D D R A A R D |
| up cascodes | 2 + 2 of 10 um | A R R A |
| down mirror (vbn) | 4 + 4 + 4 + 4 of 9 um | F A R D D R A F F A R D D R A F |
| down cascodes | 4 + 4 + 4 of 10 um | F A R R A F F A R R A F |
| ibias mirror | 2 + 3 + 2 + 1 + 1 of 8 um | B F C N T F F C B |
| amplifier PMOS pair | 2 + 2 of 10 um | 1 2 2 1 |
| amplifier NMOS pair | 1 + 1 of 10 um | 1 2 |
| preset pair | 2 + 2 of 10 um | a b b a |
| preset sink and diode | 20 of 2 um + 1 of 2 um | ten sink fingers, the diode, ten sink fingers |

In the up mirror A is xup_src, R xrep_up_src and D xup_dummy, and all three
centroids fall on the middle column. In the down mirror F is xref_src, A
xdn_src, R xrep_dn_src and D xdn_dummy, all centred. In the down cascodes F is
xref_cas. In the ibias mirror B is xbias, F xref, C xclamp_dn_feed, N
xncas_feed and T xamp_ptail, all at 8 um fingers. xbias, xref and xamp_ptail
are centred, xclamp_dn_feed lies half a column off the middle and xncas_feed
one column. The two NMOS inputs of the amplifier are 10 um each, which is one
finger, so they stand side by side between two dummies and their centroids are
one column (2.03 um) apart.

xpre_sink copies the threshold of its diode xpre_da, whose fingers are 2 um,
so it keeps 20 fingers of 2 um rather than four of 10 um. The diode stands in
the middle of the sink's fingers.

## Shielding

The switches and clamps of the up and down paths stand at the left end of rows
5 and 6, the mirrors in the middle and the cascodes at the right end. The
tracks of up, upb, dn, dnb and of the switched sources (sup, sud, sdn, sdd)
therefore stay left of the cascodes, and out leaves the cascodes on a spine at
x = 71.7 um with no switch-side track crossing under it. In rows 5 and 6 out
runs on the lowest track, over the Metal1 rail, and a vss track runs directly
above it from the strap to past its end. The spines of out and hold are kept
at least 3 um from the spines of the switch controls and switched sources.
hold stays in rows 2 to 4, which carry none of those nets.

The spines of the up controls (upb, up) and of the down controls (dnb, dn)
keep the same 3 um from each other, each complement beside its own control,
with en, enb and vrs between the two pairs. Side by side at 0.6 um pitch, in
the order dnb, up, upb, dn, they coupled 1.93 fF from up to dnb and 2.04 fF
from upb to dn, and the extracted pump gain slope error at ss_cold was 16.2%.
Drawn apart, the four couplings between the paths total 0.34 fF and the figure
is 10.7% (design note "Pump gain slope on the extracted pump").

In the extracted netlist out has no coupling capacitor to up, upb, dn, dnb,
sup, sud, sdn or sdd, and hold has none.
With the switches of each path at both ends of its row, as first drawn, out
carried 0.47 fF to these nets, the most to dnb (0.11 fF) and sdd (0.11 fF).

## Schematic changes

The estimated wire loads (cw_vbp, cw_vbn, cw_vbpcas, cw_vbncas, cw_out,
cw_sup, cw_sdn, cw_dpu, cw_ddn, cw_vclamp_up, cw_vclamp_dn, cw_rep, cw_hold)
were removed from cells/cp.spice, because LVS refuses ideal elements and the
extraction now gives the wiring. Every device keeps its total width and
length. The finger count follows the 10 um limit of the model (nmos_maxW and
pmos_maxW), with the fewest fingers that the limit allows:

| Device | Width | ng before | ng drawn |
|---|---|---|---|
| xbias | 16 um | 4 | 2 |
| xref | 24 um | 6 | 3 |
| xncas_feed | 8 um | 2 | 1 |
| xpcas_sink | 12 um | 1 | 2 |
| xref_src, xdn_src, xrep_dn_src, xdn_dummy | 36 um | 3 | 4 |
| xref_cas, xdn_cas, xrep_dn_cas | 24 um, now 40 um | 1 | 4 |
| xclamp_up_sink | 24 um | 2 | 3 |
| xclamp_dn_feed | 16 um | 4 | 2 |
| xup_sw, xup_dummy_sw, xrep_up_sw | 10 um | 2 | 1 |
| xup_src, xrep_up_src, xup_dummy | 70 um | 14 | 7 |
| xup_cas, xrep_up_cas | 20 um | 4 | 2 |
| xamp_ntail | 12 um | 1 | 2 |
| xamp_diode | 15 um | 3 | 2 |
| xamp_ptail | 8 um | 2 | 1 |
| xamp_p1, xamp_p2, xpre_a, xpre_b | 20 um | 4 | 2 |
| xpre_tail | 12 um | 3 | 2 |
| xpre_source | 40 um | 8 | 4 |
| xpre_sink_sw | 10 um | 2 | 1 |

xpre_sink keeps ng = 20 (see Matching). Because every finger is drawn with its
own source and drain, the junction sizes of every transistor are now
as = ad = 0.34 um x w and ps = pd = 2 (w + 0.34 um x ng), which is what the
extraction gives for each finger. The ratio of xref to xbias is now 3 to 2
fingers.

## Extraction

`signoff extract signoff/cp.toml cp` gives 161 transistors (the schematic's
143 fingers and the 18 dummy fingers), four cap_cmim, five rppd with five ties
for their bodies, and 515 coupling capacitors with 958.5 fF of wiring in all.
Magic gives one dummy finger of each supply the source area of the whole
supply net (1268 um2 on vss, 562 um2 on vdd) and the other dummies none. Every
other device keeps its own junctions, and a dummy has all its terminals on one
net, so this moves no current. The nets with the most wiring, each summed over
its coupling capacitors in the folded extraction of `make layout folded`, are:

| Net | Wiring (fF) |
|---|---|
| vbp | 124.2 |
| vbn | 91.7 |
| rep | 80.0 |
| vbncas | 58.6 |
| vclamp_dn | 56.8 |
| hold | 51.5 |
| vclamp_up | 49.4 |
| vbpcas | 38.9 |
| sup | 30.7 |
| out | 26.6 |
| sdn | 22.1 |

vbp and rep carry the most, because their tracks run to the capacitor columns.
The estimated loads that the schematic held were 3 to 5 fF.

## Sign-off

signoff/cp.toml holds the four locked corners and one row, pump_q0, on the
project's pumpgain bench (benches/pumpgain.sp), with the limit and corners of
the same row in signoff/krespur.toml. The bench also instantiates pfd and lf,
which the configuration lists with their own layouts, so the row runs on all
three extractions (a cell listed with `layout = ""` makes signoff fail the
row). cp_core, the pump with its replica amplifier opened, has no layout of
its own and only supplies cp's schematic.

| Corner | pumpgain_q0_abs_fc | pumpgain_slope_error_pct | pumpgain_flat_steps |
|---|---|---|---|
| ss_cold | 7.20 fC | 11.1 | 0 |
| ff_cold | 2.00 fC | 10.1 | 0 |
| ss_hot | 0.297 fC | 14.3 | 0 |

These figures come from `signoff run signoff/cp.toml` with the up and down
control spines drawn apart (see Shielding), extracted pfd, cp and lf, and its
verdict was SIGNOFF PASS. The slope error and the flat steps belong to the rows
pump_gain_slope and pump_dead_zone of signoff/krespur.toml (at most 15% and 0,
at ss_cold and ff_cold). This configuration simulates Magic's extraction with
every finger as its own device, so its figures differ from those on the folded
extraction by up to 0.5%. With the spines side by side the same run gave
7.21 fC and 16.2% at ss_cold, 1.84 fC and 12.9% at ff_cold, and 0.040 fC and
20.5% at ss_hot, with the 40 um down cascodes (note "Pump source margin lost
to narrow cascode fingers"). The first drawing, with the 24 um cascodes, gave 6.49 fC and 14.0% at ss_cold with
pfd and lf from their schematics, and 7.44 fC and 17.5% with them extracted.

The rows of the cp bench (benches/cp.sp) read operating points through device
probes (@n.xcp.xcore.xup_src...), which Magic's renumbered extraction does not
have. signoff/krespur.toml therefore simulates the pump from its folded
extraction (design note "Core layout"), which keeps the schematic's instance
names.

## Not run

Antenna and density rules and a LEF were not run.
