"""The divider's self-checking bench (Icarus and Verilator) and its reset test (Icarus)."""
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from krespur.figures import FigureError, read_count  # noqa: E402

RTL = ROOT / "rtl/divider.sv"
BENCH = ROOT / "benches/divider_tb.sv"
RESET = ROOT / "benches/divider_reset_tb.sv"
TIMEOUT_S = 600


class BenchError(RuntimeError):
    pass


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not on PATH")
    return path


def call(command, folder, log_name):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired as timeout:
        raise BenchError(f"{command[0]} timed out after {TIMEOUT_S} s") from timeout
    log = result.stdout + result.stderr
    (folder / log_name).write_text(log)
    if result.returncode != 0:
        raise BenchError(f"{' '.join(command)} exited with {result.returncode}, see {folder / log_name}")
    return log


def icarus(folder, bench, top):
    folder.mkdir(parents=True, exist_ok=True)
    call([tool("iverilog"), "-g2012", "-Wall", "-o", "sim.vvp", "-s", top, str(bench), str(RTL)], folder, "compile.log")
    return call([tool("vvp"), "-n", "sim.vvp"], folder, "run.log")


def verilator(folder, bench, top):
    folder.mkdir(parents=True, exist_ok=True)
    command = [tool("verilator"), "--binary", "--timing", "-Wno-fatal", "-j", "1", "--build-jobs", "1",
               "--top-module", top, "-Mdir", "obj", "-o", "sim", str(bench), str(RTL)]
    call(command, folder, "compile.log")
    return call([str(folder / "obj/sim")], folder, "run.log")


SIMULATORS = {"icarus": icarus, "verilator": verilator}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/divider_bench"))
    failed = False
    figures = {}

    counts = {}
    for simulator, run in SIMULATORS.items():
        try:
            log = run(folder / simulator, BENCH, "divider_tb")
            counts[simulator] = read_count(log, "failures")
            print(f"{simulator}: {counts[simulator]} failures")
        except (BenchError, FigureError) as error:
            print(f"{simulator} bench: {error}", file=sys.stderr)
            failed = True
    if len(counts) == len(SIMULATORS):
        figures["failures"] = sum(counts.values())

    try:
        log = icarus(folder / "reset", RESET, "divider_reset_tb")
        figures["reset_unknowns"] = read_count(log, "reset_unknowns")
    except (BenchError, FigureError) as error:
        print(f"reset test: {error}", file=sys.stderr)
        failed = True

    for name, value in figures.items():
        print(f"{name} = {value}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
