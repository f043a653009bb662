# Wide single-finger PMOS in the ring's starving mirror

The first ring, biased by an ideal 75 uA into an 8 um PMOS diode, ran at a
few tens of MHz. Its 32 um PMOS starvers each carried 20 uA instead of 300 uA.
A lone sg13_lv_pmos at L 0.13 um, Vsg 0.5 V and Vds 0.6 V gives 28 uA/um up to
12 um of finger width, 25 uA/um at 16 um and 5.4 uA/um at 32 um. The same
width drawn as `ng` fingers gives the expected 4:1 ratio. The NMOS model goes
the other way and gains density with width. The pump met the same model
limit (note "Wide single-finger PMOS in the pump bias").

Every device in vco and presc is drawn with fingers of at most 4 um.
