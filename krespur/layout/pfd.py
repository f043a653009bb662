"""Phase-frequency detector on the kit's PCells, its up and down halves drawn as mirror images."""
import math
from pathlib import Path

import gdstk

from krespur import netlist
from krespur.layout import GATPOLY, METAL, NWELL, pin, place, rect

SCHEMATIC = Path(__file__).resolve().parents[2] / "cells/pfd.spice"

PITCH = 0.55          # Metal2 slots: a via pad (0.29) and 0.21 of space with margin
TRACK = 0.5           # Metal3 tracks
NMOS_BOTTOM = 0.0     # NMOS active bottoms
PMOS_TOP = 7.0        # PMOS active tops
VSS_RAIL = (-1.5, -0.9)
VDD_RAIL = (7.9, 9.1)
GATE_REACH = 0.5      # gate contact beyond the active edge
BOTTOM_FIRST = -2.0
TOP_FIRST = 9.6
NWELL_SPAN = (2.5, 9.5)   # 0.5 um clear of the 2 um NMOS and under the 4 um PMOS
TAP_SPACING = 6.0

RAIL = {"n": "vss", "p": "vdd"}
OUTPUTS = ["up", "upb", "dn", "dnb"]
INPUTS = ["ref_in", "fb", "en", "preset", "refb"]

# the flip-flop outputs cross the reset group, whose two halves differ, so they
# run on the outermost tracks, one empty track clear of the other nets
APART = ["qu", "qd"]

# device columns of each group: (from the left, from the centre outwards)
IN_ROWS = ((["1_n", "2_n"], []), (["1_p", "2_p"], []))
FF_ROWS = ((["n1", "n2", "n3", "n4", "k_n", "kx_n1", "kx_n2"], []),
           (["p1", "p2", "p3", "p4", "k_p", "kx_p"], []))
OUT_ROWS = ((["o1_n", "o2_n", "tg_n", "o3_n", "k1_n", "k2_n", "tie"], []),
            (["o1_p", "o2_p", "tg_p", "o3_p", "k1_p", "k2_p", "tie"], []))
RESET_ROWS = ((["xpre_n", "xren_n0", "xren_n2", "xren_n1", "xrs_n1"],
               ["xrs_n0", "xdl0_n", "xdl1_n", "xdl2_n", "xdl3_n"]),
              (["xpre_p", "xren_p1", "xren_p2", "xren_p0", "xrs_p0"],
               ["xrs_p1", "xdl0_p", "xdl1_p", "xdl2_p", "xdl3_p"]))


def snap(value):
    return round(value / 0.005) * 0.005


def landing(cell, x, y):
    # the via stack's own Metal1 (0.06 um2) is under the minimum area
    rect(cell, METAL[1], x - 0.145, y - 0.17, x + 0.145, y + 0.17)


def read_schematic():
    """Devices of each subcircuit (name -> model, d, g, s, w, l), ports and instances."""
    subckts, ports, instances = {}, {}, {}
    for name, subckt in netlist.read([SCHEMATIC]).items():
        ports[name] = subckt.ports
        subckts[name] = {}
        for inst in subckt.instances:
            if inst.model.startswith("sg13_lv"):
                subckts[name][inst.name] = (inst.model, *inst.nodes[:3], inst.params["w"], inst.params["l"])
            else:
                instances[inst.name] = (inst.model, inst.nodes)
    return subckts, ports, instances


class Template:
    """A group of device columns drawn once as a cell; its routing is drawn in the top cell."""

    def __init__(self, devices, name, rows, sample):
        self.cell = gdstk.Cell(name)
        self.devices = devices
        self.sample = sample
        self.columns = {"n": [], "p": []}
        measured = {kind: [[self.measure(key) for key in part] for part in row]
                    for kind, row in zip("np", rows)}
        half = max(sum(part[1]) for kind in "np" for part in [measured[kind]])
        left = max(sum(measured[kind][0]) for kind in "np")
        centre = snap(max(left, half) if rows[0][1] or rows[1][1] else 0.0)
        for kind, (forward, backward) in zip("np", rows):
            cursor = snap(centre - sum(measured[kind][0])) if centre else 0.0
            for key in forward:
                cursor = self.column(kind, key, cursor, False)
            cursor = centre
            for key in backward:
                cursor = self.column(kind, key, cursor, True)
        self.width = snap(max(self.row_end("n"), self.row_end("p"),
                              2 * centre if centre else 0.0))

    def pcell(self, kind, key):
        _, _, _, _, width, length = self.sample[key]
        pcell = self.devices("nmos" if kind == "n" else "pmos", w=width, l=length, ng=1)
        strips = sorted((p.bounding_box()[0][0] + p.bounding_box()[1][0]) / 2
                        for p in pcell.polygons if (p.layer, p.datatype) == METAL[1])
        poly = [p.bounding_box() for p in pcell.polygons if (p.layer, p.datatype) == GATPOLY][0]
        return pcell, strips[0], strips[-1], poly[0][0], poly[1][0], float(width.rstrip("u"))

    def measure(self, key):
        if key == "tie":
            return 0.6
        length = float(self.sample[key][5].rstrip("u"))
        # strip to strip is l + 0.38 in the kit's PCell
        return snap(0.3 + PITCH + length + 0.38 + 0.3)

    def column(self, kind, key, cursor, mirrored):
        if key == "tie":
            slot = snap(cursor + 0.3)
            self.devices.via(self.cell, slot, sum(VSS_RAIL if kind == "n" else VDD_RAIL) / 2, 1, 2)
            self.columns[kind].append((key, {"rail": slot}, None))
            return slot + 0.3

        _, drain, gate, source, _, _ = self.sample[key]
        pcell, left, right, poly0, poly1, active_height = self.pcell(kind, key)
        y0 = NMOS_BOTTOM if kind == "n" else PMOS_TOP - active_height
        if mirrored:
            origin = snap(cursor + 0.3 + right)
            cell_x = lambda local: snap(origin - local)
            place(self.cell, pcell, origin, y0, rotation=math.pi, x_reflection=True)
            slot_gate = snap(cell_x(left) + PITCH)
            gate_x0, gate_x1 = cell_x(poly1), cell_x(poly0)
            end = slot_gate + 0.3
        else:
            slot_gate = snap(cursor + 0.3)
            origin = snap(slot_gate + PITCH - left)
            cell_x = lambda local: snap(origin + local)
            place(self.cell, pcell, origin, y0)
            gate_x0, gate_x1 = cell_x(poly0), cell_x(poly1)
            end = cell_x(right) + 0.3
        slots = {"gate": slot_gate, "left": cell_x(left), "right": cell_x(right)}
        middle = y0 + active_height / 2

        # gate contact beyond the active edge, towards the rail
        if kind == "n":
            contact, edge = NMOS_BOTTOM - GATE_REACH, NMOS_BOTTOM
        else:
            contact, edge = PMOS_TOP + GATE_REACH, PMOS_TOP
        rect(self.cell, GATPOLY, gate_x0, edge, gate_x1, contact)
        rect(self.cell, GATPOLY, min(slot_gate - 0.15, gate_x0), contact - 0.15,
             max(slot_gate + 0.15, gate_x1), contact + 0.15)
        self.devices.via(self.cell, slot_gate, contact, 0, 2)
        landing(self.cell, slot_gate, contact)

        # a rail strip goes straight to the rail, the others up to Metal2
        rail = RAIL[kind]
        if rail in (drain, source):
            near = VSS_RAIL[1] if kind == "n" else VDD_RAIL[0]
            x = slots.pop("left")
            rect(self.cell, METAL[1], x - 0.08, near, x + 0.08, middle)
        for side in ("left", "right"):
            if side in slots:
                self.devices.via(self.cell, slots[side], middle, 1, 2)
                landing(self.cell, slots[side], middle)
        self.columns[kind].append((key, slots, (middle, contact)))
        return end

    def row_end(self, kind):
        ends = [max(slots.values()) for _, slots, _ in self.columns[kind]]
        return (max(ends) + 0.3) if ends else 0.0


def terminals_of(template, origin, mirrored, lookup, group):
    """(net, x, y, channel) of one placed group, with a rail reached through a gate kept apart per group."""
    found = []
    for kind in "np":
        channel = "bottom" if kind == "n" else "top"
        rail = RAIL[kind]
        for key, slots, heights in template.columns[kind]:
            def x_of(local):
                return snap(origin + template.width - local if mirrored else origin + local)
            if key == "tie":
                y = sum(VSS_RAIL if kind == "n" else VDD_RAIL) / 2
                found.append((f"{rail}@{group}", x_of(slots["rail"]), y, channel))
                continue
            drain, gate, source = lookup(key)
            middle, contact = heights
            if gate in RAIL.values():
                gate = f"{gate}@{group}"
            found.append((gate, x_of(slots["gate"]), contact, channel))
            if rail in (drain, source):
                found.append((source if drain == rail else drain, x_of(slots["right"]), middle, channel))
            else:
                found.append((source, x_of(slots["left"]), middle, channel))
                found.append((drain, x_of(slots["right"]), middle, channel))
    return found


def pack(intervals, partner, first, step, apart=()):
    """Left-edge packing that keeps a pair of mirrored nets on one track: net -> (y, x0, x1).

    Nets in apart go on the outermost track, one empty track beyond the rest.
    """
    rows, placed = [], {}

    def fits(row, x0, x1):
        return all(x1 + 0.145 + 0.25 <= a - 0.145 or b + 0.145 + 0.25 <= x0 - 0.145 for a, b in row)

    ordered = sorted(intervals.items(), key=lambda item: (item[0] in apart, item[1][0], item[0]))
    for net, (x0, x1) in ordered:
        if net in placed:
            continue
        if net in apart and not any(name in apart for name in placed):
            rows += [[], []]
        group = [(net, x0, x1)]
        other = partner.get(net)
        if other and other != net and other in intervals:
            ox0, ox1 = intervals[other]
            if ox0 > x1 + 0.6 or x0 > ox1 + 0.6:
                group.append((other, ox0, ox1))
        start = len(rows) - 1 if net in apart else 0
        for index, row in enumerate(rows + [[]]):
            if index < start:
                continue
            if all(fits(row, a, b) for _, a, b in group) and (len(group) == 1 or fits([group[0][1:]], *group[1][1:])):
                break
        if index == len(rows):
            rows.append([])
        for name, a, b in group:
            rows[index].append((a, b))
            placed[name] = (snap(first + step * index), a, b)
    return placed, len(rows)


def draw(devices):
    subckts, ports, instances = read_schematic()
    top_devices = subckts["pfd"]
    ff_devices = subckts["pfd_ff"]

    def pick(source, prefix, rows):
        keys = [key for row in rows for part in row for key in part if key != "tie"]
        return {key: source[prefix + key] for key in keys}

    templates = {
        "in": Template(devices, "pfd_in", IN_ROWS, pick(top_devices, "xrin", IN_ROWS)),
        "ff": Template(devices, "pfd_ff", FF_ROWS, pick(ff_devices, "x", FF_ROWS)),
        "out": Template(devices, "pfd_out", OUT_ROWS, pick(top_devices, "xu", OUT_ROWS)),
        "reset": Template(devices, "pfd_reset", RESET_ROWS, pick(top_devices, "", RESET_ROWS)),
    }

    def top_lookup(prefix):
        return lambda key: top_devices[prefix + key][1:4]

    def ff_lookup(instance):
        mapping = dict(zip(ports["pfd_ff"], instances[instance][1]))
        return lambda key: tuple(mapping.get(net, f"{instance}_{net}") for net in ff_devices["x" + key][1:4])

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
    placed_groups = []
    cursor = 0.0
    for index, (name, mirrored, lookup) in enumerate(floorplan):
        template = templates[name]
        if mirrored:
            cell.add(gdstk.Reference(template.cell, (cursor + template.width, 0),
                                     rotation=math.pi, x_reflection=True))
        else:
            cell.add(gdstk.Reference(template.cell, (cursor, 0)))
        placed_groups.append(terminals_of(template, cursor, mirrored, lookup, index))
        cursor = snap(cursor + template.width)
    width = cursor
    terminals = [terminal for group in placed_groups for terminal in group]

    # mirrored nets, from the groups' own pairing about the centre
    partner = {}
    for index in range(len(floorplan) // 2):
        for (a, *_), (b, *_) in zip(placed_groups[index], placed_groups[-1 - index]):
            partner[a], partner[b] = b, a

    nets = {}
    for net, x, y, channel in terminals:
        nets.setdefault(net, {"bottom": [], "top": []})[channel].append((x, y))

    def needs_spine(net):
        sides = nets[net]
        return bool(sides["bottom"] and sides["top"]) or net in OUTPUTS + INPUTS

    # spines on free Metal4 columns, mirrored pairs at mirrored places
    spine_grid = [snap(0.3 + PITCH * k) for k in range(int((width / 2 - 0.3) / PITCH) + 1)]
    spine_grid = sorted(set(spine_grid + [snap(width - x) for x in spine_grid] + [snap(width / 2)]))
    spines = {}

    def free(x):
        return all(abs(x - other) >= PITCH - 0.001 for other in spines.values())

    order = sorted(nets, key=lambda n: (-len(nets[n]["bottom"] + nets[n]["top"]), n))
    for net in order:
        other = partner.get(net, net)
        if net in spines or not (needs_spine(net) or needs_spine(other)):
            continue
        xs = sorted(x for x, _ in nets[net]["bottom"] + nets[net]["top"])
        want = xs[len(xs) // 2]
        if other == net:
            slot = min((s for s in spine_grid if free(s)), key=lambda s: abs(s - want))
            spines[net] = slot
        else:
            slot = min((s for s in spine_grid
                        if free(s) and free(snap(width - s)) and abs(2 * s - width) >= PITCH),
                       key=lambda s: abs(s - want))
            spines[net], spines[other] = slot, snap(width - slot)

    # channel tracks; a short one is stretched to the Metal3 minimum area
    tracks, count = {}, {}
    for channel, first, step in (("bottom", BOTTOM_FIRST, -TRACK), ("top", TOP_FIRST, TRACK)):
        intervals = {}
        for net, sides in nets.items():
            xs = [x for x, _ in sides[channel]]
            other = partner.get(net, net)
            if not xs and not (net in spines and nets[other][channel]):
                continue
            if net in spines:
                xs.append(spines[net])
            x0, x1 = min(xs), max(xs)
            if x1 - x0 < 0.5:
                middle = (x0 + x1) / 2
                x0, x1 = snap(middle - 0.25), snap(middle + 0.25)
            intervals[net] = (x0, x1)
        tracks[channel], count[channel] = pack(intervals, partner, first, step, APART)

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

    # a port's spine runs to the edge, and so does its partner's without a pin
    for net, x in spines.items():
        ends = {net, partner.get(net, net)}
        ys = [tracks[c][net][0] for c in ("bottom", "top") if net in tracks[c]]
        if ends & set(OUTPUTS):
            ys.append(top_edge)
        if ends & set(INPUTS):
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
        # the kit's deck flags an ntap whose buried layer reaches past the well's edge (NBL.a)
        x = snap(0.8 + (width - 2.6) * index / max(taps - 1, 1))
        place(cell, ptap, x, sum(VSS_RAIL) / 2 - 0.25)
        place(cell, ntap, x, sum(VDD_RAIL) / 2 - 0.5)
    pin(cell, "vss", 1, 0, VSS_RAIL[0], 1.0, VSS_RAIL[1])
    pin(cell, "vdd", 1, 0, VDD_RAIL[0], 1.0, VDD_RAIL[1])
    return cell
