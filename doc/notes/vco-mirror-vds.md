# NMOS starving bias short at ss_cold

The NMOS starvers take their bias from a PMOS copy of the summing diode's
current into an NMOS diode. With every mirror device at L 0.13 um the copy
delivered 81% of the diode's current at ss_cold (95% at tt, 100% at ff_cold),
because the copying PMOS works at a lower Vds than the diode and short devices
follow Vds strongly. The lost NMOS current slowed the ring most at ss_cold,
which widened the spread between the slow and fast corners.

The summing diode, its copy, the NMOS diode and all ten starvers now use L
0.26 um, and the copy is within 4% at every corner.

## Long pb diode

xmpd and xmpm now use L 2 um for their 1/f noise (note "V-to-I noise and the
band switches"). xmpm copies xmpd at the same length, so the copy's Vds
matters less than before, while xmnd and the starvers keep L 0.26 um. With
xmnd at L 2 um as well, nb fell about 50 mV at ss_cold and band 3 lost about a
quarter of its frequency there.
