# Ring not starved at the budget current

With 4 um and 8 um inverters and 150 fF of MIM on every node, a 1.6 mA
starving current gave 478 MHz at tt and the frequency rose only 9% for 50%
more current. Each stage waited for its slowly rising input to turn its own
inverter device on, so the delay was set by the inverter and not by the
starver. The ring current that the phase-noise budget asks for (about 1.4 mA
at 800 MHz) needs inverters strong enough to pass it at partial gate drive.

The ring now uses 19.7 um NMOS and 39.4 um PMOS inverters with no fixed MIM,
so the inverters' own gates load the nodes, and the starvers are 52.5 um and
105 um at L 0.26 um. At a given starving current the slow-cold corner then
runs about 14% below typical, against 25% with the MIM-loaded ring.
