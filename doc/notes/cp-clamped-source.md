# Source-switched pump with clamped nodes

The pump is source-switched again. Each switch sits between its rail and the
source of its current-setting device, and the cascode stands between that
device and out, so the switch's charge does not reach the loop filter. While a
switch is off, a second small switch clamps the source node to a fixed level
about 0.25 V from the rail. The level is a mirror current through rppd: 20 uA
from the vbn mirror through 26 um of rppd for the up side, 20 uA from the
ibias mirror through 44 um for the down side, each with 1 pF of cap_cmim to
take the charge of the switched node as it lands. At these levels the off
source passes at most 0.35% of Icp, and its cascode stays biased.

Each side has an antiphase dummy: a copy of the source device on the same bias
line, with its own switch and clamp driven from the complementary input, so
the channel charge on vbp and vbn stays constant through every edge. The
dummies draw Icp a side (60 uA in all), where tens of pF on each bias line
would have moved the replica loop's dominant pole.
The drains of the up sources still couple into vbp through their overlap, so
vbp also carries 4 pF of cap_cmim to vdd, and the replica loop's Miller
capacitor went from 1 pF to 1.4 pF to keep its phase margin.

| Device | Size | Reason |
|---|---|---|
| up source | 70/0.5 um, 14 fingers | Vdsat 0.13 V at tt, 35 um2 for matching |
| down source | 36/1 um, 3 fingers | Vdsat 0.13 V at tt, 36 um2 for matching |
| up cascode | 20/0.25 um, 4 fingers | wide-swing bias from a 2/1 um diode |
| down cascode | 24/0.5 um | wide-swing bias from a 1.6/2 um diode |
| switches | 10 um (up), 5 um (down), L 0.13 um | 6 to 10 mV at 30 uA |
| clamp switches | 1 um, L 0.13 um | |

The down reference now carries the same switch, held on, below its source, so
the switch's drop is in the reference and Icp stays at 30 uA. The replica
stack is a full copy of both paths with their switches held on. The pump has
64 MOS instances (67 before) and 64 extra fingers (117 before). The reset
delay chain of the PFD went from L 0.56 um to 1.05 um, because the pump turns
on in 0.77 ns at ss_cold.

## Results

Schematic, `signoff sim signoff/krespur.toml cp --corner CORNER` (30 samples
for cp_mismatch), the same with `replica`, and `pumpgain` at the corners
named:

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| cp_mismatch, worst of 30 (%) | 3.51 | 3.56 | 4.49 | 4.23 |
| cp_systematic (%) | 0.16 | 0.68 | 0.15 | 0.10 |
| source margin (mV) | 72.5 | 71.9 | 57.7 | 62.0 |
| flatness (%) | 0.59 | 1.57 | 0.62 | 0.20 |
| cp_headroom (mV) | -36.4 | -121.7 | 12.9 | 23.9 |
| turn-on, up / down (ns) | 0.70 / 0.56 | 0.71 / 0.60 | 0.77 / 0.61 | 0.68 / 0.51 |
| off level, up / down (mV from rail) | 228 / 234 | 232 / 260 | 255 / 252 | 229 / 212 |
| off source's current, up / down (% of Icp) | 0.06 / 0.06 | 0.35 / 0.21 | 0.00 / 0.00 | 0.01 / 0.02 |
| replica phase margin (deg) | 69.0 | 69.5 | 72.0 | 68.1 |
| charge at zero offset (fC) | | -1.7 | -7.2 | -2.4 |
| pump gain slope error (%) | | 15.1 | 8.7 | 9.4 |
| flat steps | | 0 | 0 | 0 |
| vbp / vbn excursion (mV) | | 4.1 / 11.7 | 3.5 / 8.0 | 4.7 / 9.1 |

Turn-on is the time from the switch edge to half of the DC current at
0.525 V, and the off levels and currents are taken at 0.525 V, all printed by
the cp testbench. The reset pulse, read from the PFD's outputs in a short copy of the
pump-gain testbench at zero offset, is 2.35 ns at tt, 2.63 ns at ss_cold and
3.71 ns at ss_hot, 3.4 times the up turn-on at ss_cold. The slope error at
ss_hot is outside the slope row's corners.

cp_headroom is still missed at ss_hot and tt, where the down cascode sits in
triode at 0.3 V. Two devices at Vdsat and a switch do not fit in 0.3 V at
ss_hot (design review, L15), so the row stays listed with its best figure. The
row cp_flat holds what the cascode was for.

Most of the charge at zero offset is the PFD's. In the testbench the
reference has 1 ns edges and fb 50 ps edges, and at zero offset dn rises
before up: by 0.29 ns at ss_cold, 0.22 ns at ss_hot, 0.17 ns at tt and
0.13 ns at ff_cold. At 30 uA that alone is -8.8 fC at ss_cold and -4 fC at
ff_cold, so the pump's own part is about +1.6 fC and +1.6 fC there.

## Attempts

Each line below was run on the schematic with `signoff sim
signoff/krespur.toml cp --corner CORNER --samples 0` unless another bench is
named.

1. Source devices as in the steering pump (24/1 um PMOS, 18/2 um NMOS), moved
   below their switches. At ss_hot the up source was 29 mV short of
   saturation (margin -29 mV), cp_headroom -143 mV and cp_systematic 5.4%.
   PSP's Vdsat of these devices is 0.22 V at ss_hot, so 50 mV of margin
   needs 0.27 V of the 0.33 V that the up side has at 0.75 V.
2. Sources widened to 70/0.5 um and 36/1 um (Vdsat 0.13 V at tt, 0.16 to
   0.17 V at ss_hot). At ss_hot the source margin was 42.7 mV, the flatness
   3.3% (up, at 0.75 V) and cp_systematic 4.0%. The replica amplifier's rep
   sat 100 mV above hold: its vbp diode, one finger against the sources'
   fourteen, wanted 2 uA from pairs that balance at 10 uA.
3. vbp diode widened to 25 um and the preset sink drawn as one 40 um finger.
   At ss_hot cp_systematic was 5.5% and flatness 2.8%. The single-finger sink
   leaked 0.6 uA from hold at 125 C with its gate at 0 V, against 0.12 uA as
   twenty 2 um fingers (narrow fingers have the higher threshold). The sink
   went back to 2 um fingers, as wide as its diode's.
4. Cascode diode of the down side widened to 2 um and the down level raised
   (44 um of rppd). At ss_cold cp_systematic was 17% and flatness 16.6%, both
   at 0.26 to 0.3 V, and the down source margin 33.6 mV. At that common mode
   only the PMOS pair of the replica amplifier works, and the 25 um diode
   needed 11 uA from its 10 uA tail. The diode became 15 um (about 8 uA) and
   the cascode diode 1.6 um.
5. The DC rows were met at every corner except cp_headroom. `pumpgain` gave
   -11.5 fC at zero offset at ss_cold (slope error 8.3%, no flat step) and
   -5.4 fC at ff_cold (7.9%), with vbp moving by 28 and 32 mV. The dummies
   cancel the gate charge, but the up sources' drains, which fall by about
   0.3 V while off, kicked vbp through their overlap for the whole pulse.
   4 pF on vbp (and 1.4 pF of Miller capacitance, for 68 deg at ff_cold
   instead of 59.9 deg) brought vbp's excursion to 3.5 mV. The up level was
   moved nearer the rail (26 um of rppd), which shortened the up turn-on
   from 0.91 to 0.77 ns at ss_cold. A second 2 pF on vbn made the charge at
   zero offset worse (-8.1 against -7.0 fC in a short copy of the testbench)
   and was left out.
6. The design above. Every row of the pump is met except cp_headroom at tt
   and ss_hot.
