"""Linear model of the charge-pump loop: filter by nodal analysis, loop gain with the PFD's
sampling delay, noise sources summed through their closed-loop transfers.

Phase densities are one-sided (double-sideband) S_phi in rad^2/Hz, so that the rms phase over
f1 to f2 is the square root of their integral (Drucker, "Model PLL Dynamics and Phase-Noise
Performance, Part 2", equation 11), and L(f) = S_phi / 2.
"""
import math
from dataclasses import dataclass, field

import numpy as np
from scipy.optimize import brentq, fsolve

BOLTZMANN = 1.380649e-23
FREF = 25e6
BAND = (10e3, 100e6)
GRID_POINTS = 4001


def kelvin(celsius):
    return float(celsius) + 273.15


def integration_grid(low=BAND[0], high=BAND[1], points=GRID_POINTS):
    return np.logspace(math.log10(low), math.log10(high), points)


def integrate(freq, density):
    """Area under a density over its own grid (trapezoids)."""
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq.shape != density.shape or freq.size < 2 or (np.diff(freq) <= 0).any():
        raise ValueError("density and frequency must match, with frequency increasing")
    if not np.isfinite(density).all() or (density < 0).any():
        raise ValueError("density is not finite and non-negative")
    return float(np.trapezoid(density, freq))


def rms_phase(freq, s_phi):
    return math.sqrt(integrate(freq, s_phi))


def jitter_s(freq, s_phi, carrier):
    return rms_phase(freq, s_phi) / (2 * math.pi * carrier)


def power_law(freq, k0=0.0, k1=0.0, k2=0.0, k3=0.0, k4=0.0):
    """S_phi = k0 + k1/f + k2/f^2 + k3/f^3 + k4/f^4, white phase to random-walk FM (Drucker, "Model PLL
    Dynamics and Phase-Noise Performance, Part 2", equation 13)."""
    terms = np.array([k0, k1, k2, k3, k4], dtype=float)
    if not np.isfinite(terms).all() or (terms < 0).any():
        raise ValueError(f"power-law terms must be finite and non-negative, got {terms}")
    freq = np.asarray(freq, dtype=float)
    if not np.isfinite(freq).all() or (freq <= 0).any():
        raise ValueError("offsets must be finite and positive")
    return sum(k / freq ** n for n, k in enumerate(terms))


def spur_dbc(kvco_hz_per_v, amplitude_v, offset_hz):
    """Sideband of a control-line tone of peak amplitude A at offset f_m, beta / 2 with beta = Kvco A / f_m
    (Drucker, "Model PLL Dynamics and Phase-Noise Performance, Part 2", equations 8 to 10)."""
    values = np.array([kvco_hz_per_v, amplitude_v, offset_hz], dtype=float)
    if not np.isfinite(values).all() or (values <= 0).any():
        raise ValueError(f"Kvco, amplitude and offset must be finite and positive, got {values}")
    kvco_hz_per_v, amplitude_v, offset_hz = values
    return float(20 * math.log10(kvco_hz_per_v * amplitude_v / (2 * offset_hz)))


# filter

class Network:
    """Linear RC network for nodal analysis; node "vss" is ground."""

    def __init__(self):
        self.nodes = []
        self.resistors = []
        self.capacitors = []

    def _node(self, name):
        if name != "vss" and name not in self.nodes:
            self.nodes.append(name)

    def resistor(self, name, a, b, ohms):
        if not ohms > 0:
            raise ValueError(f"{name}: {ohms} ohm")
        self._node(a)
        self._node(b)
        self.resistors.append((name, a, b, float(ohms)))

    def capacitor(self, name, a, b, farads):
        if not farads >= 0:
            raise ValueError(f"{name}: {farads} F")
        self._node(a)
        self._node(b)
        self.capacitors.append((name, a, b, float(farads)))

    def impedance_matrix(self, freq):
        """freq may be complex, s / (2 pi j), for the network's response off the frequency axis."""
        freq = np.atleast_1d(np.asarray(freq))
        if not np.iscomplexobj(freq):
            freq = freq.astype(float)
        index = {name: k for k, name in enumerate(self.nodes)}
        size = len(self.nodes)
        admittance = np.zeros((freq.size, size, size), dtype=complex)
        omega = 2j * np.pi * freq

        def stamp(a, b, value):
            for first, second, sign in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
                if first != "vss" and second != "vss":
                    admittance[:, index[first], index[second]] += sign * value

        for _, a, b, ohms in self.resistors:
            stamp(a, b, np.full(freq.size, 1 / ohms))
        for _, a, b, farads in self.capacitors:
            stamp(a, b, omega * farads)
        return np.linalg.inv(admittance), index

    def transimpedance(self, freq, into, at):
        matrix, index = self.impedance_matrix(freq)
        return matrix[:, index[at], index[into]]

    def resistor_noise(self, freq, at, temp_k):
        """Thermal noise density (V^2/Hz) of every resistor at node `at`, all inputs open."""
        matrix, index = self.impedance_matrix(freq)
        densities = {}
        for name, a, b, ohms in self.resistors:
            gain = sum(sign * matrix[:, index[at], index[node]]
                       for node, sign in ((a, 1), (b, -1)) if node != "vss")
            densities[name] = 4 * BOLTZMANN * temp_k / ohms * np.abs(gain) ** 2
        return densities


# estimated wire loads of cells/lf.spice, kept with every candidate
LF_WIRES = {"in": 15e-15, "cap": 10e-15, "mr": 4e-15, "mc": 4e-15, "out": 8e-15}


@dataclass
class Filter:
    """Series RC and twin-T of lf, with the VCO's input on out.

    res_scale and cap_scale carry the corner's rppd and cap_cmim spread.
    """
    r: float = 6.8e3
    c: float = 90e-12
    rn: float = 8.49e3
    cn: float = 0.75e-12
    vco_cap: float = 0.2e-12
    res_scale: float = 1.0
    cap_scale: float = 1.0
    wires: dict = field(default_factory=lambda: dict(LF_WIRES))

    @classmethod
    def notch(cls, r, c, cn, notch_hz=FREF, **options):
        return cls(r=r, c=c, rn=1 / (2 * math.pi * notch_hz * cn), cn=cn, **options)

    def network(self):
        net = Network()
        rs, cs = self.res_scale, self.cap_scale
        net.resistor("r", "in", "cap", self.r * rs)
        net.capacitor("c", "cap", "vss", self.c * cs)
        net.resistor("rn1", "in", "mr", self.rn * rs)
        net.resistor("rn2", "mr", "out", self.rn * rs)
        net.capacitor("cn2", "mr", "vss", 2 * self.cn * cs)
        net.capacitor("cn1a", "in", "mc", self.cn * cs)
        net.capacitor("cn1b", "mc", "out", self.cn * cs)
        net.resistor("rh", "mc", "vss", self.rn / 2 * rs)
        net.capacitor("vco", "out", "vss", self.vco_cap)
        for node, farads in self.wires.items():
            net.capacitor(f"wire_{node}", node, "vss", farads)
        return net

    def impedance(self, freq):
        return self.network().transimpedance(freq, "in", "out")

    def noise(self, freq, temp_k):
        return self.network().resistor_noise(freq, "out", temp_k)


def lpf_impedance(freq, r, c):
    """F(s) = (1 + sCR) / (sC), the series RC alone; freq may be complex, s / (2 pi j)."""
    s = 2j * np.pi * np.asarray(freq)
    return (1 + s * c * r) / (s * c)


def notch_lpf_impedance(freq, r, c, rn, cn):
    """F_N(s), pump current to the output of the series RC followed by an unloaded twin-T (Rn, Rn, Rn/2
    and Cn, Cn, 2Cn):

        F_N(s) = (1 + sCR)(1 + s^2 Cn^2 Rn^2) / (s [C Cn^2 Rn (Rn + 4R) s^2 + 4 Cn (CR + CRn + Cn Rn) s + C + 4 Cn])

    It is solved from the node equations of Sumi, Obote and Tsukutani, "A Study on the PLL Frequency
    Synthesizer with Notch Filter for the Purpose of Suppressing Spurious Radiation", section 3-1
    (equations 6 to 19), because its equation 21 is not legible as printed. Equation 12 there reads
    I2 + I4, whereas the matrix of equation 19 and the circuit have I2 - I4 through 2Cn; the matrix is
    the one solved. freq may be complex, s / (2 pi j).
    """
    s = 2j * np.pi * np.asarray(freq)
    numerator = (1 + s * c * r) * (1 + (s * cn * rn) ** 2)
    quadratic = c * cn ** 2 * rn * (rn + 4 * r) * s ** 2 + 4 * cn * (c * r + c * rn + cn * rn) * s + c + 4 * cn
    return numerator / (s * quadratic)


def interpolate_complex(freq, values, at):
    """Log-frequency interpolation of a complex response by magnitude and unwrapped phase."""
    freq = np.asarray(freq, dtype=float)
    at = np.asarray(at, dtype=float)
    if at.min() < freq[0] * (1 - 1e-9) or at.max() > freq[-1] * (1 + 1e-9):
        raise ValueError(f"{at.min():g} to {at.max():g} Hz lies outside the data, {freq[0]:g} to {freq[-1]:g} Hz")
    log_f = np.log(freq)
    magnitude = np.interp(np.log(at), log_f, np.log(np.abs(values)))
    phase = np.interp(np.log(at), log_f, np.unwrap(np.angle(values)))
    return np.exp(magnitude) * np.exp(1j * phase)


def interpolate_density(freq, density, at):
    freq = np.asarray(freq, dtype=float)
    at = np.asarray(at, dtype=float)
    if at.min() < freq[0] * (1 - 1e-9) or at.max() > freq[-1] * (1 + 1e-9):
        raise ValueError(f"{at.min():g} to {at.max():g} Hz lies outside the data, {freq[0]:g} to {freq[-1]:g} Hz")
    return np.exp(np.interp(np.log(at), np.log(freq), np.log(np.maximum(density, 1e-300))))


# loop

@dataclass
class Loop:
    """G(s) = Icp Z(s) Kvco e^(-s T/2) / (N s), Kvco in Hz/V, T the reference period.

    impedance is a function of frequency (Hz) that gives the filter's transimpedance from the
    pump's output to vctrl. delay is the sampling delay (T/2 for a PFD that samples once a
    reference period); None takes T/2 of FREF.
    """
    icp: float
    kvco: float
    divide: int
    impedance: object
    delay: float = None

    def __post_init__(self):
        if self.delay is None:
            self.delay = 0.5 / FREF

    @property
    def carrier(self):
        return self.divide * FREF

    def gain(self, freq):
        freq = np.asarray(freq, dtype=float)
        s = 2j * np.pi * freq
        return self.icp * self.impedance(freq) * self.kvco * np.exp(-s * self.delay) / (self.divide * s)

    def crossover(self, low=1e3, high=1e9, points=3001):
        """First frequency, from low upward, at which |G| falls through 1."""
        freq = np.logspace(math.log10(low), math.log10(high), points)
        magnitude = np.abs(self.gain(freq))
        if magnitude[0] <= 1:
            raise ValueError(f"|G| is {magnitude[0]:.3g} at {low:g} Hz, below 1")
        below = np.nonzero(magnitude < 1)[0]
        if below.size == 0:
            raise ValueError(f"|G| stays above 1 up to {high:g} Hz")
        k = below[0]
        root = brentq(lambda log_f: math.log(abs(self.gain(np.array([math.exp(log_f)]))[0])),
                      math.log(freq[k - 1]), math.log(freq[k]), xtol=1e-12)
        return math.exp(root)

    def phase_deg(self, freq, low=1e3, points=3001):
        """Unwrapped phase of G, taken continuously from low, where it lies near -180 deg."""
        grid = np.logspace(math.log10(low), math.log10(freq), points)
        phase = np.unwrap(np.angle(self.gain(grid)))
        start = math.degrees(phase[0])
        turns = round((start + 180) / 360)
        return math.degrees(phase[-1]) - 360 * turns

    def phase_margin_deg(self):
        return 180 + self.phase_deg(self.crossover())

    def slowest_pole(self, low=2e4, high=3e6):
        """Closed-loop pole (rad/s) of largest real part, which sets the loop's settling tail.

        The search starts from a grid of points between low and high (Hz) in the left half plane,
        so impedance must accept a complex frequency s / (2 pi j).
        """
        def characteristic(point):
            s = complex(point[0], point[1])
            value = 1 + self.icp * self.impedance(s / (2j * np.pi))[0] * self.kvco * np.exp(-s * self.delay) / (
                self.divide * s)
            return [value.real, value.imag]

        poles = []
        for sigma in -2 * np.pi * np.geomspace(low, high, 12):
            for omega in (0.0, -0.5 * sigma, -sigma):
                point, _, status, _ = fsolve(characteristic, [sigma, omega], full_output=True)
                if status == 1 and -20 * np.pi * high < point[0] < 0:
                    poles.append(complex(point[0], abs(point[1])))
        if not poles:
            raise ValueError("no closed-loop pole found in the left half plane")
        return max(poles, key=lambda pole: pole.real)

    # closed-loop transfers to the output phase
    def from_vctrl(self, freq):
        """rad/V from a voltage in series with vctrl."""
        s = 2j * np.pi * np.asarray(freq, dtype=float)
        return 2 * np.pi * self.kvco / s / (1 + self.gain(freq))

    def from_pump(self, freq):
        """rad/A from a current into the filter's input."""
        return self.impedance(freq) * self.from_vctrl(freq)

    def from_vco(self, freq):
        return 1 / (1 + self.gain(freq))


@dataclass
class Sources:
    """Noise sources of one loop, each a function of frequency.

    pump: A^2/Hz into the filter's input (already scaled by the pump's duty)
    vctrl: dict of V^2/Hz at vctrl, open loop (filter resistors, V-to-I referred to vctrl)
    vco: one-sided S_phi of the free-running VCO, rad^2/Hz
    """
    pump: object = None
    vctrl: dict = field(default_factory=dict)
    vco: object = None


def output_phase(loop, sources, freq):
    """One-sided S_phi at the output from each source, rad^2/Hz, keyed by source name."""
    freq = np.asarray(freq, dtype=float)
    parts = {}
    if sources.pump is not None:
        parts["pump"] = sources.pump(freq) * np.abs(loop.from_pump(freq)) ** 2
    transfer = np.abs(loop.from_vctrl(freq)) ** 2
    for name, density in sources.vctrl.items():
        parts[name] = density(freq) * transfer
    if sources.vco is not None:
        parts["ring"] = sources.vco(freq) * np.abs(loop.from_vco(freq)) ** 2
    return parts


@dataclass
class Result:
    divide: int
    crossover_hz: float
    margin_deg: float
    jitter_s: float
    shares: dict


def evaluate(loop, sources, freq=None):
    freq = integration_grid() if freq is None else freq
    parts = output_phase(loop, sources, freq)
    variances = {name: integrate(freq, density) for name, density in parts.items()}
    total = sum(variances.values())
    if not total > 0:
        raise ValueError("the sources sum to no phase noise")
    return Result(divide=loop.divide, crossover_hz=loop.crossover(), margin_deg=loop.phase_margin_deg(),
                  jitter_s=math.sqrt(total) / (2 * math.pi * loop.carrier),
                  shares={name: 100 * value / total for name, value in variances.items()})


def worst(results):
    """The result of largest jitter, and separately the one of least margin."""
    results = list(results)
    if not results:
        raise ValueError("no results")
    return max(results, key=lambda item: item.jitter_s), min(results, key=lambda item: item.margin_deg)


# ring

def ring_phase_noise(offset, carrier, white, flicker, switching_current, stages):
    """One-sided S_phi (rad^2/Hz) of a ring of M stages from one stage's noise current.

    The stage's output noise current is S_i = white + flicker / f (A^2/Hz, one-sided); I is the
    current it switches and f0 the carrier. For a stage whose two branches differ, ring_branches
    gives the S_i and I that stand for them.

    White part, from the timing of each transition: a transition lasts about one stage delay,
    tau = 1 / (2 M f0), and is carried by one of the stage's two branches, whose noise is about
    S_i / 2. Over tau it adds a charge of variance (S_i / 2)(tau / 2), so the edge moves by
    sigma_t^2 = S_i tau / (4 I^2). The 2M transitions of a period are independent, so the period
    varies by sigma_T^2 = 2 M sigma_t^2 = S_i / (4 I^2 f0), and the edges wander as a random walk
    with kappa^2 = sigma_T^2 f0, which gives L(f) = f0^2 kappa^2 / f^2 (McNeill, "Jitter in Ring
    Oscillators", IEEE JSSC, June 1997). Hence S_phi = 2 L = f0^2 S_i / (2 I^2 f^2).

    1/f part, as a slow change of every stage's current: each of the 2M transitions takes
    tau (1 - dI/I), so the fractional frequency varies by S_y = S_i / (4 M I^2), and
    S_phi = f0^2 S_y / f^2. Slow noise is not folded down from the transition rate, so it counts
    2M times less than white noise of the same density (the small dc part of the impulse
    sensitivity in Hajimiri and Lee, "A General Theory of Phase Noise in Electrical
    Oscillators", IEEE JSSC, February 1998).
    """
    offset = np.asarray(offset, dtype=float)
    if not (switching_current > 0 and carrier > 0 and stages >= 3 and white >= 0 and flicker >= 0):
        raise ValueError("current, carrier and noise must be positive, three stages or more")
    scale = carrier ** 2 / (switching_current ** 2 * offset ** 2)
    return scale * (white / 2 + flicker / (4 * stages * offset))


def ring_branches(branches):
    """(white, flicker, current) for ring_phase_noise from the stage's two branches.

    Each branch is (white, flicker, current), its output noise and current taken with the stage's
    input at the rail that turns it on and the output at the switching point, which is how it
    drives a transition. Half of the transitions are carried by each branch, and each enters
    ring_phase_noise as S_b / I_b^2, so the pair stands for a stage of current I (their mean)
    and noise I^2 (S_p / I_p^2 + S_n / I_n^2). Two equal branches of noise S_i / 2 give S_i.
    """
    branches = list(branches)
    if len(branches) != 2 or not all(current > 0 and white >= 0 and flicker >= 0
                                     for white, flicker, current in branches):
        raise ValueError("two branches, each with positive current and non-negative noise")
    current = sum(branch[2] for branch in branches) / 2
    white = current ** 2 * sum(w / i ** 2 for w, _, i in branches)
    flicker = current ** 2 * sum(k / i ** 2 for _, k, i in branches)
    return white, flicker, current


def dbc_per_hz(s_phi):
    return 10 * np.log10(np.asarray(s_phi) / 2)


# a design at a measured corner

@dataclass
class Design:
    """Loop values to evaluate, with the filter's nominal parts and the pump's current."""
    r: float
    c: float
    cn: float
    icp: float

    @property
    def rn(self):
        return 1 / (2 * math.pi * FREF * self.cn)

    def filter(self, res_scale=1.0, cap_scale=1.0, vco_cap=0.2e-12):
        return Filter.notch(self.r, self.c, self.cn, res_scale=res_scale, cap_scale=cap_scale, vco_cap=vco_cap)


PRESENT = Design(r=6.8e3, c=90e-12, cn=0.75e-12, icp=30e-6)


def design_loop(record, design, divide):
    """The loop of one N of a corner's record (the model bench's model.json) with the nodal filter of `design`."""
    lf = design.filter(record["filter"]["res_scale"], record["filter"]["cap_scale"])
    return Loop(icp=design.icp, kvco=record["divides"][str(divide)]["kvco"], divide=int(divide),
                impedance=lf.impedance)


def design_results(record, design, vtoi_scale=1.0):
    """Every N of a corner's record (the model bench's model.json) with the nodal filter of
    `design` in place of lf, its resistors' 4kT at the record's own temperature.

    The pump's noise is scaled with its current (a pump of the same overdrive, larger by
    icp / icp_measured), and its pulse widths are kept. vtoi_scale multiplies the V-to-I's
    noise density, for a V-to-I that is not drawn yet.
    """
    temp_k = kelvin(record["corner"]["temp_c"])
    lf = design.filter(record["filter"]["res_scale"], record["filter"]["cap_scale"])
    period = 1 / FREF
    scale = design.icp / record["icp"]
    pump_white = sum(record["pump"][s]["k0"] * record["pulse"][s] / period for s in ("up", "dn")) * scale
    pump_flicker = sum(record["pump"][s]["k1"] * record["pulse"][s] / period for s in ("up", "dn")) * scale
    grid = integration_grid()
    filter_noise = sum(lf.noise(grid, temp_k).values())

    results = []
    for divide, at_n in sorted(record["divides"].items(), key=lambda item: int(item[0])):
        sources = Sources(
            pump=lambda f: power_law(f, pump_white, pump_flicker),
            vctrl={"filter": lambda f: np.interp(f, grid, filter_noise),
                   "vtoi": lambda f, k=at_n["vtoi"]: vtoi_scale * power_law(f, k[0], k[1])},
            vco=lambda f, n=at_n: ring_phase_noise(f, n["carrier"], n["ring"][0], n["ring"][1],
                                                   n["istage"], n["stages"]))
        loop = design_loop(record, design, divide)
        results.append(evaluate(loop, sources, grid))
    return results


def worst_corner(records, design, vtoi_scale=1.0):
    """(corner, result) of largest jitter and (corner, result) of least margin over records."""
    rows = [(record["corner"]["name"], result) for record in records
            for result in design_results(record, design, vtoi_scale)]
    if not rows:
        raise ValueError("no corner records")
    return max(rows, key=lambda row: row[1].jitter_s), min(rows, key=lambda row: row[1].margin_deg)
