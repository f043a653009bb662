# Overshoot after the preset

In the first whole-loop run at tt the output overshot to about 1020 MHz at
0.45 us before it settled, and the last 0.1% took until 2.6 us. While preset is
high the divider holds fb low, so after the first reference edge the PFD keeps
up asserted and the pump sources 30 uA into the filter for the whole preset.
The preset driver holds the capacitor node near 0.53 V, but cp_out and vctrl
sit 30 uA x 7.5 kohm higher, at about 0.76 V, and the loop starts from there.

The lock time is still inside the limit at tt. The fix is to keep the PFD in
reset (or the pump's output steered to its dummy node) while preset is high, so
that the loop starts from the preset level itself.
