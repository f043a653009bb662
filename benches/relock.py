"""Relock at tt after enable is dropped and after the reference stops, recorded in a Markdown page."""
import argparse
import datetime
from concurrent.futures import ThreadPoolExecutor
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import loop  # noqa: E402
from krespur import measure, ngspice  # noqa: E402

VDD = 1.2
LOCKED_AT = 3.0e-6  # the loop bench locks at 2.6 us at tt; 0.4 us more so that the loop has settled
RELOCK_LIMIT = 4e-6
CELLS = ("pfd", "cp", "lf", "core", "vco", "presc")


def includes(folder):
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(ngspice.corner_header("tt", 27, VDD) + ".option reltol=1e-4\n")
    netlist = folder / "cells.spice"
    netlist.write_text("\n".join((ROOT / f"cells/{cell}.spice").read_text() for cell in CELLS))
    return f'.include "{header}"\n.include "{netlist}"\n.include "{loop.KIT_CELLS}"\n'


def relock_after(data, ends, freqs, resume):
    inside = ends > resume
    if not inside.any():
        raise ValueError("no output after the loop was released")
    return measure.lock_time(ends[inside], freqs[inside], loop.TARGET_N * loop.FREF, 1e-3) - resume


def enable_case(text, work, band):
    """Enable low for 500 ns after lock: vctrl must fall under 50 mV, then relock within 4 us."""
    off, on = LOCKED_AT, LOCKED_AT + 500e-9
    stop = on + RELOCK_LIMIT + 0.5e-6
    enable = f"pwl 0 0 1n {VDD} {off} {VDD} {off + 1e-9} 0 {on} 0 {on + 1e-9} {VDD}"
    folder = work / "enable"
    ngspice.run(loop.loop_deck(text, folder, band, VDD, loop.TARGET_N, stop, enable=enable), folder, "loop")
    data, _, ends, freqs = loop.read_loop(folder, VDD, loop.TARGET_N)
    held = data["v(xpll.vctrl)"][(data["time"] > on - 20e-9) & (data["time"] < on)].max()
    relock = relock_after(data, ends, freqs, on)
    return ("enable low for 500 ns", f"vctrl before enable {held * 1e3:.1f} mV (limit 50 mV)",
            relock, held < 0.05 and relock < RELOCK_LIMIT)


def reference_case(text, work, band):
    """Reference stopped for 1 us and restarted: relock within 4 us."""
    halt, resume = LOCKED_AT, LOCKED_AT + 1e-6
    periods = int((halt - 10e-9) / 40e-9)
    edges = [f"{10e-9 + k * 40e-9 + dt:.4e} {level}" for k in range(periods)
             for dt, level in ((0, 0), (1e-9, VDD), (20e-9, VDD), (21e-9, 0))]
    restart = [f"{resume + k * 40e-9 + dt:.4e} {level}" for k in range(int((RELOCK_LIMIT + 0.5e-6) / 40e-9))
               for dt, level in ((0, 0), (1e-9, VDD), (20e-9, VDD), (21e-9, 0))]
    reference = "pwl 0 0 " + " ".join(edges + restart)
    stop = resume + RELOCK_LIMIT + 0.5e-6
    folder = work / "reference"
    ngspice.run(loop.loop_deck(text, folder, band, VDD, loop.TARGET_N, stop, reference=reference), folder, "loop")
    data, _, ends, freqs = loop.read_loop(folder, VDD, loop.TARGET_N)
    relock = relock_after(data, ends, freqs, resume)
    return ("reference stopped for 1 us", "", relock, relock < RELOCK_LIMIT)


def run(work):
    text = includes(work)
    table = loop.band_table(text, work / "bands", VDD)
    band = measure.choose_band(table, loop.TARGET_N * loop.FREF)
    if band is None:
        raise ValueError("no band reaches 800 MHz with 3% margin at tt")
    with ThreadPoolExecutor(max_workers=2) as pool:  # the two transients are independent: one core each
        cases = [pool.submit(enable_case, text, work, band), pool.submit(reference_case, text, work, band)]
        results = [case.result() for case in cases]
    return band, results


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="doc/relock.md")
    parser.add_argument("--work", default="build/relock")
    args = parser.parse_args()
    lines = ["# Relock at tt", "",
             "Written by `make relock` (benches/relock.py) from schematic transients at tt, N = 32.", ""]
    try:
        band, results = run(Path(args.work).resolve())  # ngspice reads includes relative to each deck
    except (ValueError, ngspice.SimulationError) as error:
        lines += [f"The run failed: {error}", ""]
        Path(args.out).write_text("\n".join(lines))
        print(error, file=sys.stderr)
        return 1
    lines += [f"Band {band}, run on {datetime.date.today().isoformat()}, with the loop deck's {loop.INTEGRATION} integration.", "",
              "| Case | Relock (us) | Limit (us) | Other | Result |", "|---|---|---|---|---|"]
    for case, other, relock, passed in results:
        lines.append(f"| {case} | {relock * 1e6:.2f} | {RELOCK_LIMIT * 1e6:.0f} | {other} | {'met' if passed else 'missed'} |")
    Path(args.out).write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0 if all(result[3] for result in results) else 1


if __name__ == "__main__":
    sys.exit(main())
