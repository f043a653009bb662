# Core layout

The core is drawn by krespur/layout/core.py, which places the cells drawn by
the pfd, cp and lf modules and routes between them (`make layout` writes
build/layout/core.gds). lf lies at the bottom left, cp above the right part of
lf, and pfd above cp, mirrored so that its outputs face the pump. The core is
399.4 x 392.5 um (156,737 um2).

| Route | Layers | Path |
|---|---|---|
| up, upb, dn, dnb | Metal4 down from pfd, one Metal3 track each, Metal4 up to cp | channel between pfd and cp |
| en, preset | Metal3 from the core's top edge to the right of pfd, Metal4 down, Metal3 track to cp | outside pfd, into the same channel |
| out (cp_out) | Metal4 down from cp, Metal3 onto the end of lf's in track | right of lf's series resistor |
| hold | Metal4 down from cp, via stack to TopMetal1, onto the main capacitor's top row | over lf's capacitor |
| vctrl | Metal2 from lf's out track to the bottom edge | over vss Metal1 |
| vss | Metal5 strap left of cp and pfd, joined to lf's bottom plate | left side |
| vdd | Metal2 strap left of cp and pfd | left side |
| ibias | Metal4 to the left edge | left side |

The block cells are placed as copies without their port labels, so that Magic
names each core net once, from the core's own ports and from the schematic.
The 25 MHz nets (ref_in, refb, fb and the PFD's own nets, up and dn) stay at
the top of the core, and vctrl, the twin-T and its midpoints at the bottom
right of lf, about 250 um away.

## Ports

| Port | Layer | Edge |
|---|---|---|
| ref_in, refb, en, preset, fb | Metal4 | top |
| ibias | Metal4 | left |
| vdd | Metal2 | left |
| vss | Metal5 | left |
| vctrl | Metal2 | bottom |

## Extraction and folding

Magic keeps every gate finger as a device of its own. tools/fold.py (`make
folded`) takes Magic's flat netlist of each drawn cell and folds the fingers
of every schematic device back into one device with the drawn total width, the
drawn junction areas and perimeters of its drain and source, and ng set to the
drawn count. The folded netlist keeps the schematic's instance names and
hierarchy, and every wiring capacitor, so the benches' operating-point probes
still reach their devices. Each folded subcircuit takes the nets below it as
ports, so that every net keeps the flat name that Magic's extraction gives it
(xcp/xcore/vbp as xcp_xcore_vbp) at the cell's top. Shorted dummies are
dropped, as LVS drops them. signoff matches each folded netlist against the
schematic and compares its wiring capacitance with Magic's.

| Cell | Magic's devices | Shorted dummies | Folded devices | Wiring capacitors | Wiring |
|---|---|---|---|---|---|
| pfd | 78 | 0 | 78 | 227 | 190.4 fF |
| cp | 170 | 18 | 75 | 516 | 953.3 fF |
| lf | 27 | 2 | 10 | 41 | 415.4 fF |
| core | 275 | 20 | 163 | 783 | 1606.3 fF |

(`make folded` of the commit that sets the pump's cascodes to 40 um; Magic's
counts include the resistors and capacitors, and the 16 units of the main
capacitor fold into one device with m = 16.)

## Coupling into vctrl and the twin-T

The row core_coupling (benches/coupling.py, in signoff/core.toml) reads every
wiring capacitor of the core's extraction between vctrl, xlf_mr or xlf_mc and
any other net, and weights each by the other net's 25 MHz amplitude, taken
from a transient of the core with ref_in and fb in phase, over a full-swing
square wave's fundamental (2 vdd / pi). The filter's own nets (cp_out, hold)
are left out, because their wiring is part of the filter, which the loop and
notch benches simulate with it. The limit of 100 aF is the design review's
(R10).

In `signoff run signoff/core.toml` (extracted core) the row reads 0.004 to
0.010 aF over the four corners with the pump's up and down control spines
drawn apart (design note "Pump gain slope on the extracted pump"), and read
0.004 to 0.011 aF before. Magic finds no capacitance between any net of
pfd or cp and vctrl, xlf_mr or xlf_mc; what the row sums comes from the
resistor bodies of the twin-T, whose 25 MHz amplitude is under 2 mV. The
filter's own wiring is large by comparison (cp_out to xlf_mc 2.4 fF, to
xlf_mr 1.7 fF), and it is simulated as part of the filter.

The planted fault tests/faults/refb_beside_vctrl.patch routes refb, a 25 MHz
square wave from the PFD, down the left side to the bottom edge and 40 um up
beside vctrl. signoff applies it to a copy, redraws and refolds the core (`make
folded`) and runs the row alone, which then reads 1473 aF at every corner
(`signoff run signoff/core.toml`, faults).
