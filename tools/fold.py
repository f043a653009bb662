"""Folds the gate fingers of a Magic extraction back into the schematic's devices.

Magic keeps every gate finger as a device of its own, which the loop's transient
pays for at every time point. The folded netlist holds one device for each
schematic device, with the drawn fingers' total width, junction areas and
perimeters and ng set to the drawn count, under the schematic's instance names
and hierarchy, and keeps every wiring capacitor of the extraction. Each folded
subcircuit also takes the nets below it as ports, so that every net keeps the
flat name that the extraction gives it (x1/n as x1_n) at the cell's top.
"""
import argparse
import sys
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from krespur import netlist  # noqa: E402

MOS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
RESISTORS = {"rppd", "rhigh", "rsil"}
WIDTH_TOLERANCE = 0.01


@dataclass
class Scope:
    path: tuple
    subckt: str
    ports: list
    devices: list = field(default_factory=list)
    children: list = field(default_factory=list)
    nets: set = field(default_factory=set)
    capacitors: list = field(default_factory=list)
    other: list = field(default_factory=list)
    instance: netlist.Instance = None

    def name(self, cell):
        return "__".join((cell,) + self.path)

    def subtree(self):
        nets = set(self.nets)
        for child in self.children:
            nets |= child.subtree()
        return nets

    def walk(self):
        yield self
        for child in self.children:
            yield from child.walk()


def flatten(subckts, name, path=(), portmap=None, instance=None):
    """The schematic's instance tree, every net under the name that Magic's extraction gives it."""
    subckt = subckts[name]
    portmap = portmap or {port: port for port in subckt.ports}

    def flat(net):
        if net in portmap:
            return portmap[net]
        if net == "0":
            return net
        return "_".join(path + (net,))

    ports = list(dict.fromkeys(portmap[port] for port in subckt.ports))
    scope = Scope(path, name, ports, instance=instance)
    for inst in subckt.instances:
        nodes = [flat(node) for node in inst.nodes]
        if inst.model in subckts:
            child_map = dict(zip(subckts[inst.model].ports, nodes))
            scope.children.append(flatten(subckts, inst.model, path + (inst.name,), child_map, inst))
        else:
            scope.devices.append(netlist.Instance(inst.name, nodes, inst.model, dict(inst.params)))
        scope.nets.update(nodes)
    scope.nets -= {"0"}
    return scope


def value(params, key):
    return netlist.number(params[key]) if key in params else 0.0


def signature(device):
    model, nodes, params = device.model, device.nodes, device.params
    if model in MOS:
        drain, gate, source, bulk = nodes
        return (model, gate, bulk, frozenset((drain, source)), round(value(params, "l") * 1e9))
    if model in RESISTORS:
        return (model, frozenset(nodes[:2]), tuple(nodes[2:]), round(value(params, "w") * 1e9))
    return (model, tuple(nodes), round(value(params, "w") * 1e9), round(value(params, "l") * 1e9))


def shorted(device):
    return len(set(device.nodes)) == 1


def partition(targets, fingers):
    """Fingers shared among schematic devices of one signature, each to its own total width."""
    need = {device.name: value(device.params, "w") for device in targets}
    groups = {device.name: [] for device in targets}
    for finger in sorted(fingers, key=lambda finger: -value(finger.params, "w")):
        width = value(finger.params, "w")
        name = max(need, key=lambda key: need[key])
        groups[name].append(finger)
        need[name] -= width
    return groups


def fold_mos(device, fingers):
    drain = device.nodes[0]
    width = sum(value(finger.params, "w") for finger in fingers)

    # a finger drawn the other way round has its junctions swapped
    drain_area = sum(value(f.params, "ad" if f.nodes[0] == drain else "as") for f in fingers)
    source_area = sum(value(f.params, "as" if f.nodes[0] == drain else "ad") for f in fingers)
    drain_perimeter = sum(value(f.params, "pd" if f.nodes[0] == drain else "ps") for f in fingers)
    source_perimeter = sum(value(f.params, "ps" if f.nodes[0] == drain else "pd") for f in fingers)

    wanted = value(device.params, "w")
    if abs(width - wanted) > WIDTH_TOLERANCE * wanted:
        raise ValueError(f"{device.name}: drawn {width * 1e6:.3f} um against {wanted * 1e6:.3f} um")
    params = {
        "w": f"{width * 1e6:.6g}u", "l": device.params["l"], "ng": str(len(fingers)),
        "as": f"{source_area * 1e12:.6g}p", "ad": f"{drain_area * 1e12:.6g}p",
        "ps": f"{source_perimeter * 1e6:.6g}u", "pd": f"{drain_perimeter * 1e6:.6g}u",
    }
    for key, text in fingers[0].params.items():
        if key not in params and key not in {"m"}:
            params[key] = text
    return netlist.Instance(device.name, device.nodes, device.model, params)


def fold_passive(device, units):
    count = int(value(device.params, "m") or 1)
    if len(units) != count:
        raise ValueError(f"{device.name}: {len(units)} drawn units against m={count}")
    params = dict(units[0].params)
    if count > 1:
        params["m"] = str(count)
    return netlist.Instance(device.name, device.nodes, device.model, params)


def fold(scope, extracted):
    drawn = defaultdict(list)
    dropped = 0
    for device in extracted.instances:
        if shorted(device):
            dropped += 1
            continue
        drawn[signature(device)].append(device)

    wanted = defaultdict(list)
    for each in scope.walk():
        for device in each.devices:
            wanted[signature(device)].append((each, device))

    for key, targets in wanted.items():
        found = drawn.pop(key, [])
        if not found:
            raise ValueError(f"no drawn device for {targets[0][1].name} ({key})")
        if key[0] in MOS:
            groups = partition([device for _, device in targets], found)
            folded = {device.name: fold_mos(device, groups[device.name]) for _, device in targets}
        else:
            folded, start = {}, 0
            for _, device in targets:
                count = int(value(device.params, "m") or 1)
                folded[device.name] = fold_passive(device, found[start:start + count])
                start += count
            if start != len(found):
                raise ValueError(f"{len(found) - start} drawn units left over for {key}")
        for each, device in targets:
            each.devices[each.devices.index(device)] = folded[device.name]
    if drawn:
        left = next(iter(drawn.values()))[0]
        raise ValueError(f"drawn device {left.line()} is in no schematic device")
    return dropped


def home(root, nets):
    """The deepest scope that holds all of the nets."""
    best = root
    for scope in root.walk():
        if len(scope.path) > len(best.path) and nets <= scope.subtree():
            best = scope
    return best


def place_parasitics(root, extracted):
    known = root.subtree() | {"0"}
    neighbours = defaultdict(set)
    for _, a, b, _ in extracted.capacitors:
        for net, other in ((a, b), (b, a)):
            if net not in known and other in known:
                neighbours[net].add(other)
    for net, others in neighbours.items():
        home(root, others).nets.add(net)
    known = root.subtree() | {"0"}
    for capacitor in extracted.capacitors:
        nets = {capacitor[1], capacitor[2]} - {"0"}
        if not nets <= known:
            root.nets.update(nets - known)
            known |= nets
        home(root, nets).capacitors.append(capacitor)
    for line in extracted.other:
        nets = {token for token in line.split()[1:3] if token in known and token != "0"}
        home(root, nets or set()).other.append(line)


def exports(scope):
    inner = sorted(scope.subtree() - set(scope.ports))
    return scope.ports + inner


def write_scope(scope, cell, out, top):
    name = cell if top else scope.name(cell)
    ports = scope.ports if top else exports(scope)
    out.append(f".subckt {name} {' '.join(ports)}")
    for device in scope.devices:
        out.append(device.line())
    for child in scope.children:
        out.append(" ".join([child.instance.name, *exports(child), child.name(cell)]))
    for capacitor in scope.capacitors:
        out.append(f"{capacitor[0]} {capacitor[1]} {capacitor[2]} {capacitor[3]:.6g}")
    out.extend(scope.other)
    out.append(f".ends {name}")
    out.append("")
    for child in scope.children:
        write_scope(child, cell, out, False)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("extracted", help="Magic's flat netlist of the cell, from signoff extract")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--schematic", nargs="+", required=True, help="files that define the cell and its subcircuits")
    parser.add_argument("--out", required=True)
    args = parser.parse_args()

    schematic = netlist.read(args.schematic)
    extracted = netlist.read([args.extracted])[args.cell]
    root = flatten(schematic, args.cell)
    dropped = fold(root, extracted)
    place_parasitics(root, extracted)

    out = [f"* {args.cell}, Magic's extraction with its gate fingers folded back (generated by tools/fold.py)", ""]
    write_scope(root, args.cell, out, True)
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text("\n".join(out))

    devices = sum(len(scope.devices) for scope in root.walk())
    fingers = sum(1 for device in extracted.instances if not shorted(device))
    wiring = sum(capacitor[3] for capacitor in extracted.capacitors)
    print(f"{args.cell}: {fingers} drawn devices folded into {devices}, {dropped} shorted dummies dropped, "
          f"{len(extracted.capacitors)} wiring capacitors, {wiring * 1e15:.1f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
