# Band capacitor switches

PMOS switches driven straight from band0 and band1 would have saved the two
inverters, since a low bit turns them on and adds capacitance. With 8 um
switches the 340 fF and 425 fF MIM capacitors no longer loaded the ring above
about 800 MHz, so band 1 and band 2 at tt both ended near 1285 MHz and band 0
spanned a factor of 1.99. A 16 um PMOS decoupled less but put 16 um of drain
junction on every node, which cost 5% of band 3's frequency against 3% for the
NMOS switches now used.

The switches are 6.6 um NMOS driven by inverted band bits. An NMOS switch
passes only up to about vdd - Vt, so the capacitor loads the lower part of
each swing, which is where the next stage switches. Band 0 and band 1 use 303
fF on the nodes of stages 0 and 1 and 575 fF on those of stages 2 to 4.

## Wider band 1 switches

xmsw2 to xmsw4 are now 9.9 um, so that band 0 reaches 580 MHz at ff, 1.08 V
and 125 C (note "V-to-I noise and the band switches"). The band 0 switches
xmsw0 and xmsw1 stay at 6.6 um.
