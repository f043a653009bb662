# Slow turn-on of the source-switched pump

While a switch is off, its source node and the cascode node above it drift
towards the output through the still-biased source and cascode devices (at
ss_cold the up source node falls from 1.07 V to 0.48 V, the down node rises
from 6 mV to 0.44 V). When the switch closes, both nodes must be recharged and
the gate kick through the 24 to 36 um2 source devices disturbs vbp and vbn. The
output reaches 50% of Icp 1.30 ns (up) and 0.82 ns (down) after the switch
edge at ss_cold, and 90% after 3.1 and 2.6 ns.

The reset delay of the PFD was lengthened to give a reset pulse of 4.6 ns at
ss_cold (four inverters of L 1.5 um), which is 3.5 times the slower 50% turn-on.
The drift also carries a tail charge out of each node after every pulse, which
cancels only as far as the up and down nodes match. Smaller source devices
would cut it but fail the 5% mismatch row, so the node clamp is left for a
later revision.
