# Operating point of the VCO in the model's noise runs

The model bench takes the V-to-I's noise from .noise of the whole VCO, which
needs a dc operating point. At tt the points for N = 24 (band 0) and N = 32
(band 1) solved at the ring's metastable point, but for N = 36 (band 2,
vctrl 0.427 V) dynamic gmin, true gmin and source stepping all failed, and the
transient operating point that followed had not ended after 4 minutes. A
.nodeset of every ring node at 0.6 V did not help.

The deck now holds one ring node at 0 V with a source on `xvco.r0`, so the ring
rests in one of its static states, and the same point solves in 1 s. The
V-to-I's output noise referred to vctrl is unchanged by the hold at N = 24
(k0 7.52e-15 V^2/Hz and k1 1.32e-8 V^2 in both runs at tt), because pb and nb
only drive gates in the ring. The metastable point also let the ring's own
starving devices reach pb through their gate capacitance, which the hold
removes, and the ring's noise is taken from a stage of its own.
