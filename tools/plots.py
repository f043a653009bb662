"""PNG plots for the README: lock transient of a loop run, and the filter's response at tt."""
import argparse
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import loop  # noqa: E402
from krespur import ngspice, raw  # noqa: E402


def lock_plot(run, out, divide=32):
    data, _, ends, freqs = loop.read_loop(run, 1.2, divide)
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.2))
    top.plot(ends * 1e6, freqs / 1e6, lw=1)
    top.axhspan(800 * 0.999, 800 * 1.001, color="tab:green", alpha=0.3)
    top.set_ylabel("f, N periods (MHz)")
    top.set_ylim(500, 1100)
    bottom.plot(data["time"] * 1e6, data["v(xpll.vctrl)"], lw=1, label="vctrl")
    bottom.plot(data["time"] * 1e6, data["v(xpll.xcore.cp_out)"], lw=0.6, alpha=0.7, label="cp_out")
    bottom.set_xlabel("time (us)")
    bottom.set_ylabel("V")
    bottom.legend(loc="lower right")
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def notch_plot(work, out):
    work = Path(work)
    deck = f"""* loop filter response at tt
{ngspice.corner_header()}
.include "{ROOT}/cells/lf.spice"
xlf in cap out 0 lf
vin src 0 dc 0.5 ac 1
rsrc src in 1meg
cvco out 0 0.2p
.control
ac dec 100 10k 1g
wrdata response.txt vdb(out) vdb(in)
.endc
"""
    ngspice.run(deck, work, "notch")
    data = raw.read_wrdata(work / "response.txt", ["out", "in"])
    figure, axis = plt.subplots(figsize=(6, 3.2))
    axis.semilogx(data["time"], data["out"] - data["in"], lw=1)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("vctrl / cp_out (dB)")
    axis.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--loop-run", help="folder holding a loop bench's loop.txt")
    parser.add_argument("--out", default="doc/plots")
    parser.add_argument("--work", default="build/plots")
    args = parser.parse_args()
    Path(args.out).mkdir(parents=True, exist_ok=True)
    notch_plot(args.work, Path(args.out) / "notch_tt.png")
    if args.loop_run:
        lock_plot(Path(args.loop_run), Path(args.out) / "lock_tt.png")


if __name__ == "__main__":
    main()
