# Operating points in the VCO benches

The tune bench first hung at ss_cold for more than 30 minutes. At band 0 and
0.45 V the operating point failed gmin and source stepping and fell back to a
transient operating point that never finished. With the ring held by .ic, the
nodes left floating are the prescaler's dynamic nodes and the switch
capacitor nodes, and at -40 C their leakage is too small to define them.
`.option rshunt=1e12` in the tune and vtoi decks gives each node 1 Tohm to
ground, and the same point then solves in 0.4 s.

A dc sweep of the V-to-I with the ring inside hung too, at ff_cold and later
at ss_cold, because the ring's only dc state is its metastable point. The
vtoi bench therefore steps vctrl and takes the operating point of a 2 ps
transient with the ring nodes held by .ic, reading the summing diode's
current directly from the device (`@n.xvco.xmpd.nsg13_lv_pmos[ids]`).
