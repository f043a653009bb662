"""Whole-loop transient from cold start, with the band chosen from short VCO runs at the same corner, and
the lock model from short pump, filter and VCO runs beside it."""
import argparse
from concurrent.futures import ThreadPoolExecutor
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from krespur import measure, ngspice, raw  # noqa: E402
from krespur import lockmodel, netlist, noise  # noqa: E402
from krespur.loopmodel import spur_dbc  # noqa: E402

FREF = 25e6
TARGET_N = 32
STOP = 3.6e-6
SPUR_WINDOW = 25 / FREF
HARMONICS = (1, 2, 3)
SAVED = ["v(clk)", "v(xpll.vctrl)", "v(xpll.xcore.cp_out)", "v(xpll.xcore.up)", "v(xpll.xcore.dn)", "i(vdd)"]
BAND_VOLTS = (0.3, 0.75)
KVCO_STEP = 0.025
FLOOR_MARGIN_DB = 10
INTEGRATION = "gear"
BAND_WORKERS = 4
# lock model, with the VCO's input capacitance that the model bench takes
IBIAS = 20e-6
VCO_CAP = 0.2e-12
SWEEP_STEP = 0.01
LOCK_MODEL_STOP = 8e-6
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def signoff_includes():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    return f'.include "{header}"\n.include "{netlist}"\n.include "{KIT_CELLS}"\n'


def top_netlist(folder):
    """The top level with the co-simulation library's path written out, as signoff does for its own decks."""
    text = (ROOT / "cells/krespur.spice").read_text().replace("$ROOT", str(ROOT))
    path = Path(folder) / "krespur.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def vco_frequency(includes, folder, band, vctrl, vdd, name):
    """Free-running VCO with its loads: prescaler on ck, buf_8 with 100 fF on ck_out."""
    deck = f"""* vco at band {band}, vctrl {vctrl:.4f} V
{includes}
vdd vdd 0 {vdd}
vbuf vddbuf 0 {vdd}
ven en 0 pwl 0 0 1n {vdd}
vb0 band0 0 {(band & 1) * vdd}
vb1 band1 0 {(band >> 1) * vdd}
vctl ctl 0 {vctrl}
rctl ctl vctrl 8.5k
xvco vctrl band0 band1 en ck ck_out vdd 0 vco
xpresc ck en ck2 vdd 0 presc
cck2 ck2 0 5f
xbuf clk ck_out vddbuf 0 sg13g2_buf_8
cload clk 0 100f
.ic v(vctrl)={vctrl}
.option method=gear
.tran 5p 60n 0 5p uic
.control
set wr_singlescale
set wr_vecnames
save v(clk)
run
wrdata {name}.txt v(clk)
.endc
"""
    ngspice.run(deck, folder, name)
    return read_frequency(folder, name, vdd)


def read_frequency(folder, name, vdd):
    data = raw.read_wrdata(Path(folder) / f"{name}.txt", ["v(clk)"])
    edges = measure.rising_edges(data["time"], data["v(clk)"], vdd / 2)
    # the bias settles in about 20 ns at ss_cold, so edges before 25 ns are dropped
    edges = edges[edges > 25e-9]
    if len(edges) < 8:
        raise ngspice.SimulationError(f"vco run {Path(folder) / name}: {len(edges)} edges after 25 ns")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def band_table(includes, folder, vdd, workers=BAND_WORKERS):
    # the eight runs lie on the loop's path at the start of CI, so they run four at a time
    runs = [(band, volts) for band in range(4) for volts in BAND_VOLTS]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        freqs = list(pool.map(lambda run: vco_frequency(includes, folder, run[0], run[1], vdd,
                                                        f"band{run[0]}_{int(run[1] * 1000)}"), runs))
    table = {band: (freqs[2 * band], freqs[2 * band + 1]) for band in range(4)}
    for band, (low, high) in table.items():
        print(f"band{band}_f030_mhz = {low / 1e6:.2f}")
        print(f"band{band}_f075_mhz = {high / 1e6:.2f}")
    return table


def kvco(includes, folder, band, vctrl, vdd):
    upper = vco_frequency(includes, folder, band, vctrl + KVCO_STEP, vdd, "kvco_high")
    lower = vco_frequency(includes, folder, band, vctrl - KVCO_STEP, vdd, "kvco_low")
    return (upper - lower) / (2 * KVCO_STEP)


def loop_deck(includes, folder, band, vdd, divide, stop, enable=None, reference=None, control=None):
    """enable and reference are PWL/pulse sources in place of the cold-start ones."""
    bits = "\n".join(f"vn{k} n{k} 0 {((divide >> k) & 1) * vdd}" for k in range(6))
    enable = enable or f"pwl 0 0 1n {vdd}"
    reference = reference or f"pulse(0 {vdd} 10n 1n 1n 19n 40n)"
    return f"""* krespur loop from cold start, N = {divide}, band {band}
{includes}
.include "{top_netlist(folder)}"
vdd vdd 0 pwl 0 0 1n {vdd}
vbuf vddbuf 0 pwl 0 0 1n {vdd}
ven en 0 {enable}
vb0 band0 0 {(band & 1) * vdd}
vb1 band1 0 {(band >> 1) * vdd}
{bits}
vref refsrc 0 {reference}
rref refsrc ref_in 50
ibias ibias 0 20u
xpll ref_in ibias en band0 band1 n5 n4 n3 n2 n1 n0 clk_out vdd 0 krespur
xbuf clk clk_out vddbuf 0 sg13g2_buf_8
cload clk 0 100f
* the divider's bridges make ngspice cut trtol from 7 to 1, which doubles the run time at the
* same output; xtrtol keeps 7. The trapezoidal rule is faster but left an 8 times higher
* 12.5 MHz floor at tt, so gear stays.
.option method={INTEGRATION} xtrtol=7
.tran 20p {stop} 0 20p uic
{control or WAVEFORMS}
"""


WAVEFORMS = f""".control
set wr_singlescale
set wr_vecnames
save {' '.join(SAVED)}
run
wrdata loop.txt {' '.join(SAVED)}
.endc"""


def interval_control(start, stop):
    """Transient analysis time and time points at start and at the end of the run."""
    # rusage reports the analysis time only for a tran started from the control section
    return f""".control
save v(clk)
stop when time = {start}
tran 20p {stop} 0 20p uic
rusage trantime tranpoints
delete all
resume
rusage trantime tranpoints
.endc"""


def read_loop(folder, vdd, divide):
    data = raw.read_wrdata(Path(folder) / "loop.txt", SAVED)
    edges = measure.rising_edges(data["time"], data["v(clk)"], vdd / 2)
    ends, freqs = measure.freq_per_window(edges, divide)
    return data, edges, ends, freqs


def time_average(time, values, start, stop=None):
    stop = time[-1] if stop is None else stop
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"fewer than two samples from {start} to {stop} s")
    return float(np.trapezoid(values[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def analyse(data, edges, ends, freqs, divide, stop, vdd):
    time, vctrl, cp_out = data["time"], data["v(xpll.vctrl)"], data["v(xpll.xcore.cp_out)"]
    target = divide * FREF
    start = stop - SPUR_WINDOW
    period = 1 / FREF
    result = {
        "lock": measure.lock_time(ends, freqs, target, 1e-3),
        "peak": float(freqs.max()),
        "error": measure.freq_error_pct(ends, freqs, target, stop - 1e-6),
        "a25_cp": measure.tone_amplitude(time, cp_out, FREF, start, stop),
        "floor": measure.tone_amplitude(time, vctrl, FREF / 2, start, stop),
        "vctrl": time_average(time, vctrl, start),
        "idd_ma": -time_average(time, data["i(vdd)"], start) * 1e3,
        "even_odd_ps": measure.even_odd_ps(edges, start, stop),
        "edge_error": measure.periodic_edge_error(edges, divide, start, stop),
    }
    for harmonic in HARMONICS:
        result[f"a{harmonic}"] = measure.tone_amplitude(time, vctrl, harmonic * FREF, start, stop)
        result[f"halves{harmonic}"] = measure.half_window_change_db(time, vctrl, harmonic * FREF, start, stop)
    for name in ("up", "dn"):
        wave = data[f"v(xpll.xcore.{name})"]
        result[f"{name}_start"] = measure.time_above(time, wave, vdd / 2, start, start + period)
        result[f"{name}_end"] = measure.time_above(time, wave, vdd / 2, stop - period, stop)
    return result


def interval_cost(includes, folder, vdd, divide, start, stop):
    """Analysis seconds and time points of the loop from start to stop, band 1."""
    deck = loop_deck(includes, folder, 1, vdd, divide, stop, control=interval_control(start, stop))
    log = ngspice.run(deck, folder, "interval")
    found = {name: re.findall(pattern, log) for name, pattern in (
        ("transient", r"Transient analysis time = ([0-9.eE+-]+)"),
        ("points", r"Transient timepoints = (\d+)"))}
    if any(len(values) != 2 for values in found.values()):
        counts = ", ".join(f"{len(values)} {name}" for name, values in found.items())
        raise ngspice.SimulationError(f"interval run in {folder}: {counts}, two of each expected")
    transient = [float(value) for value in found["transient"]]
    points = [int(value) for value in found["points"]]
    print(f"interval_start_ns = {start * 1e9:.0f}")
    print(f"interval_stop_ns = {stop * 1e9:.0f}")
    print(f"interval_transient_s = {transient[1] - transient[0]:.1f}")
    print(f"interval_timepoints = {points[1] - points[0]}")
    print(f"run_transient_s = {transient[1]:.1f}")
    return 0


# lock model

def pump_sweep_deck(includes, vdd, state):
    """cp_out and hold swept together with the pump held in one state (up, down or preset)."""
    up = vdd if state == "up" else 0
    down = vdd if state == "down" else 0
    preset = vdd if state == "preset" else 0
    return f"""* pump currents against the filter's level, {state}
{includes}
xcp up upb dn dnb out hold ibias en preset vdd 0 cp
vsup vdd 0 {vdd}
iref ibias 0 {IBIAS}
ven en 0 {vdd}
vup up 0 {up}
vupb upb 0 {vdd - up}
vdn dn 0 {down}
vdnb dnb 0 {vdd - down}
vpreset preset 0 {preset}
vlevel level 0 0
vout out level 0
vhold hold level 0
.dc vlevel 0 {vdd} {SWEEP_STEP}
.control
set wr_singlescale
run
let out_current = i(vout)
let hold_current = i(vhold)
wrdata sweep_{state}.txt out_current hold_current
.endc
"""


def pump_sweeps(includes, folder, vdd):
    """Up and down current at out, and the preset's current at hold, against their level."""
    curves = {}
    for state in ("up", "down", "preset"):
        ngspice.run(pump_sweep_deck(includes, vdd, state), folder, f"sweep_{state}")
        # the first column is the swept level, and i(vout) the current that the pump drives out
        data = raw.read_wrdata(Path(folder) / f"sweep_{state}.txt", ["out_current", "hold_current"])
        level = data["time"]
        if level[0] > 1e-9 or level[-1] < vdd - SWEEP_STEP:
            raise ngspice.SimulationError(f"pump sweep {state} spans {level[0]} to {level[-1]} V, not 0 to {vdd} V")
        curves[state] = (level, data["out_current"], data["hold_current"])
    level, out, _ = curves["up"]
    up = lockmodel.Curve(level, out)
    level, out, _ = curves["down"]
    down = lockmodel.Curve(level, -out)
    level, _, hold = curves["preset"]
    return lockmodel.Pump(up=up, down=down), lockmodel.Curve(level, hold)


def lf_parts_deck(includes, devices):
    lines = []
    for k, device in enumerate(devices):
        copy = netlist.Instance(f"x{k}", [f"p{k}"] + ["0"] * (len(device.nodes) - 1), device.model, device.params)
        lines += [f"v{k} p{k} 0 dc 0 ac 1", copy.line()]
    prints = " ".join(f"g{k} b{k}" for k in range(len(devices)))
    lets = "\n".join(f"let g{k} = real(-i(v{k}))\nlet b{k} = imag(-i(v{k}))" for k in range(len(devices)))
    return f"""* lf's devices one at a time, each driven at one end
{includes}
{chr(10).join(lines)}
.control
ac lin 1 1meg 1meg
{lets}
print {prints}
.endc
"""


def lf_filter(includes, folder):
    """lf's own netlist with each kit device's resistance and capacitance at this corner."""
    path = os.environ["SIGNOFF_NETLIST"]
    cells = netlist.parse(Path(path).read_text(), path)
    if "lf" not in cells:
        raise ValueError(f"no subcircuit lf in {path}")
    lf = cells["lf"]
    log = ngspice.run(lf_parts_deck(includes, lf.instances), folder, "lf_parts")
    printed = noise.read_printed(log, [f"{kind}{k}" for k in range(len(lf.instances)) for kind in "gb"])
    omega = 2 * np.pi * 1e6
    measured = {}
    for k, device in enumerate(lf.instances):
        conductance, susceptance = printed[f"g{k}"], printed[f"b{k}"]
        if device.model in lockmodel.RESISTORS:
            measured[device.name] = (1 / conductance, susceptance / omega)
        else:
            measured[device.name] = (None, susceptance / omega)
    return lockmodel.Filter(lockmodel.filter_elements(lf, measured, VCO_CAP))


def model_parts(includes, folder, band, vdd):
    """Pump and preset curves, lf, and the VCO at the preset's level, each a short run."""
    pump, preset = pump_sweeps(includes, folder, vdd)
    level = preset.falling_zero()
    lf = lf_filter(includes, folder)
    frequency = vco_frequency(includes, folder, band, level, vdd, "preset_level")
    return {"pump": pump, "preset": preset, "lf": lf, "preset_level": (level, frequency)}


def model_loop(parts, table, band, folder, vdd, divide, vctrl, reset_width):
    """The lock model, its VCO through the band's ends, the gain runs' two points about vctrl
    (their runs in folder) and the preset's level."""
    points = [(BAND_VOLTS[0], table[band][0]), (BAND_VOLTS[1], table[band][1]), parts["preset_level"]]
    for name, volts in (("kvco_low", vctrl - KVCO_STEP), ("kvco_high", vctrl + KVCO_STEP)):
        points.append((volts, read_frequency(folder, name, vdd)))
    vco = lockmodel.Vco(*zip(*sorted(points)))
    return lockmodel.Loop(filter=parts["lf"], pump=parts["pump"], vco=vco, divide=divide, preset=parts["preset"],
                          reset_width=reset_width)


def lock_model(model):
    """Lock time and peak frequency of the model from cold start."""
    trajectory = lockmodel.simulate(model, LOCK_MODEL_STOP)
    _, freqs = trajectory.frequency(model.divide)
    return trajectory.lock_time(model.divide, model.divide * FREF), float(freqs.max())


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--divide", type=int, default=TARGET_N)
    parser.add_argument("--stop", type=float, help="end of the run in ns")
    parser.add_argument("--interval", type=float, nargs=2, metavar=("START", "STOP"),
                        help="time the loop at band 1 between these two times in ns, and nothing else")
    args = parser.parse_args()
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    includes = signoff_includes()

    if args.interval:
        start, stop = (value * 1e-9 for value in args.interval)
        return interval_cost(includes, folder / "interval", vdd, args.divide, start, stop)

    table = band_table(includes, folder / "bands", vdd)
    band = measure.choose_band(table, args.divide * FREF)
    if band is None:
        print(f"no band reaches {args.divide * FREF / 1e6:.0f} MHz with 3% margin", file=sys.stderr)
        return 1
    print(f"band = {band}")
    parts = model_parts(includes, folder / "model", band, vdd)

    stop = STOP if args.stop is None else args.stop * 1e-9
    ngspice.run(loop_deck(includes, folder / "loop", band, vdd, args.divide, stop), folder / "loop", "loop")
    data, edges, ends, freqs = read_loop(folder / "loop", vdd, args.divide)

    # the window ends on the last time point, because the requested stop can differ from it by rounding
    if abs(data["time"][-1] - stop) > 1e-12:
        raise ngspice.SimulationError(f"the run ended at {data['time'][-1]} s, not at {stop} s")
    stop = float(data["time"][-1])
    result = analyse(data, edges, ends, freqs, args.divide, stop, vdd)
    gain = kvco(includes, folder / "kvco", band, result["vctrl"], vdd)
    floor_margin = 20 * np.log10(result["a1"] / result["floor"])

    # An unresolved ripple is replaced by the smallest one that the floor would resolve, so the
    # spur figure is then an upper bound; the spur_floor row carries the miss.
    resolved = floor_margin >= FLOOR_MARGIN_DB
    ripple = result["a1"] if resolved else result["floor"] * 10 ** (FLOOR_MARGIN_DB / 20)
    spur = spur_dbc(gain, ripple, FREF)
    harmonic_spurs = [spur_dbc(gain, result[f"a{k}"], k * FREF) for k in HARMONICS[1:]]
    settle = max(abs(result[f"halves{k}"]) for k in HARMONICS)

    print(f"lock_time_us = {result['lock'] * 1e6:.4f}")
    print(f"window_after_lock_us = {(stop - SPUR_WINDOW - result['lock']) * 1e6:.4f}")
    print(f"peak_mhz = {result['peak'] / 1e6:.2f}")
    print(f"freq_error_pct = {result['error']:.5f}")
    print(f"vctrl_locked_v = {result['vctrl']:.4f}")
    print(f"kvco_mhz_per_v = {gain / 1e6:.2f}")
    print(f"a25_cp_out_uv = {result['a25_cp'] * 1e6:.3f}")
    print(f"a25_vctrl_uv = {result['a1'] * 1e6:.4f}")
    print(f"a50_vctrl_uv = {result['a2'] * 1e6:.4f}")
    print(f"a75_vctrl_uv = {result['a3'] * 1e6:.4f}")
    print(f"a12p5_vctrl_uv = {result['floor'] * 1e6:.4f}")
    print(f"floor_margin_db = {floor_margin:.2f}")
    print(f"spur_dbc = {spur:.2f}")
    print(f"spur_resolved = {int(resolved)}")
    print(f"spur_2f_dbc = {harmonic_spurs[0]:.2f}")
    print(f"spur_3f_dbc = {harmonic_spurs[1]:.2f}")
    print(f"spur_harmonic_dbc = {max(harmonic_spurs):.2f}")
    for k in HARMONICS:
        print(f"halves_{k * 25}mhz_db = {result[f'halves{k}']:.2f}")
    print(f"window_settle_db = {settle:.2f}")
    print(f"even_odd_ps = {abs(result['even_odd_ps']):.3f}")
    print(f"edge_error_pp_ps = {np.ptp(result['edge_error']) * 1e12:.3f}")
    print(f"edge_error_rms_ps = {np.sqrt(np.mean(result['edge_error'] ** 2)) * 1e12:.3f}")
    for name in ("up", "dn"):
        print(f"pulse_{name}_start_ns = {result[f'{name}_start'] * 1e9:.3f}")
        print(f"pulse_{name}_end_ns = {result[f'{name}_end'] * 1e9:.3f}")
    print(f"idd_ma = {result['idd_ma']:.4f}")

    print(f"icp_up_ua = {parts['pump'].up(result['vctrl']) * 1e6:.3f}")
    print(f"icp_dn_ua = {parts['pump'].down(result['vctrl']) * 1e6:.3f}")
    print(f"preset_level_v = {parts['preset_level'][0]:.4f}")
    print(f"preset_level_mhz = {parts['preset_level'][1] / 1e6:.2f}")
    reset_width = min(result["up_end"], result["dn_end"])
    model = model_loop(parts, table, band, folder / "kvco", vdd, args.divide, result["vctrl"], reset_width)
    model_lock, model_peak = lock_model(model)
    print(f"lock_model_us = {model_lock * 1e6:.4f}")
    print(f"lock_model_peak_mhz = {model_peak / 1e6:.2f}")
    print(f"lock_model_error_pct = {100 * abs(model_lock - result['lock']) / result['lock']:.2f}")
    if not resolved:
        print(f"the 12.5 MHz floor lies within {FLOOR_MARGIN_DB:g} dB of the 25 MHz amplitude, "
              "so spur_dbc is the bound that the floor sets", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
