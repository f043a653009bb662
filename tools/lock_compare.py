"""Lock model against a finished loop bench run: control voltage and frequency along the start, and
the lock times, with the model's own short runs made here as the loop bench makes them."""
import argparse
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import loop  # noqa: E402
from krespur import figures, lockmodel  # noqa: E402

SETTLED = 0.6e-6
TIMES = (0.2, 0.3, 0.4, 0.5, 0.6, 0.8, 1.0, 1.2, 1.5, 2.0, 2.5, 3.0, 3.5)


def window_values(ends, freqs, time, vctrl, at):
    """Frequency of the window that ends first at or after `at`, and vctrl averaged over it."""
    k = min(np.searchsorted(ends, at), ends.size - 1)
    begin = ends[k] - loop.TARGET_N / freqs[k]
    inside = (time >= begin) & (time <= ends[k])
    return freqs[k], float(np.trapezoid(vctrl[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", help="a loop bench's corner folder (command.log, bands/, kvco/, loop/)")
    parser.add_argument("--prepared", required=True,
                        help="the --out folder of a `signoff sim` of this tree's loop bench at the same corner, "
                             "for its header, netlist and ngspice start-up file")
    parser.add_argument("--work", required=True, help="folder for the model's own runs")
    args = parser.parse_args()
    run, prepared = Path(args.run).resolve(), Path(args.prepared).resolve()

    bench = prepared / "spec/loop" / run.name
    header = bench / "header.spice"
    os.environ["SIGNOFF_HEADER"] = str(header)
    os.environ["SIGNOFF_NETLIST"] = str(bench / "cells.spice")
    os.environ["SPICE_USERINIT_DIR"] = str(prepared / "spice")
    vdd = figures.last_match(header.read_text(), r"^\.param vdd=(\S+)", "vdd in the header")

    log = (run / "command.log").read_text()
    band = figures.read_count(log, "band")
    table = {k: tuple(figures.read_number(log, f"band{k}_f0{volts}_mhz") * 1e6 for volts in ("30", "75"))
             for k in range(4)}
    vctrl = figures.read_number(log, "vctrl_locked_v")
    reset_width = min(figures.read_number(log, f"pulse_{name}_end_ns") for name in ("up", "dn")) * 1e-9
    measured_lock = figures.read_number(log, "lock_time_us") * 1e-6

    parts = loop.model_parts(loop.signoff_includes(), Path(args.work), band, vdd)
    model = loop.model_loop(parts, table, band, run / "kvco", vdd, loop.TARGET_N, vctrl, reset_width)
    trajectory = lockmodel.simulate(model, loop.LOCK_MODEL_STOP)
    model_ends, model_freqs = trajectory.frequency(loop.TARGET_N)
    model_lock = trajectory.lock_time(loop.TARGET_N, loop.TARGET_N * loop.FREF)

    data, _, ends, freqs = loop.read_loop(run / "loop", vdd, loop.TARGET_N)
    print(f"band {band}, preset level {parts['preset_level'][0]:.4f} V ({parts['preset_level'][1] / 1e6:.2f} MHz), "
          f"up {parts['pump'].up(vctrl) * 1e6:.3f} uA, down {parts['pump'].down(vctrl) * 1e6:.3f} uA at {vctrl:.4f} V")
    print("| Time (us) | vctrl, transistors (V) | vctrl, model (V) | f, transistors (MHz) | f, model (MHz) |")
    print("|---|---|---|---|---|")
    for at in TIMES:
        f_run, v_run = window_values(ends, freqs, data["time"], data["v(xpll.vctrl)"], at * 1e-6)
        f_model, v_model = window_values(model_ends, model_freqs, trajectory.time, trajectory.volts["out"], at * 1e-6)
        print(f"| {at:.1f} | {v_run:.4f} | {v_model:.4f} | {f_run / 1e6:.2f} | {f_model / 1e6:.2f} |")
    settled = ends >= SETTLED
    gap = np.abs(np.interp(ends[settled], model_ends, model_freqs) - freqs[settled])
    vctrl_gap = np.abs(np.interp(data["time"], trajectory.time, trajectory.volts["out"]) - data["v(xpll.vctrl)"])
    after = data["time"] >= SETTLED
    print(f"from {SETTLED * 1e6:.1f} us: window frequency within {gap.max() / 1e6:.2f} MHz, vctrl within "
          f"{np.median(vctrl_gap[after]) * 1e3:.1f} mV (median) of the transistors'")
    print(f"peak: transistors {freqs.max() / 1e6:.2f} MHz, model {model_freqs.max() / 1e6:.2f} MHz")
    print(f"first fb edge: model {trajectory.fb_edges[0] * 1e9:.2f} ns")
    print(f"lock: transistors {measured_lock * 1e6:.4f} us, model {model_lock * 1e6:.4f} us, "
          f"error {100 * abs(model_lock - measured_lock) / measured_lock:.2f}%")


if __name__ == "__main__":
    main()
