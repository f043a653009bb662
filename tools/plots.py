"""PNG plots for the README: lock transient of a loop run, the filter's response at tt and the core's layout."""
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


# (layer, datatype): colour, drawn from the bottom up
LAYERS = {
    (1, 0): ("#2e7d32", "Activ"), (5, 0): ("#c62828", "GatPoly"), (8, 0): ("#1565c0", "Metal1"),
    (10, 0): ("#6a1b9a", "Metal2"), (30, 0): ("#00838f", "Metal3"), (50, 0): ("#ef6c00", "Metal4"),
    (67, 0): ("#5d4037", "Metal5"), (126, 0): ("#9e9e9e", "TopMetal1"),
}


def layout_plot(gds, out):
    import gdstk
    from matplotlib.collections import PolyCollection

    library = gdstk.read_gds(str(gds))
    top = library.top_level()[0]
    figure, axis = plt.subplots(figsize=(6.5, 6.5))
    for key, (colour, name) in LAYERS.items():
        shapes = top.get_polygons(layer=key[0], datatype=key[1])
        if shapes:
            axis.add_collection(PolyCollection([shape.points for shape in shapes], facecolor=colour,
                                               edgecolor="none", alpha=0.45, label=name))
    (x0, y0), (x1, y1) = top.bounding_box()
    axis.set_xlim(x0, x1)
    axis.set_ylim(y0, y1)
    axis.set_aspect("equal")
    axis.set_xlabel("x (um)")
    axis.set_ylabel("y (um)")
    axis.legend(loc="center right", fontsize=7, framealpha=0.9)
    figure.tight_layout()
    figure.savefig(out, dpi=110)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--loop-run", help="folder holding a loop bench's loop.txt")
    parser.add_argument("--out", default="doc/plots")
    parser.add_argument("--work", default="build/plots")
    parser.add_argument("--layout", help="the core's GDS")
    args = parser.parse_args()
    Path(args.out).mkdir(parents=True, exist_ok=True)
    notch_plot(args.work, Path(args.out) / "notch_tt.png")
    if args.loop_run:
        lock_plot(Path(args.loop_run), Path(args.out) / "lock_tt.png")
    if args.layout:
        layout_plot(Path(args.layout), Path(args.out) / "core_layout.png")


if __name__ == "__main__":
    main()
