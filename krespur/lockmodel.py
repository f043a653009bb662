"""Time-stepped model of the loop from cold start, for its lock time.

The filter's node equations are integrated exactly between changes of the currents that drive
them (the matrix exponential of the RC network, with the currents held over each step). The
VCO's phase follows its measured tuning curve, and the divider and the tri-state PFD act on
edges as the RTL and the detector do.
"""
import bisect
import math
from dataclasses import dataclass, field

import numpy as np
from scipy.interpolate import PchipInterpolator

from krespur import measure, netlist

FREF = 25e6
GROUND = ("0", "vss", "gnd")
STEP = 0.1e-9
INPUTS = ("in", "cap")
OUTPUT = "out"


def _finite_positive(value, name):
    value = float(value)
    if not (math.isfinite(value) and value > 0):
        raise ValueError(f"{name} must be finite and positive, got {value}")
    return value


# filter

class Filter:
    """RC network with current inputs at named nodes: C dv/dt + G v = E i."""

    def __init__(self, elements, inputs=INPUTS, output=OUTPUT):
        """elements: (kind, a, b, value), kind "r" in ohm or "c" in farad; ground is any name in GROUND."""
        nodes = []
        for kind, a, b, value in elements:
            if kind not in ("r", "c"):
                raise ValueError(f"element kind {kind!r} is neither r nor c")
            value = float(value)
            if not math.isfinite(value) or value < 0 or (kind == "r" and value == 0):
                raise ValueError(f"{kind} from {a} to {b}: {value}")
            for node in (a, b):
                if node not in GROUND and node not in nodes:
                    nodes.append(node)
        for node in (*inputs, output):
            if node not in nodes:
                raise ValueError(f"the network has no node {node}")

        index = {node: k for k, node in enumerate(nodes)}
        size = len(nodes)
        conductance = np.zeros((size, size))
        capacitance = np.zeros((size, size))
        for kind, a, b, value in elements:
            matrix, admittance = (conductance, 1 / float(value)) if kind == "r" else (capacitance, float(value))
            for first, second, sign in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
                if first not in GROUND and second not in GROUND:
                    matrix[index[first], index[second]] += sign * admittance

        # every node needs a capacitive path to ground, or its voltage would jump with the current
        if np.linalg.matrix_rank(capacitance) < size:
            raise ValueError("some node of the network has no capacitance to ground")

        injection = np.zeros((size, len(inputs)))
        for column, node in enumerate(inputs):
            injection[index[node], column] = 1.0
        self.nodes = nodes
        self.index = index
        self.inputs = tuple(inputs)
        self.output = output
        self.conductance = conductance
        self.capacitance = capacitance
        self.a = -np.linalg.solve(capacitance, conductance)
        self.b = np.linalg.solve(capacitance, injection)

        # With C = L L^T, L^-1 G L^-T is symmetric, so its eigenvectors give the network's modes
        # exactly and e^(A t) = V e^(-rates t) V^-1 with V = L^-T Q; the modes without a path to
        # ground (the filter's capacitor, floating nets) have a rate of zero.
        lower = np.linalg.cholesky(capacitance)
        scaled = np.linalg.solve(lower, np.linalg.solve(lower, conductance).T).T
        rates, modes = np.linalg.eigh((scaled + scaled.T) / 2)
        self._rates = np.maximum(rates, 0.0)
        self._from_modal = np.linalg.solve(lower.T, modes)
        self._to_modal = modes.T @ lower.T
        self._drive = self._to_modal @ self.b

    def _weights(self, step):
        decay = np.exp(-self._rates * step)
        moving = self._rates * step > 1e-12
        growth = np.where(moving, -np.expm1(-self._rates * step) / np.where(moving, self._rates, 1.0), step)
        return decay, growth

    def advance(self, state, step, currents):
        """Node voltages after step seconds with the input currents held, exact for the RC network."""
        decay, growth = self._weights(step)
        return self._from_modal @ (decay * (self._to_modal @ state) + growth * (self._drive @ currents))

    def propagator(self, step):
        """(Phi, Gamma) with x(t + step) = Phi x(t) + Gamma i for currents i held over the step."""
        decay, growth = self._weights(step)
        return (self._from_modal @ (decay[:, None] * self._to_modal),
                self._from_modal @ (growth[:, None] * self._drive))


# measured parts

@dataclass
class Vco:
    """Frequency against vctrl through measured points, monotone cubic between them and straight
    beyond them with the end slopes; a starved ring stops rather than run backwards."""
    volts: tuple
    hertz: tuple

    def __post_init__(self):
        volts = np.asarray(self.volts, dtype=float)
        hertz = np.asarray(self.hertz, dtype=float)
        if volts.ndim != 1 or volts.shape != hertz.shape or volts.size < 2:
            raise ValueError("the VCO needs two or more (volts, hertz) points of equal count")
        if not (np.isfinite(volts).all() and np.isfinite(hertz).all()):
            raise ValueError("VCO points are not finite")
        order = np.argsort(volts)
        volts, hertz = volts[order], hertz[order]
        if (np.diff(volts) <= 0).any() or (np.diff(hertz) <= 0).any() or hertz[0] <= 0:
            raise ValueError("VCO frequency must be positive and rise with vctrl at distinct points")
        curve = PchipInterpolator(volts, hertz)
        slope = curve.derivative()
        # the cubic pieces are evaluated here, because scipy's call costs more than a step of the model
        self._breaks = [float(value) for value in volts]
        self._pieces = [tuple(float(value) for value in curve.c[:, k]) for k in range(volts.size - 1)]
        self._end_values = (float(hertz[0]), float(hertz[-1]))
        self._end_slopes = (float(slope(volts[0])), float(slope(volts[-1])))

    def frequency(self, volts):
        breaks = self._breaks
        if volts < breaks[0]:
            value = self._end_values[0] + self._end_slopes[0] * (volts - breaks[0])
        elif volts > breaks[-1]:
            value = self._end_values[1] + self._end_slopes[1] * (volts - breaks[-1])
        else:
            k = min(bisect.bisect_right(breaks, volts), len(breaks) - 1) - 1
            cubic, square, linear, constant = self._pieces[k]
            offset = volts - breaks[k]
            value = ((cubic * offset + square) * offset + linear) * offset + constant
        return max(value, 0.0)

    def gain(self, volts, step=1e-3):
        return (self.frequency(volts + step) - self.frequency(volts - step)) / (2 * step)


@dataclass
class Curve:
    """A current against a node voltage, from a DC sweep; held at its end values outside it."""
    volts: tuple
    amps: tuple

    def __post_init__(self):
        volts = np.asarray(self.volts, dtype=float)
        amps = np.asarray(self.amps, dtype=float)
        if volts.ndim != 1 or volts.shape != amps.shape or volts.size < 2:
            raise ValueError("a current curve needs two or more points of equal count")
        if not (np.isfinite(volts).all() and np.isfinite(amps).all()) or (np.diff(volts) <= 0).any():
            raise ValueError("a current curve needs finite values at increasing voltages")
        self.volts, self.amps = volts, amps

    def __call__(self, volts):
        return float(np.interp(volts, self.volts, self.amps))

    def falling_zero(self):
        """The one voltage at which the current falls through zero, where a driver settles."""
        amps = self.amps
        positive = amps > 0
        if not positive[0] or positive[-1] or np.count_nonzero(np.diff(positive)) != 1:
            raise ValueError("the current does not fall through zero exactly once over the sweep")
        k = int(np.nonzero(positive[:-1] & ~positive[1:])[0][0])
        return float(self.volts[k] + amps[k] / (amps[k] - amps[k + 1]) * (self.volts[k + 1] - self.volts[k]))


@dataclass
class Pump:
    """Up current sourced into the filter and down current sunk from it, each against cp_out.

    Each falls to zero at the rail that it cannot reach, so only its middle must be positive.
    """
    up: Curve
    down: Curve

    def __post_init__(self):
        for name, curve in (("up", self.up), ("down", self.down)):
            if not np.median(curve.amps) > 0:
                raise ValueError(f"the pump's {name} current is not positive over the middle of its sweep")

    def current(self, cp_out, up, down):
        """Net current into the filter with up and down as given."""
        source = max(self.up(cp_out), 0.0) if up else 0.0
        sink = max(self.down(cp_out), 0.0) if down else 0.0
        return source - sink


# the loop and its start

@dataclass
class Start:
    """Cold start as the loop bench and the divider make it.

    The reference's first edge crosses mid-swing at first_edge. The divider raises preset at the
    reference edge preset_edges[0] (counted from 0; the first two feed its reset synchroniser)
    and drops it at preset_edges[1], eight periods later. The PFD runs from enable, so up is set
    by the first reference edge and cleared when preset rises; it stays in reset while preset is
    high. fb stays low until the first ck2 edge after preset falls has been followed by M - 1
    more (M = N / 2), and then rises every M cycles of ck2.

    With preset_edges None the loop runs from the initial node voltages with the PFD live and
    the first fb edge at VCO phase fb_phase (cycles).
    """
    first_edge: float = 10.5e-9
    preset_edges: tuple = (2, 10)
    volts: dict = field(default_factory=dict)
    fb_phase: float = None


@dataclass
class Loop:
    filter: Filter
    pump: Pump
    vco: Vco
    divide: int
    preset: Curve = None
    reset_width: float = 0.0
    fref: float = FREF

    def __post_init__(self):
        if self.divide < 2 or self.divide % 2:
            raise ValueError(f"N = {self.divide}: the prescaler needs an even N")
        if not (math.isfinite(self.reset_width) and 0 <= self.reset_width < 0.5 / self.fref):
            raise ValueError(f"reset pulse of {self.reset_width} s")
        _finite_positive(self.fref, "fref")


@dataclass
class Trajectory:
    time: np.ndarray
    volts: dict
    phase: np.ndarray
    ref_edges: np.ndarray
    fb_edges: np.ndarray
    up: list
    down: list

    def output_edges(self):
        """Rising output edges, one at each whole cycle of the VCO's phase."""
        cycles = np.arange(1, math.floor(self.phase[-1]) + 1)
        if cycles.size < 2:
            raise ValueError("the VCO made fewer than two cycles")
        return np.interp(cycles, self.phase, self.time)

    def frequency(self, divide):
        """Mean output frequency over each run of N output periods, as the loop bench takes it."""
        return measure.freq_per_window(self.output_edges(), divide)

    def lock_time(self, divide, target, tolerance=1e-3):
        ends, freqs = self.frequency(divide)
        return measure.lock_time(ends, freqs, target, tolerance)


def simulate(loop, stop, start=None, step=STEP):
    """The loop from t = 0 to stop, in steps of at most step, cut at every edge and reset."""
    start = start or Start()
    stop = _finite_positive(stop, "stop")
    step = _finite_positive(step, "step")
    network = loop.filter
    size = len(network.nodes)
    node_in = network.index[network.inputs[0]]
    node_cap = network.index[network.inputs[1]]
    node_out = network.index[network.output]
    period = 1 / loop.fref
    half = loop.divide // 2

    state = np.zeros(size)
    for node, volts in start.volts.items():
        state[network.index[node]] = volts
    phase = 0.0

    # reference edges and preset
    count = int(math.ceil((stop - start.first_edge) / period)) + 1
    ref_edges = start.first_edge + period * np.arange(max(count, 1))
    if start.preset_edges is None:
        preset_on = preset_off = -math.inf
        next_fb = math.inf if start.fb_phase is None else float(start.fb_phase)
    else:
        first, last = start.preset_edges
        if not 0 <= first < last < ref_edges.size:
            raise ValueError(f"preset from edge {first} to {last} does not fit before {stop} s")
        preset_on, preset_off = ref_edges[first], ref_edges[last]
        next_fb = math.inf
        if loop.preset is None:
            raise ValueError("a cold start needs the preset's current")
    up = down = False
    clear_at = math.inf
    up_since = down_since = None
    up_pulses, down_pulses, fb_edges = [], [], []
    k_ref = 0

    times, samples, phases = [0.0], [state.copy()], [0.0]
    t = 0.0
    frequency = loop.vco.frequency(state[node_out])
    while t < stop:
        limit = min(t + step, stop, clear_at)
        if k_ref < ref_edges.size:
            limit = min(limit, ref_edges[k_ref])
        for boundary in (preset_on, preset_off):
            if boundary > t:
                limit = min(limit, boundary)
        span = limit - t
        if span <= 0:
            raise RuntimeError(f"the model's time stands still at {t} s")

        # currents held over the step
        presetting = preset_on <= t < preset_off
        currents = np.array([loop.pump.current(state[node_in], up, down),
                             loop.preset(state[node_cap]) if presetting else 0.0])

        after = network.advance(state, span, currents)
        end_frequency = loop.vco.frequency(after[node_out])
        advance = span * (frequency + end_frequency) / 2
        fb_now = False
        if phase + advance >= next_fb:
            # the fb edge falls inside the step: shorten it to the edge by secant steps on the phase
            part = span * (next_fb - phase) / advance
            for _ in range(3):
                after = network.advance(state, part, currents)
                end_frequency = loop.vco.frequency(after[node_out])
                reached = part * (frequency + end_frequency) / 2
                part = min(span, max(part + (next_fb - phase - reached) / max(end_frequency, 1.0), 0.0))
            after = network.advance(state, part, currents)
            end_frequency = loop.vco.frequency(after[node_out])
            span, advance, fb_now = part, next_fb - phase, True
        t += span
        state, phase, frequency = after, phase + advance, end_frequency
        times.append(t)
        samples.append(state.copy())
        phases.append(phase)

        # events at t
        ref_now = k_ref < ref_edges.size and t >= ref_edges[k_ref] - 1e-15
        if ref_now:
            t = max(t, ref_edges[k_ref])
            k_ref += 1
        if fb_now:
            fb_edges.append(t)
            next_fb += loop.divide
        if t >= clear_at - 1e-15:
            up, down, clear_at = False, False, math.inf
        if preset_on - 1e-15 <= t < preset_off - 1e-15:
            up = down = False
            clear_at = math.inf
        else:
            released = abs(t - preset_off) < 1e-15
            if released:
                # the edge that drops preset reaches the flip-flops while they are still in reset,
                # and fb follows the first ck2 edge after it by M - 1 more; ck2 rises at even VCO cycles
                ref_now = False
                first_ck2 = 2 * (math.floor(phase / 2) + 1)
                next_fb = first_ck2 + 2 * (half - 1)
            resetting = clear_at < math.inf
            if ref_now and not resetting:
                up = True
            if fb_now and not resetting:
                down = True
            if up and down and not resetting:
                if loop.reset_width > 0:
                    clear_at = t + loop.reset_width
                else:
                    up = down = False

        # pulse records
        if up and up_since is None:
            up_since = t
        elif not up and up_since is not None:
            up_pulses.append((up_since, t))
            up_since = None
        if down and down_since is None:
            down_since = t
        elif not down and down_since is not None:
            down_pulses.append((down_since, t))
            down_since = None

    samples = np.array(samples)
    volts = {node: samples[:, network.index[node]] for node in network.nodes}
    return Trajectory(time=np.array(times), volts=volts, phase=np.array(phases),
                      ref_edges=ref_edges[:k_ref], fb_edges=np.array(fb_edges), up=up_pulses, down=down_pulses)


# lf's netlist

RESISTORS = ("rppd", "rsil", "rhigh")
CAPACITORS = ("cap_cmim", "cap_rfcmim")
PORTS = ("in", "cap", "out", "vss")


def filter_elements(subckt, measured, vco_cap):
    """Elements of lf's own netlist for Filter, with the VCO's input capacitance on out.

    subckt is lf as krespur.netlist.parse reads it, ports in, cap, out and vss. measured maps
    each kit device to (ohms, farads) at the corner: for a resistor its resistance and the
    capacitance that it shows at one end with the other end grounded, which is placed at both
    ends; for a capacitor None and its capacitance. Plain capacitors and resistors of an
    extraction are taken as they stand.
    """
    if len(subckt.ports) != len(PORTS):
        raise ValueError(f"{subckt.name} has ports {subckt.ports}, not {' '.join(PORTS)}")
    rename = dict(zip(subckt.ports, PORTS))

    def node(name):
        return rename.get(name, name)

    elements = []
    for instance in subckt.instances:
        if instance.name not in measured:
            raise ValueError(f"no measured value for {instance.name} ({instance.model})")
        ohms, farads = measured[instance.name]
        a, b = (node(name) for name in instance.nodes[:2])
        if instance.model in RESISTORS:
            elements.append(("r", a, b, ohms))
            elements += [("c", end, "vss", farads) for end in (a, b)]
        elif instance.model in CAPACITORS:
            if ohms is not None:
                raise ValueError(f"{instance.name} is a capacitor but has a resistance")
            elements.append(("c", a, b, farads))
        else:
            raise ValueError(f"{instance.name}: the model has no rule for {instance.model}")
    for name, a, b, farads in subckt.capacitors:
        elements.append(("c", node(a), node(b), farads))
    for line in subckt.other:
        tokens = line.split()
        if not tokens[0].lower().startswith("r") or len(tokens) < 4:
            raise ValueError(f"{subckt.name}: no rule for the line {line}")
        elements.append(("r", node(tokens[1]), node(tokens[2]), netlist.number(tokens[3])))
    elements.append(("c", "out", "vss", vco_cap))
    return elements
