"""Phase-frequency detector on the kit's PCells.

Every device has its own column of three Metal2 slots (gate, left and right
strip). NMOS terminals drop through the vss rail into a Metal3 channel below,
PMOS terminals rise through the vdd rail into one above, and a Metal4 spine
joins the two channels for every net that needs both or is a port.
"""
import re
from pathlib import Path

import gdstk

from krespur.layout import GATPOLY, METAL, NWELL, pin, place, rect

SCHEMATIC = Path(__file__).resolve().parents[2] / "cells/pfd.spice"

PITCH = 0.55          # Metal2 slots, a via pad (0.29) and 0.21 of space with margin
TRACK = 0.5           # Metal3 tracks
NMOS_BOTTOM = 0.0     # NMOS active bottoms
PMOS_TOP = 7.0        # PMOS active tops, 4 um devices below leave 0.5 um to the NMOS row
VSS_RAIL = (-1.5, -0.9)
VDD_RAIL = (7.9, 9.1)
GATE_REACH = 0.5      # gate contact beyond the active edge
BOTTOM_FIRST = -2.0
TOP_FIRST = 9.6
NWELL_SPAN = (2.5, 9.5)
TAP_SPACING = 6.0

RAIL = {"n": "vss", "p": "vdd"}
OUTPUTS = ["up", "upb", "dn", "dnb"]
INPUTS = ["ref_in", "fb", "en", "preset", "refb"]

# floorplan, left to right
IN_ROWS = (["1_n", "2_n"], ["1_p", "2_p"])
FF_ROWS = (["n1", "n2", "n3", "n4", "k_n", "kx_n1", "kx_n2"],
           ["p1", "p2", "p3", "p4", "k_p", "kx_p"])
OUT_ROWS = (["o1_n", "o2_n", "tg_n", "o3_n", "k1_n", "k2_n", "tie"],
            ["o1_p", "o2_p", "tg_p", "o3_p", "k1_p", "k2_p", "tie"])
RESET_ROWS = (["xrs_n0", "xrs_n1", "xdl0_n", "xdl1_n", "xdl2_n", "xdl3_n",
               "xpre_n", "xren_n0", "xren_n2", "xren_n1"],
              ["xrs_p0", "xrs_p1", "xdl0_p", "xdl1_p", "xdl2_p", "xdl3_p",
               "xpre_p", "xren_p0", "xren_p1", "xren_p2"])


def landing(cell, x, y):
    # the via stack's own Metal1 (0.06 um2) is under the minimum area
    rect(cell, METAL[1], x - 0.145, y - 0.17, x + 0.145, y + 0.17)


def snap(value):
    return round(value / 0.005) * 0.005


def read_schematic():
    """Devices of each subcircuit: name -> (model, d, g, s, w, l), and the port lists."""
    subckts, ports, current = {}, {}, None
    for line in SCHEMATIC.read_text().splitlines():
        line = line.split(";")[0].strip()
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0] == ".subckt":
            current = words[1]
            ports[current] = words[2:]
            subckts[current] = {}
        elif words[0] == ".ends":
            current = None
        elif current and words[0].startswith("x") and words[5].startswith("sg13_lv"):
            params = dict(re.findall(r"(\w+)=(\S+)", line))
            subckts[current][words[0]] = (words[5], words[1], words[2], words[3],
                                          params["w"], params["l"])
    return subckts, ports


class Template:
    """A group of device columns drawn once as a cell; routing stays in the top cell."""

    def __init__(self, devices, name, rows, sample):
        self.cell = gdstk.Cell(name)
        self.columns = {"n": [], "p": []}
        for kind, keys in zip("np", rows):
            cursor = 0.0
            for key in keys:
                if key == "tie":
                    slot = snap(cursor + 0.3)
                    y = sum(VSS_RAIL if kind == "n" else VDD_RAIL) / 2
                    devices.via(self.cell, slot, y, 1, 2)
                    self.columns[kind].append((key, {"rail": slot}, None))
                    cursor = slot + 0.3
                    continue
                model, drain, gate, source, width, length = sample[key]
                pcell = devices("nmos" if kind == "n" else "pmos", w=width, l=length, ng=1)
                strips = sorted(
                    (p.bounding_box()[0][0] + p.bounding_box()[1][0]) / 2
                    for p in pcell.polygons if (p.layer, p.datatype) == METAL[1])
                left, right = strips[0], strips[-1]
                poly = [p.bounding_box() for p in pcell.polygons if (p.layer, p.datatype) == GATPOLY][0]
                active_height = float(width.rstrip("u"))

                slot_gate = snap(cursor + 0.3)
                origin = snap(slot_gate + PITCH - left)
                y0 = NMOS_BOTTOM if kind == "n" else PMOS_TOP - active_height
                place(self.cell, pcell, origin, y0)
                slots = {"gate": slot_gate, "left": snap(origin + left), "right": snap(origin + right)}
                middle = y0 + active_height / 2

                # gate contact beyond the active edge, towards the rail
                if kind == "n":
                    contact, edge = NMOS_BOTTOM - GATE_REACH, NMOS_BOTTOM
                else:
                    contact, edge = PMOS_TOP + GATE_REACH, PMOS_TOP
                gate_x0, gate_x1 = origin + poly[0][0], origin + poly[1][0]
                rect(self.cell, GATPOLY, gate_x0, edge, gate_x1, contact)
                rect(self.cell, GATPOLY, slot_gate - 0.15, contact - 0.15, gate_x1, contact + 0.15)
                devices.via(self.cell, slot_gate, contact, 0, 2)
                landing(self.cell, slot_gate, contact)

                # rail strip on the left, the others up to Metal2
                rail = RAIL[kind]
                if rail in (drain, source):
                    near = VSS_RAIL[1] if kind == "n" else VDD_RAIL[0]
                    rect(self.cell, METAL[1], slots["left"] - 0.08, near, slots["left"] + 0.08, middle)
                    del slots["left"]
                for side in ("left", "right"):
                    if side in slots:
                        devices.via(self.cell, slots[side], middle, 1, 2)
                        landing(self.cell, slots[side], middle)
                y_gate = contact
                self.columns[kind].append((key, slots, (middle, y_gate)))
                cursor = slots["right"] + 0.3
        self.width = snap(max(self.row_end("n"), self.row_end("p")))

    def row_end(self, kind):
        ends = [max(slots.values()) for _, slots, _ in self.columns[kind]]
        return (ends[-1] + 0.3) if ends else 0.0


def terminals_of(template, origin, mirrored, lookup):
    """(net, x, y, channel) of one placed group; lookup maps a column key to its device's nets."""
    found = []
    for kind in "np":
        channel = "bottom" if kind == "n" else "top"
        for key, slots, heights in template.columns[kind]:
            def x_of(local):
                return snap(origin + template.width - local if mirrored else origin + local)
            if key == "tie":
                y = sum(VSS_RAIL if kind == "n" else VDD_RAIL) / 2
                found.append((RAIL[kind], x_of(slots["rail"]), y, channel))
                continue
            drain, gate, source = lookup(key)
            middle, y_gate = heights
            rail = RAIL[kind]
            found.append((gate, x_of(slots["gate"]), y_gate, channel))
            if rail in (drain, source):
                other = source if drain == rail else drain
                found.append((other, x_of(slots["right"]), middle, channel))
            else:
                found.append((source, x_of(slots["left"]), middle, channel))
                found.append((drain, x_of(slots["right"]), middle, channel))
    return found


def pack(intervals, first, step):
    """Left-edge packing: net -> (track y, x0, x1)."""
    rows, placed = [], {}
    for net, (x0, x1) in sorted(intervals.items(), key=lambda item: item[1][0]):
        for index, end in enumerate(rows):
            if end + 0.25 <= x0 - 0.145:
                rows[index] = x1 + 0.145
                break
        else:
            rows.append(x1 + 0.145)
            index = len(rows) - 1
        placed[net] = (snap(first + step * index), x0, x1)
    return placed, len(rows)


def draw(devices):
    subckts, ports = read_schematic()
    top_devices = subckts["pfd"]
    ff_devices = subckts["pfd_ff"]

    templates = {
        "in": Template(devices, "pfd_in", IN_ROWS, {k: top_devices["xrin" + k] for k in IN_ROWS[0] + IN_ROWS[1]}),
        "ff": Template(devices, "pfd_ff", FF_ROWS, {k: ff_devices["x" + k] for k in FF_ROWS[0] + FF_ROWS[1]}),
        "out": Template(devices, "pfd_out", OUT_ROWS,
                        {k: top_devices["xu" + k] for k in OUT_ROWS[0] + OUT_ROWS[1] if k != "tie"}),
        "reset": Template(devices, "pfd_reset", RESET_ROWS, {k: top_devices[k] for k in RESET_ROWS[0] + RESET_ROWS[1]}),
    }

    def top_lookup(prefix):
        return lambda key: top_devices[prefix + key][1:4]

    def ff_lookup(instance):
        line = next(l for l in SCHEMATIC.read_text().splitlines() if l.startswith(instance + " "))
        outer = line.split()[1:6]
        mapping = dict(zip(ports["pfd_ff"], outer))

        def lookup(key):
            return tuple(mapping.get(net, f"{instance}_{net}") for net in ff_devices["x" + key][1:4])
        return lookup

    floorplan = [
        ("in", False, top_lookup("xrin")),
        ("ff", False, ff_lookup("xfu")),
        ("out", False, top_lookup("xu")),
        ("reset", False, top_lookup("")),
        ("out", True, top_lookup("xd")),
        ("ff", True, ff_lookup("xfd")),
        ("in", True, top_lookup("xfin")),
    ]

    cell = gdstk.Cell("pfd")
    terminals = []
    cursor = 0.0
    for name, mirrored, lookup in floorplan:
        template = templates[name]
        if mirrored:
            cell.add(gdstk.Reference(template.cell, (cursor + template.width, 0),
                                     rotation=3.141592653589793, x_reflection=True))
        else:
            cell.add(gdstk.Reference(template.cell, (cursor, 0)))
        terminals += terminals_of(template, cursor, mirrored, lookup)
        cursor = snap(cursor + template.width)
    width = cursor

    # nets by channel
    nets = {}
    for net, x, y, channel in terminals:
        nets.setdefault(net, {"bottom": [], "top": []})[channel].append((x, y))

    # spines on a grid of free Metal4 columns
    spine_grid = [snap(0.3 + PITCH * k) for k in range(int((width - 0.6) / PITCH) + 1)]
    taken, spines = set(), {}
    for net in sorted(nets, key=lambda n: -len(nets[n]["bottom"] + nets[n]["top"])):
        sides = nets[net]
        if not ((sides["bottom"] and sides["top"]) or net in OUTPUTS + INPUTS):
            continue
        xs = sorted(x for x, _ in sides["bottom"] + sides["top"])
        want = xs[len(xs) // 2]
        slot = min((s for s in spine_grid if s not in taken), key=lambda s: abs(s - want))
        taken.add(slot)
        spines[net] = slot

    # channel tracks
    tracks, count = {}, {}
    for channel, first, step in (("bottom", BOTTOM_FIRST, -TRACK), ("top", TOP_FIRST, TRACK)):
        intervals = {}
        for net, sides in nets.items():
            xs = [x for x, _ in sides[channel]]
            if not xs:
                continue
            if net in spines:
                xs.append(spines[net])
            # short tracks are stretched to the Metal3 minimum area
            x0, x1 = min(xs), max(xs)
            if x1 - x0 < 0.5:
                middle = (x0 + x1) / 2
                x0, x1 = snap(middle - 0.25), snap(middle + 0.25)
            intervals[net] = (x0, x1)
        tracks[channel], count[channel] = pack(intervals, first, step)

    bottom_edge = snap(BOTTOM_FIRST - TRACK * count["bottom"])
    top_edge = snap(TOP_FIRST + TRACK * count["top"])

    for channel in ("bottom", "top"):
        for net, (y, x0, x1) in tracks[channel].items():
            rect(cell, METAL[3], x0 - 0.145, y - 0.1, x1 + 0.145, y + 0.1)
            for x, y_terminal in nets[net][channel]:
                rect(cell, METAL[2], x - 0.1, y_terminal, x + 0.1, y)
                devices.via(cell, x, y, 2, 3)
            if net in spines:
                devices.via(cell, spines[net], y, 3, 4)

    for net, x in spines.items():
        ys = [tracks[c][net][0] for c in ("bottom", "top") if net in tracks[c]]
        if net in OUTPUTS:
            ys.append(top_edge)
        if net in INPUTS:
            ys.append(bottom_edge)
        rect(cell, METAL[4], x - 0.1, min(ys) - 0.1, x + 0.1, max(ys) + 0.1)
        if net in OUTPUTS:
            pin(cell, net, 4, x - 0.1, top_edge - 0.5, x + 0.1, top_edge + 0.1)
        if net in INPUTS:
            pin(cell, net, 4, x - 0.1, bottom_edge - 0.1, x + 0.1, bottom_edge + 0.5)

    # rails, taps and the well
    rect(cell, METAL[1], 0, VSS_RAIL[0], width, VSS_RAIL[1])
    rect(cell, METAL[1], 0, VDD_RAIL[0], width, VDD_RAIL[1])
    rect(cell, NWELL, 0, NWELL_SPAN[0], width, NWELL_SPAN[1])
    ptap = devices("ptap1", w="1u", l="0.5u")
    ntap = devices("ntap1", w="1u", l="1u")
    taps = int(width / TAP_SPACING) + 1
    for index in range(taps):
        x = snap(0.8 + (width - 2.6) * index / max(taps - 1, 1))
        place(cell, ptap, x, sum(VSS_RAIL) / 2 - 0.25)
        place(cell, ntap, x, sum(VDD_RAIL) / 2 - 0.5)
    pin(cell, "vss", 1, 0, VSS_RAIL[0], 1.0, VSS_RAIL[1])
    pin(cell, "vdd", 1, 0, VDD_RAIL[0], 1.0, VDD_RAIL[1])
    return cell
