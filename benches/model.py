"""Loop model at one corner: pump, V-to-I, ring stage and filter from .noise and .ac, VCO band and
gain from short VCO runs, summed through the closed loop for N = 24, 32 and 36."""
import json
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import loop  # noqa: E402
from krespur import loopmodel, measure, ngspice, noise, raw  # noqa: E402

DIVIDES = (24, 32, 36)
FREF = loopmodel.FREF
MID_RANGE = 0.525
VCO_CAP = 0.2e-12
IBIAS = 20e-6
NOISE_SWEEP = "dec 20 1e3 1e9"
NOISE_POINTS = 121
AC_SWEEP = "dec 50 1e3 1e9"
AC_POINTS = 301
FIT_BAND = (1e3, 10e6)
# the nodal model is fitted and judged over the loop's band; above it rppd's own capacitance shows
LOOP_BAND = (1e4, 1e7)
FIT_TOLERANCE = 0.25
LOCK_TOLERANCE = 2e-4
LOCK_STEPS = 6
DUTY_STOP = 160e-9
# one run at a time, so that the loop bench beside it keeps its cores
JOBS = 1


def includes():
    return f'.include "{os.environ["SIGNOFF_HEADER"]}"\n.include "{os.environ["SIGNOFF_NETLIST"]}"\n'


def corner():
    return {"name": os.environ.get("SIGNOFF_CORNER", "?"), "vdd": float(os.environ["SIGNOFF_VDD"]),
            "temp_c": float(os.environ["SIGNOFF_TEMP"])}


def run(deck, folder, name):
    log = ngspice.run(deck, folder, name)
    if re.search(r"warning.*(no convergence|gmin stepping failed|source stepping failed)", log, re.I):
        raise ngspice.SimulationError(f"{folder}/{name}: operating point did not converge")
    return log


SPECTRUM = """set wr_singlescale
set wr_vecnames
setplot noise1"""


# netlist

def subckt_lines(name):
    text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    joined = re.sub(r"\n\+", " ", text)
    found = re.search(rf"^\.subckt\s+{name}\s+(.*?)$(.*?)^\.ends", joined, re.M | re.S | re.I)
    if not found:
        raise ValueError(f"no subcircuit {name} in {os.environ['SIGNOFF_NETLIST']}")
    return [line.split(";")[0].strip() for line in found.group(2).splitlines()
            if line.strip() and not line.lstrip().startswith("*")]


def device_nodes(line):
    """Node fields of an instance line: every token after the name up to the model."""
    tokens = line.split()
    fields = [token for token in tokens[1:] if "=" not in token]
    return tokens[0], fields[:-1], fields[-1]


def filter_resistors():
    names = [device_nodes(line)[0] for line in subckt_lines("lf") if device_nodes(line)[2] == "rppd"]
    if not names:
        raise ValueError("lf holds no rppd")
    return names


def ring_stage():
    """Stage 0 of the ring as a subcircuit of its own, and the number of stages."""
    lines = subckt_lines("vco")
    starvers = [line for line in lines if re.match(r"xmsp\d+\s", line, re.I)]
    stage = [line for line in lines if re.match(r"x(msp|mip|min|msn|msw|csw)0\s", line, re.I)]
    if len(starvers) < 3 or len(stage) < 4:
        raise ValueError(f"vco: {len(starvers)} starving devices and {len(stage)} devices in stage 0")
    rename = {"r0": "in", "r1": "out"}
    body = []
    for line in stage:
        name, nodes, model = device_nodes(line)
        tokens = line.split()
        tokens[1:1 + len(nodes)] = [rename.get(node, node) for node in nodes]
        body.append(" ".join(tokens))
    text = ".subckt ring_stage in out pb nb b0n b1n vdd vss\n" + "\n".join(body) + "\n.ends ring_stage\n"
    return text, len(starvers)


# pump

def pump_deck(vdd, state):
    up, dn = (vdd, 0) if state == "up" else (0, vdd)
    return f"""* pump output current and its noise, {state} on
{includes()}
xcp up upb dn dnb out hold ibias en 0 vdd 0 cp
vsup vdd 0 dc {vdd} ac 1
iref ibias 0 {IBIAS}
ven en_s 0 {vdd}
ren en_s en 100
vup up_s 0 {up}
rup up_s up 100
vupb upb_s 0 {vdd - up}
rupb upb_s upb 100
vdn dn_s 0 {dn}
rdn dn_s dn 100
vdnb dnb_s 0 {vdd - dn}
rdnb dnb_s dnb 100
* out and hold at mid-range; the current through vsense is read as a voltage by hsense
vsense out held 0
vheld held 0 {MID_RANGE}
vhold hold 0 {MID_RANGE}
hsense sensed 0 vsense 1
* KLU breaks .noise
.option sparse
.control
op
let icp = i(vsense)
print icp
noise v(sensed) vsup {NOISE_SWEEP}
{SPECTRUM}
wrdata pump_{state}.txt onoise_spectrum
.endc
"""


def pump(folder, vdd):
    result = {}
    for state in ("up", "dn"):
        log = run(pump_deck(vdd, state), folder, f"pump_{state}")
        current = noise.read_printed(log, ["icp"])["icp"] * (1 if state == "up" else -1)
        if not current > 0:
            raise ValueError(f"pump {state}: {current} A flows the wrong way")
        table = noise.read_table(folder / f"pump_{state}.txt", ["onoise_spectrum"], NOISE_POINTS)
        k0, k1, error = noise.fit_flicker(table["frequency"], table["onoise_spectrum"] ** 2, *FIT_BAND)
        result[state] = {"icp": current, "k0": k0, "k1": k1, "fit_error": error}
    return result


def duty_deck(vdd):
    return f"""* pfd and pump at zero phase offset, reset pulses
{includes()}
xpfd ref_in fb en 0 up upb dn dnb refb vdd 0 pfd
xcp up upb dn dnb cp_out hold ibias en 0 vdd 0 cp
xlf cp_out hold vctrl 0 lf
cvco vctrl 0 {VCO_CAP}
crefb refb 0 5f
vsup vdd 0 pwl 0 0 1n {vdd}
iref ibias 0 {IBIAS}
ven en_s 0 pwl 0 0 1n {vdd}
ren en_s en 100
vref ref_s 0 pulse(0 {vdd} 10n 1n 1n 19n 40n)
rref ref_s ref_in 50
vfb fb_s 0 pulse(0 {vdd} 10n 1n 1n 19n 40n)
rfb fb_s fb 50
.ic v(cp_out)={MID_RANGE} v(hold)={MID_RANGE} v(vctrl)={MID_RANGE}
.option method=gear
.tran 20p {DUTY_STOP} 0 20p uic
.control
set wr_singlescale
set wr_vecnames
save v(up) v(dn)
run
wrdata duty.txt v(up) v(dn)
.endc
"""


def duty(folder, vdd):
    """Up and down pulse widths of the last reference period, in seconds."""
    run(duty_deck(vdd), folder, "duty")
    data = raw.read_wrdata(folder / "duty.txt", ["v(up)", "v(dn)"])
    period = 1 / FREF
    start = DUTY_STOP - period
    widths = {name: measure.time_above(data["time"], data[f"v({name})"], vdd / 2, start, DUTY_STOP)
              for name in ("up", "dn")}
    for name, width in widths.items():
        if not 0 < width < period / 4:
            raise ValueError(f"{name} pulse of {width * 1e9:.3f} ns in the last period")
    return widths


# vco: band, lock point, gain

def locked_vctrl(folder, vdd, band, limits, target):
    """vctrl at which the band runs at target, by secant steps from the band's ends."""
    points = [(loop.BAND_VOLTS[0], limits[0]), (loop.BAND_VOLTS[1], limits[1])]
    for step in range(LOCK_STEPS):
        (v1, f1), (v2, f2) = points[-2], points[-1]
        volts = v2 + (target - f2) * (v2 - v1) / (f2 - f1)
        volts = min(max(volts, 0.2), 0.85)
        freq = loop.vco_frequency(loop.signoff_includes(), folder, band, volts, vdd, f"lock{step}")
        points.append((volts, freq))
        if abs(freq / target - 1) < LOCK_TOLERANCE:
            return volts
    raise ValueError(f"band {band}: no vctrl within {LOCK_TOLERANCE:.0e} of {target / 1e6:.0f} MHz "
                     f"after {LOCK_STEPS} steps, last {points[-1][1] / 1e6:.2f} MHz at {points[-1][0]:.4f} V")


def gain(folder, vdd, band, vctrl):
    with ThreadPoolExecutor(JOBS) as pool:
        upper, lower = pool.map(lambda pair: loop.vco_frequency(loop.signoff_includes(), folder, band, pair[0], vdd, pair[1]),
                                [(vctrl + loop.KVCO_STEP, "kvco_high"), (vctrl - loop.KVCO_STEP, "kvco_low")])
    return (upper - lower) / (2 * loop.KVCO_STEP)


# v-to-i and ring stage at the locked point

def vtoi_deck(vdd, band, vctrl):
    return f"""* v-to-i noise at vctrl {vctrl:.4f} V, band {band}
{includes()}
xvco vctrl band0 band1 en ck ck_out vdd 0 vco
cck ck 0 5f
cck_out ck_out 0 10f
vsup vdd 0 {vdd}
ven en 0 {vdd}
vb0 band0 0 {(band & 1) * vdd}
vb1 band1 0 {(band >> 1) * vdd}
vctl vctrl 0 dc {vctrl} ac 1
* the ring is held in one state, because its metastable point left .op to a transient that did not end
vring xvco.r0 0 0
* the switch capacitors' nodes float at -40 C (design note on the VCO benches' operating points)
.option sparse rshunt=1e12
.control
op
let pb = v(xvco.pb)
let nb = v(xvco.nb)
print pb nb
noise v(xvco.pb) vctl {NOISE_SWEEP}
{SPECTRUM}
wrdata vtoi.txt inoise_spectrum
.endc
"""


def stage_deck(vdd, band, bias, stage, level=None, rail=None):
    """One ring stage. Without level its input and output are joined, which finds the switching
    point. With level the output is held there and the input at rail (0 or vdd), so that one
    branch drives the output as in a transition, and that branch's current and noise are taken."""
    if level is None:
        ports = "mid mid"
        body = ".control\nop\nlet vm = v(mid)\nlet istage = -i(vst)\nprint vm istage\n.endc\n"
    else:
        ports = "in out"
        body = f"""vin in 0 dc {rail} ac 1
vsense out held 0
vheld held 0 {level}
hsense sensed 0 vsense 1
.control
op
let isupply = -i(vst)
let ibranch = i(vsense)
print isupply ibranch
noise v(sensed) vin {NOISE_SWEEP}
{SPECTRUM}
wrdata stage.txt onoise_spectrum
.endc
"""
    return f"""* ring stage at its switching point, band {band}
{includes()}
{stage}
xst {ports} pb nb b0n b1n stv 0 ring_stage
vst stv 0 {vdd}
vpb pb 0 {bias['pb']}
vnb nb 0 {bias['nb']}
vb0n b0n 0 {(1 - (band & 1)) * vdd}
vb1n b1n 0 {(1 - (band >> 1)) * vdd}
.option sparse rshunt=1e12
{body}"""


def stage_branch(folder, vdd, band, bias, stage, level, branch):
    """Current and noise fit of the pull-up (p) or pull-down (n) branch driving the output at level."""
    rail = 0 if branch == "p" else vdd
    log = run(stage_deck(vdd, band, bias, stage, level, rail), folder, f"stage_{branch}")
    held = noise.read_printed(log, ["isupply", "ibranch"])
    current = held["ibranch"] if branch == "p" else -held["ibranch"]
    if not current > 0:
        raise ValueError(f"ring stage {branch} branch drives {held['ibranch']:.3g} A the wrong way")
    # the pull-up's current comes from the supply, the pull-down's does not
    supplied = held["isupply"] if branch == "p" else held["isupply"] + current
    if abs(supplied - current) > 1e-3 * current:
        raise ValueError(f"ring stage {branch} branch: {current:.4g} A at the output, {supplied:.4g} A in the supply")
    (folder / f"stage_{branch}.txt").write_text((folder / "stage.txt").read_text())
    table = noise.read_table(folder / "stage.txt", ["onoise_spectrum"], NOISE_POINTS)
    return (*noise.fit_flicker(table["frequency"], table["onoise_spectrum"] ** 2, *FIT_BAND), current)


def vco_noise(folder, vdd, band, vctrl, stage):
    log = run(vtoi_deck(vdd, band, vctrl), folder, "vtoi")
    bias = noise.read_printed(log, ["pb", "nb"])
    table = noise.read_table(folder / "vtoi.txt", ["inoise_spectrum"], NOISE_POINTS)
    vtoi = noise.fit_flicker(table["frequency"], table["inoise_spectrum"] ** 2, *FIT_BAND)

    log = run(stage_deck(vdd, band, bias, stage), folder, "stage_bias")
    point = noise.read_printed(log, ["vm", "istage"])
    branches = {name: stage_branch(folder, vdd, band, bias, stage, point["vm"], name) for name in ("p", "n")}
    white, flicker, current = loopmodel.ring_branches(
        [(k0, k1, current) for k0, k1, _, current in branches.values()])
    error = max(branch[2] for branch in branches.values())
    return {"pb": bias["pb"], "nb": bias["nb"], "vm": point["vm"], "ibias": point["istage"],
            "branches": branches, "istage": current, "vtoi": vtoi, "ring": (white, flicker, error)}


# filter

def filter_deck(resistors):
    vectors = " ".join(f"onoise_n.xlf.{name}.nr1" for name in resistors)
    return f"""* lf transimpedance and output noise, {VCO_CAP * 1e12:g} pF on out
{includes()}
iin 0 in dc 0 ac 1
* the pump holds the filter's nodes in the loop; alone they float at dc, so a noiseless
* 1 Tohm gives the operating point a path without touching the response above 1 kHz
rdc in 0 1e12 noisy=0
xlf in cap out 0 lf
cvco out 0 {VCO_CAP}
.option sparse
.control
set wr_singlescale
set wr_vecnames
ac {AC_SWEEP}
let zr = real(v(out))
let zi = imag(v(out))
wrdata lf_ac.txt zr zi
noise v(out) iin {AC_SWEEP} 1
setplot noise1
wrdata lf_noise.txt onoise_spectrum {vectors}
setplot noise2
print all
.endc
"""


def lf_filter(folder):
    resistors = filter_resistors()
    log = run(filter_deck(resistors), folder, "lf")
    ac = noise.read_table(folder / "lf_ac.txt", ["zr", "zi"], AC_POINTS)
    table = noise.read_table(folder / "lf_noise.txt",
                             ["onoise_spectrum"] + [f"onoise_n.xlf.{name}.nr1" for name in resistors], AC_POINTS)
    totals = noise.read_printed(log, [f"onoise_total_n.xlf.{name}.nr1" for name in resistors])
    return {"frequency": ac["frequency"], "z": ac["zr"] + 1j * ac["zi"], "noise": table["onoise_spectrum"] ** 2,
            "resistors": {name: table[f"onoise_n.xlf.{name}.nr1"] ** 2 for name in resistors},
            "totals": {name: totals[f"onoise_total_n.xlf.{name}.nr1"] for name in resistors}}


def fit_filter(freq, z):
    """Corner scale of rppd and cap_cmim that brings the nodal model onto lf's own .ac."""
    inside = (freq >= LOOP_BAND[0]) & (freq <= LOOP_BAND[1])

    def residual(logs):
        model = loopmodel.Filter(res_scale=math.exp(logs[0]), cap_scale=math.exp(logs[1])).impedance(freq[inside])
        ratio = np.log(model / z[inside])
        return np.concatenate((ratio.real, ratio.imag))

    fit = least_squares(residual, [0.0, 0.0])
    res_scale, cap_scale = (math.exp(value) for value in fit.x)
    wide = (freq >= LOOP_BAND[0]) & (freq <= loopmodel.BAND[1])
    ratio = loopmodel.Filter(res_scale=res_scale, cap_scale=cap_scale).impedance(freq[wide]) / z[wide]
    loop_band = freq[wide] <= LOOP_BAND[1]
    result = {"res_scale": res_scale, "cap_scale": cap_scale}
    for name, part in (("", loop_band), ("_100mhz", slice(None))):
        result[f"error{name}_db"] = float(np.max(np.abs(20 * np.log10(np.abs(ratio[part])))))
        result[f"error{name}_deg"] = float(np.max(np.abs(np.degrees(np.angle(ratio[part])))))
    return result


# loop

def sources(parts, duty_widths, filter_data, at_n):
    """Noise sources of one N, densities as functions of frequency."""
    period = 1 / FREF
    pump_density = sum(parts["pump"][state]["k0"] * duty_widths[state] / period for state in ("up", "dn"))
    pump_flicker = sum(parts["pump"][state]["k1"] * duty_widths[state] / period for state in ("up", "dn"))
    k0, k1, _ = at_n["vtoi"]
    ring0, ring1, _ = at_n["ring"]
    freq, lf_noise = filter_data["frequency"], filter_data["noise"]
    vctrl = {"filter": lambda f: loopmodel.interpolate_density(freq, lf_noise, f),
             "vtoi": lambda f: k0 + k1 / f}
    # ring: S_phi = f0^2 (k0 / 2 + k1 / (4 M f)) / (I^2 f^2), per-transition timing after McNeill's
    # "Jitter in Ring Oscillators" and slow current noise after Hajimiri and Lee (loopmodel.ring_phase_noise)
    vco = lambda f: loopmodel.ring_phase_noise(  # noqa: E731
        f, at_n["carrier"], ring0, ring1, at_n["istage"], at_n["stages"])
    return loopmodel.Sources(pump=lambda f: pump_density + pump_flicker / f, vctrl=vctrl, vco=vco)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    here = corner()
    vdd = here["vdd"]
    record = {"corner": here}

    # filter
    lf = lf_filter(folder / "lf")
    for name, total in lf["totals"].items():
        if not total > 0:
            raise ValueError(f"lf resistor {name} makes no noise in .noise")
        print(f"lf_noise_{name}_uv = {total * 1e6:.4f}")
    fit = fit_filter(lf["frequency"], lf["z"])
    print(f"lf_res_scale = {fit['res_scale']:.4f}")
    print(f"lf_cap_scale = {fit['cap_scale']:.4f}")
    print(f"lf_model_error_db = {fit['error_db']:.3f}")
    print(f"lf_model_error_deg = {fit['error_deg']:.3f}")
    print(f"lf_model_error_100mhz_db = {fit['error_100mhz_db']:.3f}")
    print(f"lf_model_error_100mhz_deg = {fit['error_100mhz_deg']:.3f}")
    model_filter = loopmodel.Filter(res_scale=fit["res_scale"], cap_scale=fit["cap_scale"])
    at_1mhz = np.array([1e6])
    analytic = sum(model_filter.noise(at_1mhz, loopmodel.kelvin(here["temp_c"])).values())[0]
    simulated = loopmodel.interpolate_density(lf["frequency"], lf["noise"], at_1mhz)[0]
    print(f"lf_noise_1mhz_nv = {math.sqrt(simulated) * 1e9:.3f}")
    print(f"lf_noise_model_error_db = {10 * math.log10(analytic / simulated):.3f}")
    record["filter"] = fit

    # pump
    parts = {"pump": pump(folder / "pump", vdd)}
    widths = duty(folder / "duty", vdd)
    icp = (parts["pump"]["up"]["icp"] + parts["pump"]["dn"]["icp"]) / 2
    for state in ("up", "dn"):
        values = parts["pump"][state]
        print(f"icp_{state}_ua = {values['icp'] * 1e6:.3f}")
        print(f"pump_{state}_noise_pa = {math.sqrt(values['k0']) * 1e12:.4f}")
        print(f"pump_{state}_corner_khz = {noise.flicker_corner(values['k0'], values['k1']) / 1e3:.1f}")
        print(f"pump_{state}_fit_error = {values['fit_error']:.3f}")
        print(f"pulse_{state}_ns = {widths[state] * 1e9:.4f}")
    duty_share = (widths["up"] + widths["dn"]) / 2 * FREF
    print(f"pump_duty_pct = {duty_share * 100:.3f}")
    print(f"pump_noise_estimate_pa = "
          f"{math.sqrt(sum(parts['pump'][s]['k0'] * widths[s] * FREF for s in ('up', 'dn'))) * 1e12:.4f}")
    record.update(pump=parts["pump"], pulse=widths, icp=icp)

    # vco per N
    table = loop.band_table(loop.signoff_includes(), folder / "bands", vdd, JOBS)
    stage, stages = ring_stage()
    record["divides"] = {}
    impedance = lambda f: loopmodel.interpolate_complex(lf["frequency"], lf["z"], f)  # noqa: E731

    def at_divide(divide):
        target = divide * FREF
        band = measure.choose_band(table, target)
        if band is None:
            raise ValueError(f"no band reaches {target / 1e6:.0f} MHz with 3% margin")
        work = folder / f"n{divide}"
        vctrl = locked_vctrl(work, vdd, band, table[band], target)
        kvco = gain(work, vdd, band, vctrl)
        at_n = vco_noise(work, vdd, band, vctrl, stage)
        at_n.update(band=band, vctrl=vctrl, kvco=kvco, carrier=target, stages=stages)
        for name in ("vtoi", "ring"):
            if at_n[name][2] > FIT_TOLERANCE:
                raise ValueError(f"N = {divide}: {name} noise departs {at_n[name][2]:.0%} from k0 + k1/f")
        model = loopmodel.Loop(icp=icp, kvco=kvco, divide=divide, impedance=impedance)
        return at_n, loopmodel.evaluate(model, sources(parts, widths, lf, at_n))

    with ThreadPoolExecutor(JOBS) as pool:
        found = list(pool.map(at_divide, DIVIDES))

    results = []
    for divide, (at_n, result) in zip(DIVIDES, found):
        results.append(result)
        record["divides"][divide] = at_n
        band, vctrl, kvco, target = at_n["band"], at_n["vctrl"], at_n["kvco"], at_n["carrier"]
        ring = loopmodel.ring_phase_noise(np.array([1e6]), target, at_n["ring"][0], at_n["ring"][1],
                                          at_n["istage"], stages)
        tag = f"n{divide}"
        print(f"band_{tag} = {band}")
        print(f"vctrl_{tag}_v = {vctrl:.4f}")
        print(f"kvco_{tag}_mhz_per_v = {kvco / 1e6:.2f}")
        print(f"kvco_over_n_{tag}_mhz_per_v = {kvco / divide / 1e6:.3f}")
        print(f"crossover_{tag}_mhz = {result.crossover_hz / 1e6:.4f}")
        print(f"pm_{tag}_deg = {result.margin_deg:.2f}")
        print(f"jitter_{tag}_ps = {result.jitter_s * 1e12:.3f}")
        print(f"ring_estimate_{tag}_dbc_1mhz = {loopmodel.dbc_per_hz(ring)[0]:.2f}")
        for name, (k0, k1, _, current) in at_n["branches"].items():
            print(f"ring_{name}_{tag}_ua = {current * 1e6:.2f}")
            print(f"ring_{name}_{tag}_noise_pa = {math.sqrt(k0) * 1e12:.3f}")
            print(f"ring_{name}_{tag}_corner_khz = {noise.flicker_corner(k0, k1) / 1e3:.1f}")
        print(f"vtoi_{tag}_noise_nv = {math.sqrt(at_n['vtoi'][0]) * 1e9:.3f}")
        for name, share in result.shares.items():
            print(f"share_{name}_{tag}_pct = {share:.1f}")

    print("the pump's and the ring's figures are estimates: each is clocked in the loop, and .noise takes it "
          "at one operating point", file=sys.stderr)
    worst_jitter, _ = loopmodel.worst(results)
    print(f"jitter_worst_n = {worst_jitter.divide}")
    print(f"jitter_ps = {worst_jitter.jitter_s * 1e12:.3f}")
    (folder / "model.json").write_text(json.dumps(record, indent=1, default=float))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, ValueError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
