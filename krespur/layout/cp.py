"""Charge pump on the kit's PCells: rows of single-finger devices with routing over each row."""
import math
from pathlib import Path

import gdstk

from krespur import netlist
from krespur.layout import GATPOLY, METAL, NWELL, pin, place, rect

SCHEMATIC = Path(__file__).resolve().parents[2] / "cells/cp_core.spice"

MAX_FINGER = 10.0
PITCH = 0.55          # Metal2 slots
TRACK = 0.5           # Metal3 tracks
SPINE = 0.6           # Metal4 spines
RAIL = (0.0, 1.2)     # rail above each row's base
ACTIVE = 2.1          # active bottom above the base
CONTACT = 1.6         # gate contacts
FIRST_TRACK = 0.4
ROW_GAP = 1.2
WELL_MARGIN = 0.5
TAP_SPACING = 8.0
X0 = 4.5              # first device column
VSS_STRAP = (0.4, 1.4)
VDD_STRAP = (1.8, 2.8)
IBIAS_SPINE = 3.5
TAB = 6.0             # cap terminal strips left of each cap

RAILS = {"n": "vss", "p": "vdd", "r": "vss"}
TOP_PORTS = ["up", "upb", "dn", "dnb", "en", "preset"]
BOTTOM_PORTS = ["out", "hold"]

# loop filter nets, kept clear of the switch controls and switched sources
QUIET = ["out", "hold"]
NOISY = ["up", "upb", "dn", "dnb", "sup", "sdn", "sud", "sdd"]
CLEARANCE = 3.0

# the up and down controls keep the same clearance from each other. side by side, each spine took
# 2 fF from its neighbour of the other path, whose edge then moved this one's switch edge whenever the
# two came within about 150 ps, and the pump gain rose there
UP_SIDE = ["up", "upb", "sup", "sud"]
DOWN_SIDE = ["dn", "dnb", "sdn", "sdd"]

# a complement's spine beside its own
PARTNER = {"upb": "up", "dnb": "dn"}

# finger width equal to the 2 um diode xpre_da, whose threshold the sink copies
FINGERS = {"xpre_sink": 20}

# rows from the bottom; a list is one common-centroid group with rail dummies at its ends.
# the switches stand at the left end of their rows and the cascodes at the right, so that
# out leaves its rows clear of the switch controls and the switched sources
ROWS = [
    ("r", ["xrtop", "xrclamp_up"]),
    ("r", ["xrbot", "xrz"]),
    ("n", ["xpre_n", "xdiv_sw", "xpre_sink_sw", ["xpre_sink", "xpre_da"], "xpre_db", "xpre_mirror",
           "xpre_da_off", "xpre_db_off"]),
    ("n", ["xen_n", "xvbn_off", "xdischarge", "xncas", "xpcas_sink", "xclamp_up_sink", "xamp_ntail",
           ["xamp_n1", "xamp_n2"], "xamp_fold1", "xamp_fold2", "xamp_load2", "xrclamp_dn"]),
    ("p", ["xen_p", "xvbp_off", "xpcas", ["xref", "xbias", "xncas_feed", "xclamp_dn_feed", "xamp_ptail"],
           ["xamp_p1", "xamp_p2"], "xamp_load1", "xamp_diode", "xamp_mirror",
           "xpre_p", "xpre_tail_on", "xpre_tail_off", "xpre_tail", ["xpre_a", "xpre_b"], "xpre_source",
           "xpre_k", "xpre_k_off"]),
    ("n", ["xdn_sw", "xdn_clamp", "xdn_dummy_sw", "xdn_dummy_clamp", "xref_sw", "xrep_dn_sw",
           ["xref_src", "xdn_src", "xrep_dn_src", "xdn_dummy"], ["xref_cas", "xdn_cas", "xrep_dn_cas"]]),
    ("p", ["xup_sw", "xup_clamp", "xup_dummy_sw", "xup_dummy_clamp", "xrep_up_sw",
           ["xup_src", "xrep_up_src", "xup_dummy"], ["xup_cas", "xrep_up_cas"]]),
]

# capacitor columns right of the rows, from the bottom, the first cap of each on the given row
CAPS = [[("xcvbp", 0), ("xcclamp_up", None)], [("xcc", 0), ("xcclamp_dn", None)]]


def snap(value):
    return round(value / 0.005) * 0.005


def um(text):
    return float(text.rstrip("u"))


def read_schematic():
    """Elements of cp_core: name -> dict of kind, nets and sizes."""
    elements = {}
    for inst in netlist.read([SCHEMATIC])["cp_core"].instances:
        if inst.model.startswith("sg13_lv"):
            kind = "n" if "nmos" in inst.model else "p"
            # the wrapper ties sense to rep
            nets = {key: "rep" if net == "sense" else net for key, net in zip("dgsb", inst.nodes)}
        else:
            kind = "r" if inst.model == "rppd" else "c"
            nets = {"a": inst.nodes[0], "b": inst.nodes[1]}
        elements[inst.name] = {"kind": kind, "nets": nets, "w": um(inst.params["w"]), "l": um(inst.params["l"])}
    return elements


def fingers(name, element):
    return FINGERS.get(name, math.ceil(element["w"] / MAX_FINGER - 1e-9))


def centroid_order(counts):
    """A sequence with every device's fingers centred on the middle and spread along it."""
    names = list(counts)
    total = sum(counts.values())
    # start from mirrored round robin
    sequence = []
    left = dict(counts)
    while len(sequence) < total:
        for name in names if (len(sequence) // len(names)) % 2 == 0 else names[::-1]:
            if left[name]:
                sequence.append(name)
                left[name] -= 1
    middle = (total - 1) / 2

    # the first two devices of a group are the pair that must match
    weight = {name: 10 if index < 2 else 1 for index, name in enumerate(names)}

    def cost(seq):
        spread = sum(weight[name] * (sum(i for i, n in enumerate(seq) if n == name) / counts[name] - middle) ** 2
                     for name in names)
        runs = sum(1 for a, b, c in zip(seq, seq[1:], seq[2:]) if a == b == c)
        return spread * 100 + runs

    def swapped(seq, *pairs):
        trial = list(seq)
        for i, j in pairs:
            trial[i], trial[j] = trial[j], trial[i]
        return trial

    # single swaps, then pairs of swaps where no single one helps
    pairs = [(i, j) for i in range(total) for j in range(i + 1, total)]
    best = cost(sequence)
    while True:
        trial = min((swapped(sequence, pair) for pair in pairs), key=cost, default=sequence)
        if cost(trial) >= best - 1e-9:
            trial = min((swapped(sequence, a, b) for a in pairs for b in pairs if a < b), key=cost, default=sequence)
        if cost(trial) >= best - 1e-9:
            break
        sequence, best = trial, cost(trial)
    return sequence


class Row:
    def __init__(self, kind, entries, elements, devices):
        self.kind = kind
        self.rail = RAILS[kind]
        self.columns = []
        for entry in entries:
            if isinstance(entry, list):
                counts = {name: fingers(name, elements[name]) for name in entry}
                first = elements[entry[0]]
                width = first["w"] / counts[entry[0]]
                self.columns.append(("dummy", width, first["l"]))
                self.columns += [("mos", name) for name in centroid_order(counts)]
                self.columns.append(("dummy", width, first["l"]))
            elif elements[entry]["kind"] == "r":
                self.columns.append(("res", entry))
            else:
                self.columns += [("mos", entry)] * fingers(entry, elements[entry])
        self.elements = elements
        self.devices = devices
        self.height = 0.0

    def pcell(self, column):
        if column[0] == "dummy":
            width, length = column[1], column[2]
        else:
            element = self.elements[column[1]]
            width, length = element["w"] / fingers(column[1], element), element["l"]
        name = "nmos" if self.kind == "n" else "pmos"
        return self.devices(name, w=f"{snap(width):g}u", l=f"{length:g}u", ng=1), snap(width)

    def layout(self, x_start):
        """Places columns in local coordinates: shapes to draw and terminals (net, x, y)."""
        self.shapes, self.terminals = [], []
        cursor = x_start
        top = 0.0
        for column in self.columns:
            if column[0] == "res":
                cursor, height = self.resistor(column[1], cursor)
            else:
                cursor, height = self.transistor(column, cursor)
            top = max(top, height)
        self.x0, self.x1 = x_start, snap(cursor)
        self.active_top = ACTIVE + top

    def resistor(self, name, cursor):
        element = self.elements[name]
        width, length = element["w"], element["l"]
        cell = self.devices("rppd", w=f"{width:g}u", l=f"{length:g}u", b=0)
        # turned a quarter, the body runs along the row
        origin = snap(cursor + 0.6 + length + 0.61)
        self.shapes.append(("ref", cell, origin, ACTIVE, math.pi / 2))
        middle = ACTIVE + width / 2
        for x, net in ((origin + 0.28, element["nets"]["a"]), (snap(origin - length - 0.28), element["nets"]["b"])):
            self.shapes.append(("via", x, middle, 1, 2))
            self.terminals.append((net, snap(x), middle))
        return snap(origin + 0.61 + 0.6), width

    def transistor(self, column, cursor):
        cell, width = self.pcell(column)
        strips = sorted((p.bounding_box()[0][0] + p.bounding_box()[1][0]) / 2
                        for p in cell.polygons if (p.layer, p.datatype) == METAL[1])
        poly = [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == GATPOLY][0]
        left, right = strips[0], strips[-1]
        gate_slot = snap(cursor + 0.3)
        origin = snap(gate_slot + PITCH - left)
        self.shapes.append(("ref", cell, origin, ACTIVE, 0))
        if column[0] == "dummy":
            nets = {"g": self.rail, "s": self.rail, "d": self.rail}
        else:
            nets = self.elements[column[1]]["nets"]
        middle = ACTIVE + width / 2

        # gate contact below the active edge
        gate_x0, gate_x1 = snap(origin + poly[0][0]), snap(origin + poly[1][0])
        self.shapes.append(("rect", GATPOLY, gate_x0, ACTIVE, gate_x1, CONTACT))
        self.shapes.append(("rect", GATPOLY, min(gate_slot - 0.15, gate_x0), CONTACT - 0.15,
                            max(gate_slot + 0.15, gate_x1), CONTACT + 0.15))
        self.shapes.append(("rect", METAL[1], gate_slot - 0.145, CONTACT - 0.17, gate_slot + 0.145, CONTACT + 0.17))
        if nets["g"] == self.rail:
            self.shapes.append(("via", gate_slot, CONTACT, 0, 1))
            self.shapes.append(("rect", METAL[1], gate_slot - 0.145, RAIL[1] - 0.1, gate_slot + 0.145, CONTACT))
        else:
            self.shapes.append(("via", gate_slot, CONTACT, 0, 2))
            self.terminals.append((nets["g"], gate_slot, CONTACT))

        # source on the left strip, drain on the right
        for local, net in ((left, nets["s"]), (right, nets["d"])):
            x = snap(origin + local)
            if net == self.rail:
                self.shapes.append(("rect", METAL[1], x - 0.08, RAIL[1] - 0.1, x + 0.08, middle))
            else:
                self.shapes.append(("via", x, middle, 1, 2))
                self.shapes.append(("rect", METAL[1], x - 0.145, middle - 0.17, x + 0.145, middle + 0.17))
                self.terminals.append((net, x, middle))
        return snap(origin + right + 0.3), width


def pack(intervals):
    """Left-edge packing of net intervals onto tracks: net -> track index."""
    rows, placed = [], {}
    for net, (x0, x1) in sorted(intervals.items(), key=lambda item: (item[1][0], item[0])):
        for index, row in enumerate(rows):
            if all(x1 + 0.145 + 0.25 <= a - 0.145 or b + 0.145 + 0.25 <= x0 - 0.145 for a, b in row):
                break
        else:
            index = len(rows)
            rows.append([])
        rows[index].append((x0, x1))
        placed[net] = index
    return placed, len(rows)


def stack(cell, devices, x, y, bottom, top):
    devices.via(cell, x, y, bottom, top)
    # inner pads of a lone stack are under the metal minimum area
    for level in range(max(bottom, 1) + 1, min(top, 5) + 1):
        rect(cell, METAL[level], x - 0.6, y - 0.6, x + 0.6, y + 0.6)


def draw(devices):
    elements = read_schematic()
    rows = [Row(kind, entries, elements, devices) for kind, entries in ROWS]
    for row in rows:
        row.layout(X0)
    rows_right = snap(max(row.x1 for row in rows) + 0.5)

    # cap columns and their terminal strips
    cap_cells = {}
    cap_x = {}
    x = rows_right + TAB
    for column in CAPS:
        size = max(elements[name]["w"] for name, _ in column)
        for name, _ in column:
            element = elements[name]
            cap_cells[name] = devices("cmim", w=f"{element['w']:g}u", l=f"{element['l']:g}u")
            cap_x[name] = x
        x = snap(x + size + 3.0 + TAB)
    width = snap(x - TAB + 2.0)

    def strips(name):
        # top plate strip on TopMetal1, bottom plate strip on Metal5
        return snap(cap_x[name] - 4.6), snap(cap_x[name] - 1.8)

    def place_rows(cap_rows):
        """Spines, tracks and row bases for caps whose terminals go to the given rows."""
        extra = [[] for _ in rows]
        for name, index in cap_rows.items():
            top_strip, bottom_strip = strips(name)
            nets = elements[name]["nets"]
            extra[index] += [(nets["a"], top_strip, "top"), (nets["b"], bottom_strip, "bottom")]

        present = {}
        for index, row in enumerate(rows):
            for net, _, _ in row.terminals:
                present.setdefault(net, set()).add(index)
            for net, _, _ in extra[index]:
                present.setdefault(net, set()).add(index)

        # spines, one column for each net, with the loop filter's nets kept clear of the noisy ones
        spines = {"ibias": IBIAS_SPINE}
        grid = [snap(X0 + SPINE * k) for k in range(int((rows_right - X0) / SPINE))]
        wanted = [net for net in present if net not in ("vdd", "vss", "ibias")
                  and (len(present[net]) > 1 or net in TOP_PORTS + BOTTOM_PORTS)]
        for net in sorted(wanted, key=lambda n: (n not in QUIET + NOISY, n)):
            xs = sorted(x for row in rows for n, x, _ in row.terminals if n == net)
            target = spines.get(PARTNER.get(net), xs[len(xs) // 2])
            taken = set(spines.values())
            apart = NOISY if net in QUIET else QUIET if net in NOISY else []
            apart = apart + (DOWN_SIDE if net in UP_SIDE else UP_SIDE if net in DOWN_SIDE else [])
            avoid = [spines[other] for other in apart if other in spines]
            spines[net] = min((s for s in grid if s not in taken and all(abs(s - a) >= CLEARANCE for a in avoid)),
                              key=lambda s: abs(s - target))

        tracks, bases = [], []
        base = 0.0
        for index, row in enumerate(rows):
            intervals = {}
            for net, x, _ in row.terminals + [(n, x, None) for n, x, _ in extra[index]]:
                intervals.setdefault(net, []).append(x)
            for net, xs in intervals.items():
                if net in spines:
                    xs.append(spines[net])
                if net == "vss":
                    xs.append(sum(VSS_STRAP) / 2)
                if net == "vdd":
                    xs.append(sum(VDD_STRAP) / 2)
                x0, x1 = min(xs), max(xs)
                if x1 - x0 < 0.5:
                    x0, x1 = snap((x0 + x1) / 2 - 0.25), snap((x0 + x1) / 2 + 0.25)
                intervals[net] = (x0, x1)
            quiet = {net: span for net, span in intervals.items() if net in QUIET}
            if quiet and any(net in NOISY for net in intervals):
                # quiet tracks go over the rail, under a vss track that runs from the strap past their ends
                placed, count = pack(quiet)
                others = {net: span for net, span in intervals.items() if net not in quiet and net != "vss"}
                shield_end = max([x1 for _, x1 in quiet.values()] + [intervals.get("vss", (0, 0))[1]])
                intervals["vss"] = (sum(VSS_STRAP) / 2, shield_end)
                placed["vss"] = count
                rest, more = pack(others)
                placed.update({net: count + 1 + k for net, k in rest.items()})
                count += 1 + more
            else:
                placed, count = pack(intervals)
            ys = {net: snap(base + FIRST_TRACK + TRACK * k) for net, k in placed.items()}
            top = max(base + row.active_top + (WELL_MARGIN if row.kind == "p" else 0.0),
                      base + FIRST_TRACK + TRACK * (count - 1) + 0.3)
            tracks.append({net: (ys[net], intervals[net]) for net in placed})
            bases.append(base)
            row.height = top - base
            base = snap(top + ROW_GAP + (WELL_MARGIN if index + 1 < len(rows) and rows[index + 1].kind == "p" else 0))
        return spines, tracks, bases, extra

    # caps stack in their columns, each wired to the first row whose tracks lie along its strips.
    # a second pass follows the rows' final heights
    def cap_rows_for(bases):
        chosen, feet = {}, {}
        for column in CAPS:
            foot = None
            for name, index in column:
                if index is None:
                    index = next(i for i, b in enumerate(bases) if b + FIRST_TRACK >= foot + 0.5)
                else:
                    foot = bases[index]
                chosen[name], feet[name] = index, foot
                foot = snap(foot + elements[name]["w"] + 3.0)
        return chosen, feet

    cap_rows, cap_y = cap_rows_for(place_rows({})[2])
    for _ in range(4):
        spines, tracks, bases, extra = place_rows(cap_rows)
        again, cap_y = cap_rows_for(bases)
        if again == cap_rows:
            break
        cap_rows = again
    for name, index in cap_rows.items():
        nets = elements[name]["nets"].values()
        if any(tracks[index][net][0] > cap_y[name] + elements[name]["w"] - 0.6 for net in nets):
            raise ValueError(f"{name} is too short for the tracks of row {index}")

    cell = gdstk.Cell("cp")

    # rows
    for row, base in zip(rows, bases):
        for shape in row.shapes:
            if shape[0] == "ref":
                _, device, x, y, rotation = shape
                place(cell, device, x, base + y, rotation=rotation)
            elif shape[0] == "rect":
                _, layer, x0, y0, x1, y1 = shape
                rect(cell, layer, x0, base + y0, x1, base + y1)
            else:
                _, x, y, bottom, top = shape
                devices.via(cell, x, base + y, bottom, top)
        rect(cell, METAL[1], 0, base + RAIL[0], width, base + RAIL[1])
        taps = max(2, int((row.x1 - row.x0) / TAP_SPACING) + 1)
        tap = devices("ntap1", w="1u", l="1u") if row.kind == "p" else devices("ptap1", w="1u", l="0.5u")
        for k in range(taps):
            x = snap(row.x0 + (row.x1 - row.x0 - 1.0) * k / (taps - 1))
            place(cell, tap, x, base + sum(RAIL) / 2 - (0.5 if row.kind == "p" else 0.25))
        if row.kind == "p":
            rect(cell, NWELL, X0 - 1.0, base - WELL_MARGIN, row.x1 + 0.5, base + row.active_top + WELL_MARGIN)

    # stubs and tracks
    for row, base, row_tracks in zip(rows, bases, tracks):
        for net, x, y in row.terminals:
            track_y = row_tracks[net][0]
            y0, y1 = sorted((base + y, track_y))
            # a short stub is as wide as its two pads, to leave no notch between them
            half = 0.145 if y1 - y0 < 0.6 else 0.1
            if y1 - y0 < 0.8:
                y0, y1 = (y0 + y1) / 2 - 0.4, (y0 + y1) / 2 + 0.4
            rect(cell, METAL[2], x - half, y0 - 0.1, x + half, y1 + 0.1)
            devices.via(cell, x, track_y, 2, 3)
        for net, (y, (x0, x1)) in row_tracks.items():
            rect(cell, METAL[3], x0 - 0.145, y - 0.1, x1 + 0.145, y + 0.1)
            if net in spines:
                devices.via(cell, spines[net], y, 3, 4)
            if net in ("vss", "vdd"):
                strap = VSS_STRAP if net == "vss" else VDD_STRAP
                devices.via(cell, sum(strap) / 2, y, 2, 3)

    # edges
    bottom_edge = snap(min(bases[0] - 0.6, min(cap_y.values()) - 1.0))
    top_edge = snap(max(max(b + r.height for b, r in zip(bases, rows)) + 0.6,
                        max(cap_y[name] + elements[name]["w"] + 1.0 for name in cap_rows)))

    # spines, the ports' ones to their edge
    for net, x in spines.items():
        ys = [t[net][0] for t in tracks if net in t]
        if not ys:
            continue
        if net in TOP_PORTS:
            ys.append(top_edge)
        if net in BOTTOM_PORTS:
            ys.append(bottom_edge)
        rect(cell, METAL[4], x - 0.1, max(min(ys) - 0.1, bottom_edge), x + 0.1, min(max(ys) + 0.1, top_edge))
        if net in TOP_PORTS:
            pin(cell, net, 4, x - 0.1, top_edge - 0.5, x + 0.1, top_edge)
        if net in BOTTOM_PORTS:
            pin(cell, net, 4, x - 0.1, bottom_edge, x + 0.1, bottom_edge + 0.5)
    ibias_y = sorted(t["ibias"][0] for t in tracks if "ibias" in t)[0]
    pin(cell, "ibias", 4, 0, ibias_y - 0.3, IBIAS_SPINE + 0.1, ibias_y + 0.3)

    # caps with their terminal strips
    for name, index in cap_rows.items():
        element = elements[name]
        size = element["w"]
        x, y = cap_x[name], cap_y[name]
        place(cell, cap_cells[name], x, y)
        top_strip, bottom_strip = strips(name)
        rect(cell, METAL[5], bottom_strip - 1.2, y - 0.6, x, y + size + 0.6)
        rect(cell, METAL[6], top_strip - 1.0, y - 1.0, x + size - 0.3, y + size - 0.3)
        track = tracks[index]
        stack(cell, devices, top_strip, track[element["nets"]["a"]][0], 3, 6)
        stack(cell, devices, bottom_strip, track[element["nets"]["b"]][0], 3, 5)

    # supply straps
    for (x0, x1), net in ((VSS_STRAP, "vss"), (VDD_STRAP, "vdd")):
        ys = [y for row_tracks in tracks for other, (y, _) in row_tracks.items() if other == net]
        rect(cell, METAL[2], x0, bases[0], x1, max(ys + [bases[-1] + RAIL[1]]) + 0.2)
        for row, base in zip(rows, bases):
            if row.rail == net:
                devices.via(cell, (x0 + x1) / 2, base + sum(RAIL) / 2, 1, 2, 2, 3)
    vss_row = next(i for i, r in enumerate(rows) if r.rail == "vss")
    vdd_row = next(i for i, r in enumerate(rows) if r.rail == "vdd")
    for net, index in (("vss", vss_row), ("vdd", vdd_row)):
        base = bases[index]
        pin(cell, net, 1, 0, base + RAIL[0], 0.4, base + RAIL[1])
        pin(cell, net, 1, width - 0.4, base + RAIL[0], width, base + RAIL[1])
    return cell
