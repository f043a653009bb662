"""Wiring capacitance from the core's 25 MHz nets into vctrl and the twin-T's midpoints."""
import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from krespur import measure, netlist, ngspice, raw  # noqa: E402

FREF = 25e6
PERIODS = 8
MEASURED = 4
VICTIMS = ("vctrl", "xlf_mr", "xlf_mc")
# the filter's own nets carry its signal, which the loop and notch benches simulate with this wiring
FILTER = {"cp_out", "hold"}
QUIET = {"vdd", "vss", "0"}
MID_RANGE = 0.525


PORTS = ["ref_in", "fb", "en", "preset", "ibias", "vctrl", "refb", "vdd", "0"]


def core_capacitors(text):
    """Every wiring capacitor of the core, its nets under the extraction's flat names, and its ports."""
    subckts = netlist.parse(text, os.environ["SIGNOFF_NETLIST"])
    if "core" not in subckts:
        raise ValueError(f"no subcircuit core in {os.environ['SIGNOFF_NETLIST']}")
    found = []
    for name, subckt in subckts.items():
        if name == "core" or name.startswith("core__"):
            found.extend((a, b, farads) for _, a, b, farads in subckt.capacitors)
    return found, dict(zip(subckts["core"].ports, PORTS))


def fundamentals(nets, ports, folder, vdd):
    """25 MHz amplitude of each net with the loop in lock: ref_in and fb in phase."""
    probes = {net: f"v({ports[net]})" if net in ports else f"v(xdut.{net})" for net in nets}
    saved = sorted(set(probes.values()))
    stop = PERIODS / FREF
    deck = f"""* core with the reference and feedback in phase
.include "{os.environ['SIGNOFF_HEADER']}"
.include "{os.environ['SIGNOFF_NETLIST']}"
vdd vdd 0 {vdd}
ven en 0 {vdd}
vpre preset 0 0
vref refsrc 0 pulse(0 {vdd} 10n 100p 100p 19.9n 40n)
rref refsrc ref_in 50
vfb fb 0 pulse(0 {vdd} 10n 100p 100p 19.9n 40n)
ibias ibias 0 20u
xdut {' '.join(PORTS)} core
crefb refb 0 5f
cvco vctrl 0 0.2p
.ic v(vctrl)={MID_RANGE} v(xdut.hold)={MID_RANGE} v(xdut.cp_out)={MID_RANGE}
.option method=gear
.tran 20p {stop} 0 20p
.control
set wr_singlescale
set wr_vecnames
save {' '.join(saved)}
run
wrdata coupling.txt {' '.join(saved)}
.endc
"""
    ngspice.run(deck, folder, "coupling")
    data = raw.read_wrdata(Path(folder) / "coupling.txt", saved)
    start = (PERIODS - MEASURED) / FREF
    return {net: measure.tone_amplitude(data["time"], data[probes[net]], FREF, start, stop) for net in nets}


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    capacitors, ports = core_capacitors(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
    missing = [victim for victim in VICTIMS if not any(victim in (a, b) for a, b, _ in capacitors)]
    if missing:
        raise ValueError(f"no wiring capacitor on {', '.join(missing)} in the core's netlist")

    coupled = [(a, b, farads) for a, b, farads in capacitors if (a in VICTIMS) != (b in VICTIMS)]
    aggressors = {b if a in VICTIMS else a for a, b, _ in coupled} - QUIET - FILTER
    amplitude = fundamentals(aggressors, ports, folder, vdd)

    # a full-swing square wave at 25 MHz counts at its whole capacitance
    square = 2 * vdd / math.pi
    parts = {victim: 0.0 for victim in VICTIMS}
    shares = []
    for a, b, farads in coupled:
        victim, aggressor = (a, b) if a in VICTIMS else (b, a)
        if aggressor not in aggressors:
            continue
        weighted = farads * amplitude[aggressor] / square
        parts[victim] += weighted
        shares.append((weighted, aggressor, victim))

    for weighted, aggressor, victim in sorted(shares, reverse=True)[:5]:
        print(f"# {aggressor} into {victim}: {weighted * 1e18:.2f} aF weighted, "
              f"{amplitude[aggressor] * 1e3:.1f} mV at 25 MHz")
    for victim in VICTIMS:
        print(f"coupling_{victim}_af = {parts[victim] * 1e18:.3f}")
    print(f"coupling_aggressors = {len(aggressors)}")
    print(f"coupling_af = {sum(parts.values()) * 1e18:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ValueError, ngspice.SimulationError) as error:
        print(f"coupling: {error}", file=sys.stderr)
        sys.exit(1)
