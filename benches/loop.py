"""Whole-loop transient from cold start, with the band chosen from short VCO runs at the same corner."""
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
    data = raw.read_wrdata(Path(folder) / f"{name}.txt", ["v(clk)"])
    edges = measure.rising_edges(data["time"], data["v(clk)"], vdd / 2)
    # the bias settles in about 20 ns at ss_cold, so edges before 25 ns are dropped
    edges = edges[edges > 25e-9]
    if len(edges) < 8:
        raise ngspice.SimulationError(f"vco at band {band}, {vctrl} V: {len(edges)} edges after 25 ns")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def band_table(includes, folder, vdd):
    # the eight runs lie on the loop's path at the start of CI, so they run four at a time
    runs = [(band, volts) for band in range(4) for volts in BAND_VOLTS]
    with ThreadPoolExecutor(max_workers=BAND_WORKERS) as pool:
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
    for name in ("up", "dn"):
        print(f"pulse_{name}_start_ns = {result[f'{name}_start'] * 1e9:.3f}")
        print(f"pulse_{name}_end_ns = {result[f'{name}_end'] * 1e9:.3f}")
    print(f"idd_ma = {result['idd_ma']:.4f}")
    if not resolved:
        print(f"the 12.5 MHz floor lies within {FLOOR_MARGIN_DB:g} dB of the 25 MHz amplitude, "
              "so spur_dbc is the bound that the floor sets", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
