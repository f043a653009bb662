"""Candidate loops at the corners that the model bench measured, with the nodal filter model."""
import argparse
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from krespur import loopmodel  # noqa: E402

# the nodal model stands in for lf only where it follows lf's own .ac this closely
TOLERANCE_DB = 0.25
TOLERANCE_DEG = 1.0

CANDIDATES = {
    "present": loopmodel.PRESENT,
    "first": loopmodel.Design(r=7.5e3, c=100e-12, cn=0.75e-12, icp=30e-6),
    "c150_r5k_i45_cn1": loopmodel.Design(r=5e3, c=150e-12, cn=1e-12, icp=45e-6),
    "c200_r4k_i60_cn1p5": loopmodel.Design(r=4e3, c=200e-12, cn=1.5e-12, icp=60e-6),
}


def parse_design(text):
    """name:R_ohm,C_F,Cn_F,Icp_A"""
    name, values = text.split(":")
    r, c, cn, icp = (float(value) for value in values.split(","))
    return name, loopmodel.Design(r=r, c=c, cn=cn, icp=icp)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("records", nargs="+", help="model.json of the model bench, one a corner")
    parser.add_argument("--design", action="append", default=[], help="extra candidate, name:R,C,Cn,Icp in SI units")
    parser.add_argument("--vtoi-scale", type=float, default=1.0,
                        help="factor on the V-to-I's noise density, for a V-to-I not drawn yet")
    args = parser.parse_args()

    records = [json.loads(Path(path).read_text()) for path in args.records]
    for record in records:
        fit = record["filter"]
        if fit["error_db"] > TOLERANCE_DB or fit["error_deg"] > TOLERANCE_DEG:
            print(f"{record['corner']['name']}: nodal filter off lf's .ac by {fit['error_db']:.2f} dB and "
                  f"{fit['error_deg']:.2f} deg", file=sys.stderr)
            return 1
    designs = dict(CANDIDATES)
    designs.update(parse_design(text) for text in args.design)

    print("| Design | R | C | Cn | Icp | Corner | Worst jitter (N) | Least margin (N) | Crossover at N = 32 "
          "| Settling time constant at N = 32 |")
    print("|---|---|---|---|---|---|---|---|---|---|")
    for name, design in designs.items():
        for record in records:
            results = loopmodel.design_results(record, design, args.vtoi_scale)
            jitter, margin = loopmodel.worst(results)
            middle = next(result for result in results if result.divide == 32)
            tail_us = -1e6 / loopmodel.design_loop(record, design, 32).slowest_pole().real
            print(f"| {name} | {design.r / 1e3:g} k | {design.c * 1e12:g} p | {design.cn * 1e12:g} p | "
                  f"{design.icp * 1e6:g} u | {record['corner']['name']} | "
                  f"{jitter.jitter_s * 1e12:.2f} ps ({jitter.divide}) | {margin.margin_deg:.1f} deg ({margin.divide}) | "
                  f"{middle.crossover_hz / 1e6:.2f} MHz | {tail_us:.2f} us |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
