# Pump gain above Icp

The pump-gain testbench shows no dead zone at ss_cold or ff_cold (no flat step
within 100 ps of zero offset), but the charge per period rises faster than
30 uA x offset. Over -300 to +300 ps the mean slope is 36.5 uA at ss_cold and
34.5 uA at ff_cold, and the worst local slope (least squares over 7 steps) is
37% and 22% above 30 uA. The charge at zero offset is -32 fC and -21 fC.

The likely cause is the same node drift as in cp-switched-node.md. Each pulse
lasts about 4.6 ns, the current is still settling at its end (32 uA and rising
at ss_cold), and the gate kicks on vbp and vbn depend on the overlap of the up
and down pulses. The negative charge at zero offset is the unequal tail of the
two switched nodes. Clamping the off-state source nodes is the intended fix.
