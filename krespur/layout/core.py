"""The core: pfd above cp above lf, with the routes between them."""
import importlib

import gdstk

from krespur.layout import METAL, lf as filter_layout, pin, rect

WIRE = 0.3
PAD = 0.4
TRACK_PITCH = 1.0
CHANNEL = ["up", "upb", "dn", "dnb", "en", "preset"]
INPUTS = ["ref_in", "refb", "en", "preset", "fb"]

# gaps between the blocks, and the side routes' offsets from them
LF_GAP = 12.0
PFD_GAP = 2.0
SIDE = 3.0
VSS_X = -3.0
VDD_X = -6.0
EDGE = -10.0
TOP_MARGIN = 4.0
BOTTOM_MARGIN = 4.0
OUT_X = filter_layout.SERIES_X + 6.0  # cp's out comes down right of lf's series resistor
# top of the main capacitor's last TopMetal1 row
HOLD_STRAP_Y = 3 * filter_layout.UNIT_PITCH + filter_layout.STRAP[1]


def block(devices, name):
    """A block drawn by its own module, without its port labels, which the core's own replace."""
    drawn = importlib.import_module(f"krespur.layout.{name}").draw(devices)
    copy = drawn.copy(f"core_{name}")
    copy.remove(*copy.labels)
    return drawn, copy


def ports(cell):
    """Each port's label positions, the leftmost first."""
    found = {}
    for label in cell.labels:
        found.setdefault(label.text, []).append(label.origin)
    return {net: sorted(places) for net, places in found.items()}


def vertical(cell, level, x, y0, y1, width=WIRE):
    rect(cell, METAL[level], x - width / 2, y0, x + width / 2, y1)


def horizontal(cell, level, y, x0, x1, width=WIRE):
    rect(cell, METAL[level], x0, y - width / 2, x1, y + width / 2)


def via(cell, devices, x, y, bottom, top):
    devices.via(cell, x, y, bottom, top)
    for level in range(bottom, top + 1):
        if level in METAL and level < 6:
            rect(cell, METAL[level], x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)


def draw(devices):
    cell = gdstk.Cell("core")
    pfd, pfd_copy = block(devices, "pfd")
    cp, cp_copy = block(devices, "cp")
    lf, lf_copy = block(devices, "lf")
    pfd_pins, cp_pins, lf_pins = ports(pfd), ports(cp), ports(lf)
    (_, cp_bottom), (cp_right, cp_top) = cp.bounding_box()
    (_, pfd_low), (pfd_right, pfd_high) = pfd.bounding_box()
    lf_top = lf.bounding_box()[1][1]

    # placement: cp's out over the end of lf's in track, pfd mirrored so its outputs face cp
    cx = OUT_X - cp_pins["out"][0][0]
    cy = lf_top + LF_GAP - cp_bottom
    channel_low = cy + cp_top
    channel_high = channel_low + (len(CHANNEL) + 1) * TRACK_PITCH
    px = cx
    py = channel_high + PFD_GAP + pfd_high
    cell.add(gdstk.Reference(lf_copy, (0, 0)))
    cell.add(gdstk.Reference(cp_copy, (cx, cy)))
    cell.add(gdstk.Reference(pfd_copy, (px, py), x_reflection=True))

    def at_pfd(net):
        x, y = pfd_pins[net][0]
        return px + x, py - y

    def at_cp(net):
        x, y = cp_pins[net][0]
        return cx + x, cy + y

    # pfd to cp: one Metal3 track a net, Metal4 down from pfd and up from cp
    pfd_top = py - pfd_low
    side_x = {"en": px + pfd_right + SIDE, "preset": px + pfd_right + SIDE + 2 * TRACK_PITCH}
    for k, net in enumerate(CHANNEL):
        track = channel_low + (k + 1) * TRACK_PITCH
        x_cp, y_cp = at_cp(net)
        if net in side_x:
            x_from = side_x[net]
            x_in, y_in = at_pfd(net)
            jog = pfd_top + TOP_MARGIN / 2 + (0 if net == "en" else TRACK_PITCH)
            vertical(cell, 4, x_in, y_in, jog + WIRE / 2)
            via(cell, devices, x_in, jog, 3, 4)
            horizontal(cell, 3, jog, x_in, x_from)
            via(cell, devices, x_from, jog, 3, 4)
            vertical(cell, 4, x_from, track, jog)
        else:
            x_from, y_from = at_pfd(net)
            vertical(cell, 4, x_from, track, y_from)
        via(cell, devices, x_from, track, 3, 4)
        horizontal(cell, 3, track, min(x_from, x_cp), max(x_from, x_cp))
        via(cell, devices, x_cp, track, 3, 4)
        vertical(cell, 4, x_cp, y_cp, track)

    # inputs to the core's top edge
    core_top = pfd_top + TOP_MARGIN
    for net in INPUTS:
        x, y = at_pfd(net)
        vertical(cell, 4, x, y, core_top)
        pin(cell, net, 4, x - WIRE / 2, core_top - 0.5, x + WIRE / 2, core_top)

    # out down to lf's in track, hold onto the main capacitor's top plate
    x_out, y_out = at_cp("out")
    x_in, y_in = lf_pins["in"][0]
    in_end = filter_layout.IN_END
    vertical(cell, 4, x_out, in_end, y_out)
    via(cell, devices, x_out, in_end, 3, 4)
    horizontal(cell, 3, in_end, x_in, x_out)
    x_hold, y_hold = at_cp("hold")
    stack_y = lf_top + LF_GAP / 2
    vertical(cell, 4, x_hold, stack_y, y_hold)
    devices.via(cell, x_hold, stack_y, 4, 6)
    rect(cell, METAL[6], x_hold - 1.0, HOLD_STRAP_Y - 1.0, x_hold + 1.0, stack_y + 0.82)

    # vctrl leaves lf at the bottom, over vss
    x_vctrl, _ = lf_pins["out"][0]
    core_bottom = lf.bounding_box()[0][1] - BOTTOM_MARGIN
    vertical(cell, 2, x_vctrl, core_bottom, 2.6, 0.8)
    rect(cell, METAL[1], x_vctrl - 1.1, core_bottom, x_vctrl + 1.1, -1.2)
    pin(cell, "vctrl", 2, x_vctrl - 0.4, core_bottom, x_vctrl + 0.4, core_bottom + 0.5)

    # supplies on the left: vss on Metal5 from lf's bottom plate, vdd on Metal2
    vss_x, vdd_x = cx + VSS_X, cx + VDD_X
    pfd_vss = (px + pfd_pins["vss"][0][0], py - pfd_pins["vss"][0][1])
    pfd_vdd = (px + pfd_pins["vdd"][0][0], py - pfd_pins["vdd"][0][1])
    cp_vss = at_cp("vss")
    cp_vdd = at_cp("vdd")
    vertical(cell, 5, vss_x, lf_top - 4.0, pfd_vss[1] + 1.0, 2.0)
    for x_rail, y_rail in (cp_vss, pfd_vss):
        via(cell, devices, vss_x, y_rail, 1, 5)
        horizontal(cell, 1, y_rail, vss_x, x_rail + 0.2, 0.6)
    vertical(cell, 2, vdd_x, cp_vdd[1] - 1.0, pfd_vdd[1] + 1.0, 1.0)
    for x_rail, y_rail in (cp_vdd, pfd_vdd):
        via(cell, devices, vdd_x, y_rail, 1, 2)
        horizontal(cell, 1, y_rail, vdd_x, x_rail + 0.2, 0.6)
    pin(cell, "vss", 5, vss_x - 1.0, pfd_vss[1], vss_x + 1.0, pfd_vss[1] + 1.0)
    pin(cell, "vdd", 2, vdd_x - 0.5, pfd_vdd[1], vdd_x + 0.5, pfd_vdd[1] + 1.0)

    # ibias to the core's left edge
    x_bias, y_bias = at_cp("ibias")
    horizontal(cell, 4, y_bias, cx + EDGE, x_bias)
    pin(cell, "ibias", 4, cx + EDGE, y_bias - WIRE / 2, cx + EDGE + 0.5, y_bias + WIRE / 2)
    return cell
