# Current limit against the slow-cold reach

Band 3 must reach 920 MHz at 0.75 V at ss_cold and stay at or below 1.9 GHz
with vctrl at vdd at ff_cold, so the VCO may gain at most a factor of 2.06
between those two points. At ss_cold the ring also runs about 20% below
typical for the same starving current near 1 GHz, which leaves the V-to-I
about a factor of 1.8 between its current at 0.75 V at ss_cold and its limit
at ff_cold.

The first V-to-I took its reference from a plain resistor into a diode,
(vdd - Vgs) / R, which grows 1.83 times from ss_cold to ff_cold in a dc
sweep, and the ss_cold curve had to sit on its limit at 0.75 V to reach 920 MHz.
The reference current is now set by the drop across xrpt between two diodes
of unequal current density, which grows 1.5 to 1.6 times over the same two
corners. The mirrors from that reference use L 1.5 um, because at L 1 um their
higher drain voltage at ff_cold added about 10% to the limit, and the starving
mirrors use L 0.26 um (note "NMOS starving bias short at ss_cold").

Band 3 now runs at 1008 MHz at 0.75 V at ss_cold (reach_920 88 MHz) and at
1877 MHz with vctrl at vdd at ff_cold, 22 MHz inside the limit.

## With the quieter V-to-I

The fixed share is now split between rppd and a copy of i0, and the pb diode
is long (note "V-to-I noise and the band switches"). Band 3 runs at
962.7 MHz at 0.75 V at ss_cold (reach_920 42.7 MHz) and at 1788 MHz with
vctrl at vdd at ff_cold, from the tune bench at those corners (schematic).
