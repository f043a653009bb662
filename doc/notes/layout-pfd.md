# PFD layout

The phase-frequency detector is drawn by krespur/layout/pfd.py on the kit's
nmos, pmos, ptap1, ntap1 and via_stack PCells (`make layout`, or
`python3 tools/draw.py --out build/layout pfd`). The cell is 77.89 um wide
and 18.80 um tall (1464.3 um2).

## Floorplan

The devices stand in one NMOS row and one PMOS row that share a Metal1 vss
rail below and a Metal1 vdd rail above. Thirteen ptap1 cells sit on the vss
rail and thirteen ntap1 cells (1 um square) on the vdd rail, inside one NWell
that covers the PMOS row and the rail. The groups are placed left to right as
follows, and the right half is the left half mirrored about the centre.

| Group | Cell | Devices | Placed |
|---|---|---|---|
| reference input | pfd_in | xrin1, xrin2 | as drawn |
| up flip-flop | pfd_ff | xfu | as drawn |
| up outputs | pfd_out | xuo1 to xuo3, xutg, xuk1, xuk2 | as drawn |
| reset gate, delay chain, enable and preset | pfd_reset | xrs, xdl0 to xdl3, xpre, xren | centre |
| down outputs | pfd_out | xdo1 to xdo3, xdtg, xdk1, xdk2 | mirrored |
| down flip-flop | pfd_ff | xfd | mirrored |
| feedback input | pfd_in | xfin1, xfin2 | mirrored |

Inside pfd_reset the reset NAND sits at the centre, with xrs_n1 and xrs_p0
(gates on qu) mirrored against xrs_n0 and xrs_p1 (gates on qd). The enable and
preset devices are on the left of it and the delay chain on the right.

Every device has its own column with three Metal2 slots 0.55 um apart: the
gate, contacted on poly 0.5 um beyond the active edge on the rail side, and
the two source and drain strips. A strip on the row's rail is joined to the
rail on Metal1. NMOS terminals drop through the vss rail into a channel of
horizontal Metal3 tracks below the cell, and PMOS terminals rise through the
vdd rail into a channel above. A vertical Metal4 spine joins the two channels
for every net that has terminals in both. The two transmission gates have a
gate on a rail, which is reached through a via stack on the opposite rail in
the same group.

## Ports

| Side | Ports | Layer |
|---|---|---|
| top edge, towards the pump | up, upb, dn, dnb | Metal4 |
| bottom edge | ref_in, fb, en, preset, refb | Metal4 |
| left end of the rails | vss, vdd | Metal1 |

## Matching

The device cells are shared, so the two flip-flops, the two input stages and
the two output stages are drawn identically. The routing is mirrored as well:
every net of the left half is paired with its image on the right, the pair
gets spines at mirrored places and shares one track. fbb is not a port, but
its spine runs to the bottom edge like that of refb, so the two carry the same
wire. The flip-flop outputs qu and qd cross the reset group, whose halves
differ, so they run on the outermost track of each channel with an empty track
between them and the other nets.

Total capacitance of paired nets in the extracted netlist
(`signoff extract signoff/pfd.toml pfd`, summed over every coupling
capacitor of the net):

| Net | fF | Net | fF |
|---|---|---|---|
| up | 8.78 | dn | 8.82 |
| upb | 6.77 | dnb | 6.76 |
| refb | 8.40 | fbb | 8.40 |
| ref_i | 3.56 | fb_i | 3.56 |
| qu | 15.64 | qd | 15.86 |
| xfu_x | 9.31 | xfd_x | 9.31 |
| xfu_qb | 10.12 | xfd_qb | 10.12 |

Before qu and qd were moved to the outer tracks they carried 20.26 fF and
23.06 fF, the difference being coupling to the delay chain's nodes.

## Extraction

The extracted netlist holds 78 transistors (the 52 of pfd and twice the 13 of
pfd_ff) and 227 coupling capacitors, 190.4 fF of wiring in all. The
schematic's estimated wire loads (cw_*) were removed from cells/pfd.spice,
because LVS refuses ideal elements and the extraction now gives the wiring.
Every device keeps its size, and the schematic's junction areas and
perimeters agree with the drawing, so they were left unchanged.

## Sign-off

signoff/pfd.toml holds the four locked corners and one row, pfd_hold, on the
project's pfdhold bench (benches/pfdhold.sp, unchanged). The row limits the
rise of the down flip-flop's node x to 50 mV over 3 us of fb held high after a
reset. x must stay well under the threshold of the set path's NMOS (xn3), which
would otherwise pull qb down and raise dn with no fb edge. The bench probes
v(xpfd.xfd.x), which signoff maps to xfd_x in the extracted netlist, so no
label was needed.

`signoff run signoff/pfd.toml` passed DRC, LVS, pex and spec on the extracted
layout:

| Corner | hold_drift_mv |
|---|---|
| tt | 6.71 |
| ss_hot | 5.98 |
| ss_cold | 5.25 |
| ff_cold | 7.74 |

The same bench on the schematic (`signoff sim signoff/pfd.toml pfdhold
--corner tt --schematic`, without the cw_* loads) gave 0.46 mV. On the
extracted netlist at tt the highest x over 30 to 300 ns was 6.64 mV and over
2.7 to 3.0 us 6.69 mV, so the figure is a coupling step of the same size
through the hold and not a drift. The largest couplings of xfd_x are to rst
(2.66 fF) and xfd_qb (1.89 fF).

## Not run

The loop bench, mismatch samples, antenna and density rules and a LEF were not
run. The reset pulse width, which the delay chain sets, was not measured on the
extracted layout.
