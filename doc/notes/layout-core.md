# Core layout

The core is drawn by krespur/layout/core.py, which places the cells drawn by
the pfd, cp and lf modules and routes between them (`make layout` writes
build/layout/core.gds). lf lies at the bottom left, cp above the right part of
lf, and pfd above cp, mirrored so that its outputs face the pump. The core is
CORE_SIZE.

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

DEVICE_COUNTS

## Coupling into vctrl and the twin-T

The row core_coupling (benches/coupling.py, in signoff/core.toml) reads every
wiring capacitor of the core's extraction between vctrl, xlf_mr or xlf_mc and
any other net, and weights each by the other net's 25 MHz amplitude, taken
from a transient of the core with ref_in and fb in phase, over a full-swing
square wave's fundamental (2 vdd / pi). The filter's own nets (cp_out, hold)
are left out, because their wiring is part of the filter, which the loop and
notch benches simulate with it. The limit of 100 aF is the design review's
(R10).

COUPLING_FIGURES

The planted fault tests/faults/refb_beside_vctrl.patch routes refb, a 25 MHz
square wave from the PFD, down the left side to the bottom edge and 40 um up
beside vctrl. FAULT_FIGURE
