"""Phase margin of the loop over a grid of damping resistor R and main capacitor C, written as a CSV."""
import argparse
import math
import re
import shlex
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from krespur import loopmodel, netlist  # noqa: E402

KEYS = {"icp", "kvco", "divide", "rn", "cn", "notch_hz", "notch", "r", "c", "points", "delay", "vco_cap"}
GROUND = {"0", "vss"}

# rppd and cap_cmim of the kit, typical; rppd's width gains 6 nm in its subcircuit and 6 nm more in
# its model card, which ngspice's .op of the device alone confirms
RPPD_SHEET = 260.0
RPPD_END = 35e-6
RPPD_WIDTH_GAIN = 0.006e-6
RPPD_KAPPA = 1.85
RPPD_BEND = 0.18e-6
CMIM_AREA = 1.5e-3
CMIM_EDGE = 40e-12


# parameters

def read_params(path):
    try:
        params = tomllib.loads(Path(path).read_text())
    except tomllib.TOMLDecodeError as error:
        raise ValueError(f"{path}: {error}") from error
    unknown = set(params) - KEYS
    if unknown:
        raise ValueError(f"{path}: unknown keys {sorted(unknown)}")
    return params


def positive(params, key):
    value = params.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise ValueError(f"{key} must be a positive number, got {value!r}")
    return float(value)


def span(params, key):
    value = params.get(key)
    if not isinstance(value, list) or len(value) != 2:
        raise ValueError(f"{key} must be [low, high], got {value!r}")
    low, high = (positive({key: item}, key) for item in value)
    if not high > low:
        raise ValueError(f"{key}: {high} is not above {low}")
    return low, high


def checked(params):
    """Grid and loop values, each checked; rn and cn only where the notch is modelled from them."""
    result = {"r": span(params, "r"), "c": span(params, "c"), "notch": params.get("notch", True)}
    if not isinstance(result["notch"], bool):
        raise ValueError(f"notch must be true or false, got {result['notch']!r}")
    points = params.get("points")
    if isinstance(points, bool) or not isinstance(points, int) or points < 2:
        raise ValueError(f"points must be a whole number of at least 2, got {points!r}")
    result["points"] = points
    for key in ("icp", "kvco"):
        result[key] = positive(params, key)
    divide = params.get("divide")
    if isinstance(divide, bool) or not isinstance(divide, int) or divide < 1:
        raise ValueError(f"divide must be a whole number, got {divide!r}")
    result["divide"] = divide
    for key in ("delay", "vco_cap"):
        value = params.get(key, 0.0)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value >= 0:
            raise ValueError(f"{key} must be zero or positive, got {value!r}")
        result[key] = float(value)
    return result


def notch_values(params):
    rn = positive(params, "rn")
    if ("cn" in params) == ("notch_hz" in params):
        raise ValueError("give exactly one of cn and notch_hz")
    cn = positive(params, "cn") if "cn" in params else 1 / (2 * math.pi * rn * positive(params, "notch_hz"))
    return rn, cn


# extracted filter

def rppd_ohms(params):
    w = netlist.number(params["w"])
    length = netlist.number(params["l"])
    bends = netlist.number(params.get("b", "0"))
    width = w + RPPD_WIDTH_GAIN
    body = (bends + 1) * length + (2 / RPPD_KAPPA * width + RPPD_BEND) * bends
    return (RPPD_SHEET * body / (width + RPPD_WIDTH_GAIN) + 2 * RPPD_END / w) / netlist.number(params.get("m", "1"))


def cmim_farads(params):
    w = netlist.number(params["w"])
    length = netlist.number(params["l"])
    return (CMIM_AREA * w * length + CMIM_EDGE * 2 * (w + length)) * netlist.number(params.get("m", "1"))


def read_lf(path):
    """Elements of subcircuit lf as (kind, name, a, b, value), kind rppd, cmim, r or c, ground as vss."""
    subckts = netlist.parse(Path(path).read_text(), str(path))
    if "lf" not in subckts:
        raise ValueError(f"{path}: no subcircuit lf")
    lf = subckts["lf"]
    if lf.ports != ["in", "cap", "out", "vss"]:
        raise ValueError(f"{path}: lf has ports {lf.ports}, not in cap out vss")

    def node(name):
        return "vss" if name in GROUND else name

    elements = []
    for inst in lf.instances:
        if inst.model == "rppd" and len(inst.nodes) == 3:
            elements.append(("rppd", inst.name, node(inst.nodes[0]), node(inst.nodes[1]), rppd_ohms(inst.params)))
        elif inst.model == "cap_cmim" and len(inst.nodes) == 2:
            elements.append(("cmim", inst.name, node(inst.nodes[0]), node(inst.nodes[1]), cmim_farads(inst.params)))
        else:
            raise ValueError(f"{path}: lf holds {inst.line()}, which the map cannot model")
    for name, a, b, farads in lf.capacitors:
        elements.append(("c", name, node(a), node(b), farads))
    for line in lf.other:
        tokens = line.split()
        if not (tokens[0].lower().startswith("r") and len(tokens) == 4):
            raise ValueError(f"{path}: unparsed line in lf: {line}")
        elements.append(("r", tokens[0], node(tokens[1]), node(tokens[2]), netlist.number(tokens[3])))
    return elements


def damping_parts(elements):
    """Names of the damping resistor (in to cap) and the main capacitor (cap to vss)."""
    found = {}
    for kind, target in (("rppd", {"in", "cap"}), ("cmim", {"cap", "vss"})):
        names = [name for k, name, a, b, _ in elements if k == kind and {a, b} == target]
        if len(names) != 1:
            raise ValueError(f"{len(names)} {kind} elements from {' to '.join(sorted(target))}, one expected")
        found[kind] = names[0]
    return found["rppd"], found["cmim"]


def lf_impedance(elements, r, c, res_scale, cap_scale, vco_cap):
    """Transimpedance from in to out, the damping resistor and main capacitor set to r and c, every rppd
    and cap_cmim scaled for the corner, wiring left as extracted."""
    resistor, capacitor = damping_parts(elements)
    net = loopmodel.Network()
    for kind, name, a, b, value in elements:
        if kind in ("rppd", "r"):
            net.resistor(name, a, b, (r if name == resistor else value) * (res_scale if kind == "rppd" else 1.0))
        else:
            net.capacitor(name, a, b, (c if name == capacitor else value) * (cap_scale if kind == "cmim" else 1.0))
    net.capacitor("vco", "out", "vss", vco_cap)
    return lambda freq: net.transimpedance(freq, "in", "out")


# model bench printout

def read_figures(path):
    figures = {}
    for line in Path(path).read_text().splitlines():
        found = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if found:
            try:
                figures[found.group(1)] = float(found.group(2))
            except ValueError as error:
                raise ValueError(f"{path}: {line}") from error
    return figures


def corner_figures(path, divide):
    figures = read_figures(path)
    wanted = ["icp_up_ua", "icp_dn_ua", f"kvco_n{divide}_mhz_per_v", "lf_res_scale", "lf_cap_scale"]
    missing = [key for key in wanted if key not in figures]
    if missing:
        raise ValueError(f"{path}: no {', '.join(missing)}")
    return {"icp": (figures["icp_up_ua"] + figures["icp_dn_ua"]) / 2 * 1e-6,
            "kvco": figures[f"kvco_n{divide}_mhz_per_v"] * 1e6,
            "res_scale": figures["lf_res_scale"], "cap_scale": figures["lf_cap_scale"],
            "pm": figures.get(f"pm_n{divide}_deg")}


# map

def margin(values, impedance):
    loop = loopmodel.Loop(icp=values["icp"], kvco=values["kvco"], divide=values["divide"], impedance=impedance,
                          delay=values["delay"])
    return loop.phase_margin_deg(), loop.crossover()


def grid(values):
    return (np.linspace(*values["r"], values["points"]), np.linspace(*values["c"], values["points"]))


def ideal_impedance(values, rn, cn, r, c):
    if not values["notch"]:
        return lambda freq: loopmodel.lpf_impedance(freq, r, c)
    net = loopmodel.Filter(r=r, c=c, rn=rn, cn=cn, vco_cap=values["vco_cap"], wires={})
    if values["vco_cap"] > 0:
        return net.impedance
    return lambda freq: loopmodel.notch_lpf_impedance(freq, r, c, rn, cn)


def write_map(path, first_line, r_values, c_values, margins):
    lines = [f"# {first_line}", "c_pf/r_kohm," + ",".join(f"{r / 1e3:g}" for r in r_values)]
    for c, row in zip(c_values, margins):
        lines.append(f"{c * 1e12:g}," + ",".join(f"{value:.2f}" for value in row))
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


def parse_args(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("--params", help="TOML file of the keys below; the command line overrides it")
    parser.add_argument("--icp", type=float, help="pump current, A")
    parser.add_argument("--kvco", type=float, help="VCO gain, Hz/V")
    parser.add_argument("--divide", type=int)
    parser.add_argument("--rn", type=float, help="twin-T Rn, ohm")
    parser.add_argument("--cn", type=float, help="twin-T Cn, F")
    parser.add_argument("--notch-hz", type=float, help="twin-T null, in place of cn")
    parser.add_argument("--no-notch", action="store_true", help="the series RC alone")
    parser.add_argument("--r", type=float, nargs=2, metavar=("LOW", "HIGH"), help="damping resistor, ohm")
    parser.add_argument("--c", type=float, nargs=2, metavar=("LOW", "HIGH"), help="main capacitor, F")
    parser.add_argument("--points", type=int, help="grid points along each axis")
    parser.add_argument("--delay", type=float, help="sampling delay, s")
    parser.add_argument("--vco-cap", type=float, help="VCO input on the filter's output, F")
    parser.add_argument("--lf", help="netlist holding subcircuit lf, whose elements replace rn and cn")
    parser.add_argument("--figures", help="model bench printout of the corner: Icp, Kvco at --divide, passives")
    parser.add_argument("--typical-figures", help="model bench printout at tt, against which --figures scales lf")
    parser.add_argument("--run", default="", help="the run that the inputs come from, for the first line")
    parser.add_argument("--out", required=True)
    return parser.parse_args(argv)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    args = parse_args(argv)
    params = read_params(args.params) if args.params else {}
    overrides = {"icp": args.icp, "kvco": args.kvco, "divide": args.divide, "rn": args.rn, "cn": args.cn,
                 "notch_hz": args.notch_hz, "points": args.points, "delay": args.delay, "vco_cap": args.vco_cap,
                 "r": list(args.r) if args.r else None, "c": list(args.c) if args.c else None}
    params.update({key: value for key, value in overrides.items() if value is not None})
    if args.no_notch:
        params["notch"] = False

    res_scale = cap_scale = 1.0
    bench_pm = None
    if args.figures:
        if "divide" not in params or not args.typical_figures:
            raise ValueError("--figures needs the divide ratio and --typical-figures, which may be the same file")
        corner = corner_figures(args.figures, params["divide"])
        typical = corner_figures(args.typical_figures, params["divide"])
        params.update(icp=corner["icp"], kvco=corner["kvco"])
        res_scale = corner["res_scale"] / typical["res_scale"]
        cap_scale = corner["cap_scale"] / typical["cap_scale"]
        bench_pm = corner["pm"]
    values = checked(params)
    r_values, c_values = grid(values)

    if args.lf:
        if not values["notch"]:
            raise ValueError("--lf and --no-notch exclude each other")
        elements = read_lf(args.lf)
        def impedance(r, c):  # noqa: E306
            return lf_impedance(elements, r, c, res_scale, cap_scale, values["vco_cap"])
        named = {name: value for _, name, _, _, value in elements}
        resistor, capacitor = damping_parts(elements)
        drawn = (named[resistor], named[capacitor])
        filter_text = f"lf of {args.lf} at res x{res_scale:.4f}, cap x{cap_scale:.4f}"
    else:
        rn, cn = notch_values(params) if values["notch"] else (None, None)
        def impedance(r, c):  # noqa: E306
            return ideal_impedance(values, rn, cn, r, c)
        drawn = None
        filter_text = f"twin-T Rn {rn:g} ohm, Cn {cn:g} F" if values["notch"] else "series RC alone"

    margins = np.array([[margin(values, impedance(r, c))[0] for r in r_values] for c in c_values])
    first_line = (f"generated by tools/pm_map.py {shlex.join(argv)}; phase margin (deg) from the model, "
                  f"Icp {values['icp'] * 1e6:.3f} uA, Kvco {values['kvco'] / 1e6:.4g} MHz/V, N {values['divide']}, "
                  f"delay {values['delay'] * 1e9:g} ns, VCO input {values['vco_cap'] * 1e12:g} pF, {filter_text}")
    write_map(args.out, first_line, r_values, c_values, margins)

    worst = np.unravel_index(np.argmin(margins), margins.shape)
    best = np.unravel_index(np.argmax(margins), margins.shape)
    print(f"least margin {margins[worst]:.2f} deg at R {r_values[worst[1]]:g} ohm, C {c_values[worst[0]]:g} F")
    print(f"most margin {margins[best]:.2f} deg at R {r_values[best[1]]:g} ohm, C {c_values[best[0]]:g} F")
    if drawn:
        pm, crossover = margin(values, impedance(*drawn))
        print(f"drawn point R {drawn[0]:.1f} ohm, C {drawn[1] * 1e12:.3f} pF: {pm:.2f} deg "
              f"at {crossover / 1e6:.4f} MHz")
        if bench_pm is not None:
            print(f"model bench's own margin {bench_pm:.2f} deg")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ValueError, OSError) as error:
        print(f"pm_map: {error}", file=sys.stderr)
        sys.exit(1)
