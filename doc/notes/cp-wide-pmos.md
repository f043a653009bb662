# Wide single-finger PMOS in the pump bias

The pump's 30 uA reference mirror first gave 17 uA. The PMOS mirror device was
one finger of 24 um against a 16 um diode, and the sg13_lv_pmos model loses
current density in a single finger wider than about 16 um (at Vsg 0.52 V and
L 1 um, 1.28 uA/um at 16 um, 0.71 uA/um at 24 um and 0.29 uA/um at 32 um).

Every pump device is now drawn with fingers of at most 5 um (`ng`), and the
devices of one mirror share a finger width, so ratios are set by the finger
count. The junction areas follow the kit's own formulas for the finger count.
