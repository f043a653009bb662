# VCO gain spread over the corners

The band spans and the gain near 800 MHz move more over the corners than the
loop plan assumes. Over 0.3 to 0.75 V band 3 spans a factor of 1.27 at ss_hot
and 1.36 at ss_cold, below the 1.40 asked for each band, while band 1 spans
1.86 at ff_cold. At the band that the band rule picks for 800 MHz, the slope
between 0.45 and 0.6 V divided by N = 32 is 31.8 MHz/V at tt (band 1),
21.7 MHz/V at ss_hot (band 1), 23.0 MHz/V at ss_cold (band 3, measured
between 0.3 and 0.45 V near its lock point: 24 MHz/V) and 39.6 MHz/V at
ff_cold (band 1), against 22 MHz/V +-30% in the loop plan.

Two effects add. Most of the V-to-I gain comes from the PMOS input, whose
current at 0.3 V is subtracted from a fixed share of i0. That current grows
with vdd and falls at 125 C, so the V-to-I ratio I(0.75 V) / I(0.3 V) is 1.76
at ff_cold, 1.65 at tt and 1.50 at ss_hot. The lower bands also run further
from the ring's speed limit, where frequency follows current nearly linearly,
so the same current ratio gives a wider band there than in band 3.

Lowering the PMOS input's share narrows every band by about the same amount
(with 9 kohm in place of 6 kohm, band 1 at tt spans 1.49 but band 3 at ss_hot
only 1.21), so the present sizing keeps the slow corners' reach and leaves the
gain high at tt and ff_cold. The loop's phase margin has to be checked with
these gains, or the pump current scaled with the band.
