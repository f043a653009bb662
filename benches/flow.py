"""The divider through the kit's stock OpenROAD flow, timed afterwards at the slow and fast corners."""
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from krespur.figures import FigureError, last_match  # noqa: E402

DESIGN = ROOT / "flow/divider"
FLOW_TIMEOUT_S = 20 * 60
STA_TIMEOUT_S = 5 * 60


class FlowError(RuntimeError):
    pass


def platform():
    home = os.environ.get("FLOW_HOME")
    if not home or not Path(home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the flow's Makefile")
    return Path(home), Path(home) / "platforms/ihp-sg13g2"


def call(command, log, timeout_s, env=None):
    try:
        with open(log, "w") as out:
            result = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, timeout=timeout_s, env=env)
    except subprocess.TimeoutExpired as timeout:
        raise FlowError(f"{command[0]} timed out after {timeout_s} s, see {log}") from timeout
    if result.returncode != 0:
        raise FlowError(f"{' '.join(command[:3])} exited with {result.returncode}, see {log}")
    return Path(log).read_text()


def router_violations(route_log):
    """Violations left after the detailed router's last pass."""
    return last_match(route_log, r"Number of violations = (\S+?)\.?\s*$", "detailed router violation count")


def corner_figures(sta_log):
    """Worst setup and hold slack and antenna net violations of one timing session."""
    if "[ERROR" in sta_log:
        raise FigureError("the timing session reported an error")
    return {
        "setup": last_match(sta_log, r"^worst slack max (\S+)\s*$", "setup slack"),
        "hold": last_match(sta_log, r"^worst slack min (\S+)\s*$", "hold slack"),
        "antenna": last_match(sta_log, r"ANT-0002\] Found (\S+) net violations", "antenna count"),
    }


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/flow")) / "orfs"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    try:
        home, kit = platform()
        flow = ["make", "-C", str(home), f"DESIGN_CONFIG={DESIGN / 'config.mk'}", f"WORK_HOME={work}",
                f"KRESPUR_ROOT={ROOT}", "NUM_CORES=1"]
        # make test's job server would reach the flow through MAKEFLAGS, and the flow's own
        # makefile then races on its floorplan files
        quiet = {key: value for key, value in os.environ.items() if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
        call(flow, work / "make.log", FLOW_TIMEOUT_S, quiet)

        results = work / "results/ihp-sg13g2/divider/base"
        route_log = work / "logs/ihp-sg13g2/divider/base/5_2_route.log"
        if not (results / "6_final.odb").is_file() or not route_log.is_file():
            raise FlowError(f"the flow left no 6_final.odb or route log under {work}")
        drc = router_violations(route_log.read_text())

        corners = {
            "slow": kit / "lib/sg13g2_stdcell_slow_1p08V_125C.lib",
            "fast": kit / "lib/sg13g2_stdcell_fast_1p32V_m40C.lib",
        }
        figures = {}
        for corner, liberty in corners.items():
            env = dict(os.environ, CORNER_LIB=str(liberty), RESULTS=str(results),
                       DIVIDER_SDC=str(DESIGN / "constraint.sdc"), RCX_RULES=str(kit / "rcx_patterns.rules"))
            log = call(["openroad", "-no_init", "-exit", str(DESIGN / "sta.tcl")], work / f"sta_{corner}.log",
                       STA_TIMEOUT_S, env)
            figures[corner] = corner_figures(log)
    except (FlowError, FigureError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for corner, found in figures.items():
        print(f"{corner}: setup {found['setup']:.4f} ns, hold {found['hold']:.4f} ns, "
              f"{found['antenna']:.0f} antenna nets")
    print(f"router: {drc:.0f} violations")
    print(f"setup_slack_ns = {min(found['setup'] for found in figures.values()):.4f}")
    print(f"hold_slack_ns = {min(found['hold'] for found in figures.values()):.4f}")
    print(f"violations = {drc + max(found['antenna'] for found in figures.values()):.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
