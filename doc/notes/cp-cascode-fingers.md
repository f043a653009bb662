# Pump source margin lost to narrow cascode fingers

Seen: with the pump drawn (design note "Charge pump layout"), the cp bench on
the extracted pump gave cp_source_margin 31.2 mV at ss_cold against 50 mV, and
under 50 mV at three of the four corners (`signoff sim signoff/krespur.toml
cp`). The same bench on the changed schematic gave the same 31.2 mV, so the
wiring was not the cause.

Cause: the drawing split every device into fingers of at most 10 um, the
model's finger-width limit. The down cascodes (xref_cas, xdn_cas, xrep_dn_cas,
24/0.5 um) went from one 24 um finger to three of 8 um, whose threshold is
higher. The down sources' drains sit one cascode Vgs under vbncas, so they
lost about 20 mV of Vds. With the cascodes back at one 24 um finger the
schematic gave 50.6 mV, which confirmed it.

Fix: the down cascodes are 40/0.5 um, four fingers of 10 um, which brings the
drains back up without a finger over the limit (`signoff sim
signoff/krespur.toml cp --schematic --samples 0`, four corners):

| Down cascodes | cp_source_margin, worst | cp_flat, worst | cp_headroom, worst |
|---|---|---|---|
| 24/0.5 um, 3 x 8 um | 31.2 mV (ss_cold) | | |
| 24/0.5 um, 1 x 24 um, as before the drawing | 50.6 mV (ss_cold) | 1.70% (ss_hot) | -121.8 mV (ss_hot) |
| 30/0.5 um, 3 x 10 um | 44.3 mV (ss_cold) | 1.55% (ss_hot) | -109.9 mV (ss_hot) |
| 40/0.5 um, 4 x 10 um | 51.1 mV (ss_cold) | 1.68% (ss_hot) | -116.6 mV (ss_hot) |

Raising vbncas instead (the bias diode xncas at 1.0 or 0.7 um in place of
1.6 um, with the 3 x 8 um cascodes) left the margin at 47.2 and 41.7 mV and put
cp_flat over 2% at ss_hot or ss_cold, because the cascodes then leave
saturation earlier at 0.3 V.
