import os
import re
import shutil
import subprocess
from pathlib import Path

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = KIT / "libs.tech/ngspice/models"


class SimulationError(RuntimeError):
    pass


def corner_header(process="tt", temp=27, vdd=1.2, res="typ", cap="typ"):
    """Model cards for runs outside signoff (tables, hand runs)."""
    lines = [
        f".lib {MODELS}/cornerMOSlv.lib mos_{process}",
        f".lib {MODELS}/cornerRES.lib res_{res}",
        f".lib {MODELS}/cornerCAP.lib cap_{cap}",
        f".temp {temp}",
        f".param vdd={vdd}",
    ]
    return "\n".join(lines) + "\n"


def spiceinit(folder):
    """ngspice start-up file with the kit's OSDI models, one thread."""
    osdi = sorted((KIT / "libs.tech/ngspice/osdi").glob("*.osdi"))
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"] + [f"osdi '{path}'" for path in osdi]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


ERROR = re.compile(r"^\s*(Error|error:|Fatal)|Timestep too small|simulation\(s\) aborted|Unable to open", re.M)


def run(deck, folder, name="run", timeout_s=None):
    """Run one deck in its own folder and return the log. Any ngspice error raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if not os.environ.get("SPICE_USERINIT_DIR"):
        spiceinit(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck if deck.rstrip().endswith(".end") else deck + "\n.end\n")
    env = dict(os.environ, PDK="ihp-sg13g2")
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=env, capture_output=True, text=True,
                          timeout=timeout_s)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    bad = ERROR.search(log)
    if done.returncode != 0 or bad:
        where = bad.group(0) if bad else f"exit code {done.returncode}"
        raise SimulationError(f"ngspice failed in {folder / name}.sp: {where}")
    return log


def which():
    if not shutil.which("ngspice"):
        raise SimulationError("ngspice is not on PATH")
