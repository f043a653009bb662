# Slow turn-on of the source-switched pump

While a switch is off, its source node and the cascode node above it drift
towards the output through the still-biased source and cascode devices (at
ss_cold the up source node falls from 1.07 V to 0.48 V, the down node rises
from 6 mV to 0.44 V). When the switch closes, both nodes must be recharged and
the gate kick through the 24 to 36 um2 source devices disturbs vbp and vbn. The
output reaches 50% of Icp 1.30 ns (up) and 0.82 ns (down) after the switch
edge at ss_cold, and 90% after 3.1 and 2.6 ns.

The first fix lengthened the PFD's reset pulse to 4.6 ns at ss_cold, 3.5 times
the slower 50% turn-on. That removed the dead zone but left a tail charge after
every pulse, and the pump gain stayed 22 to 37% above Icp (note "Pump gain above Icp").
The pump now steers a current that never stops between out and a dummy node held
at out's level, so neither node drifts, and the reset pulse is back to 1.3 ns.

The specification names a source-switched pump, so the pump went back to
source switching, with each off source node clamped to a level about 0.25 V
from its rail, antiphase dummies on vbp and vbn, and a reset pulse of 2.6 ns
at ss_cold. The clamp keeps both nodes from drifting, and the charge at zero
offset is -7.2 fC at ss_cold and -2.4 fC at ff_cold (note "Source-switched
pump with clamped nodes").
