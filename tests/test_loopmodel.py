import math
from pathlib import Path

import numpy as np
import pytest
from scipy.integrate import cumulative_trapezoid

from krespur import loopmodel, noise

CASES = Path(__file__).parent / "cases"
BOLTZMANN = 1.380649e-23


def lone_resistor_variance(ohms, icp, kvco, divide, temp_k, low, high):
    """Phase variance of a loop whose filter is R alone, no delay: G = a / s with
    a = Icp R Kvco / N, and vctrl's 4kTR reaches the output through 2 pi Kvco / (s + a), so
    the integral of 4kTR (2 pi Kvco)^2 / ((2 pi f)^2 + a^2) over f is closed."""
    a = icp * ohms * kvco / divide
    span = math.atan(2 * math.pi * high / a) - math.atan(2 * math.pi * low / a)
    return 4 * BOLTZMANN * temp_k * ohms * (2 * math.pi * kvco) ** 2 / (2 * math.pi * a) * span


# integration

def test_lone_resistor_against_closed_form():
    ohms, icp, kvco, divide, temp_k = 10e3, 30e-6, 1e9, 32, 300.0
    loop = loopmodel.Loop(icp=icp, kvco=kvco, divide=divide, impedance=lambda f: np.full(np.shape(f), ohms + 0j),
                          delay=0.0)
    sources = loopmodel.Sources(vctrl={"r": lambda f: np.full(np.shape(f), 4 * BOLTZMANN * temp_k * ohms)})
    result = loopmodel.evaluate(loop, sources)

    variance = lone_resistor_variance(ohms, icp, kvco, divide, temp_k, *loopmodel.BAND)
    expected = math.sqrt(variance) / (2 * math.pi * divide * 25e6)
    assert result.jitter_s == pytest.approx(expected, rel=1e-3)
    assert result.crossover_hz == pytest.approx(icp * ohms * kvco / divide / (2 * math.pi), rel=1e-6)
    assert result.margin_deg == pytest.approx(90, abs=1e-6)
    assert result.shares == {"r": pytest.approx(100)}


def test_flat_floor_integrates_to_closed_form():
    level_dbc = -110
    low, high = 10e3, 100e6
    freq = loopmodel.integration_grid(low, high)
    s_phi = np.full(freq.size, 2 * 10 ** (level_dbc / 10))
    assert loopmodel.dbc_per_hz(s_phi)[0] == pytest.approx(level_dbc)
    assert loopmodel.rms_phase(freq, s_phi) == pytest.approx(math.sqrt(2 * 1e-11 * (high - low)), rel=1e-9)
    carrier = 800e6
    assert loopmodel.jitter_s(freq, s_phi, carrier) == pytest.approx(
        math.sqrt(2e-11 * (high - low)) / (2 * math.pi * carrier), rel=1e-9)


def power_law_db(offset, **terms):
    return 10 * math.log10(loopmodel.power_law(np.array([offset]), **terms)[0])


# Drucker, "Model PLL Dynamics and Phase-Noise Performance, Part 2", sidebar "Noise Equations for Noise
# Sources": its VCO, main divider and reference, in dB of the double-sideband S_phi
ARTICLE_VCO = {"k0": 10 ** -15.5, "k2": 10 ** -3, "k3": 10 ** 0.7}
ARTICLE_DIVIDER = {"k0": 10 ** -15.5, "k1": 10 ** -12.5}
ARTICLE_REFERENCE = {"k0": 10 ** -15.8, "k1": 10 ** -12.7, "k2": 10 ** -9.85, "k3": 10 ** -7.82}


@pytest.mark.parametrize("terms, offset, expected", [
    (ARTICLE_VCO, 1e3, -82.21), (ARTICLE_VCO, 5e3, -100.964), (ARTICLE_VCO, 10e3, -108.236),
    (ARTICLE_VCO, 10e6, -154.865), (ARTICLE_DIVIDER, 1e3, -151.99), (ARTICLE_DIVIDER, 10e6, -155.0),
    (ARTICLE_REFERENCE, 10, -107.807), (ARTICLE_REFERENCE, 100, -135.029), (ARTICLE_REFERENCE, 1e3, -152.887),
    (ARTICLE_REFERENCE, 10e3, -157.45)])
def test_power_law_sums_of_the_article(terms, offset, expected):
    assert power_law_db(offset, **terms) == pytest.approx(expected, abs=0.005)


def test_power_law_in_dbc_per_hz_is_single_sideband():
    s_phi = loopmodel.power_law(np.array([10e3]), **ARTICLE_VCO)
    assert loopmodel.dbc_per_hz(s_phi)[0] == pytest.approx(-108.236 - 10 * math.log10(2), abs=0.005)


@pytest.mark.parametrize("terms", [{"k1": -1e-12}, {"k0": float("nan")}])
def test_power_law_refuses_bad_terms(terms):
    with pytest.raises(ValueError):
        loopmodel.power_law(np.array([1e3]), **terms)


# spur

@pytest.mark.parametrize("amplitude", [100e-6, 1e-3])
@pytest.mark.parametrize("phase_sign", [1, -1])
@pytest.mark.parametrize("carrier_sign", [1, -1])
def test_spur_of_a_modulated_carrier(amplitude, phase_sign, carrier_sign):
    kvco, offset, carrier = 1e9, 25e6, 200e6
    rate, count = 2e9, 8000
    t = np.arange(count) / rate
    ripple = amplitude * np.cos(2 * np.pi * offset * t)

    # the VCO's phase is the running integral of Kvco v, written as +-beta sin and as e^(+-j)
    excess = 2 * np.pi * kvco * cumulative_trapezoid(ripple, t, initial=0)
    wave = np.exp(carrier_sign * 1j * (2 * np.pi * carrier * t + phase_sign * excess))
    spectrum = np.abs(np.fft.fft(wave))
    bins = np.fft.fftfreq(count, 1 / rate)

    def level(freq):
        return spectrum[np.argmin(np.abs(bins - freq))]

    center = carrier_sign * carrier
    expected = loopmodel.spur_dbc(kvco, amplitude, offset)
    for sideband in (center - offset, center + offset):
        assert 20 * math.log10(level(sideband) / level(center)) == pytest.approx(expected, abs=0.1)


def test_spur_known_value():
    assert loopmodel.spur_dbc(1e9, 100e-6, 25e6) == pytest.approx(20 * math.log10(2e-3), abs=1e-9)
    assert loopmodel.spur_dbc(1e9, 100e-6, 25e6) == pytest.approx(-53.979, abs=1e-3)
    step = loopmodel.spur_dbc(1e9, 200e-6, 25e6) - loopmodel.spur_dbc(1e9, 100e-6, 25e6)
    assert step == pytest.approx(6.0206, abs=1e-4)


def test_spur_at_harmonic_offset():
    # the same ripple at 50 MHz gives half the modulation index of 25 MHz
    fundamental = loopmodel.spur_dbc(1e9, 100e-6, 25e6)
    assert loopmodel.spur_dbc(1e9, 100e-6, 50e6) == pytest.approx(fundamental - 6.0206, abs=1e-4)


@pytest.mark.parametrize("args", [(0, 1e-4, 25e6), (1e9, 0, 25e6), (1e9, -1e-4, 25e6), (1e9, 1e-4, float("nan"))])
def test_garbled_spur_input(args):
    with pytest.raises(ValueError):
        loopmodel.spur_dbc(*args)


# sampling delay

def test_delay_costs_wc_t_over_2():
    lf = loopmodel.PRESENT.filter()
    kvco = 32 * 32.5e6
    delayed = loopmodel.Loop(icp=30e-6, kvco=kvco, divide=32, impedance=lf.impedance)
    plain = loopmodel.Loop(icp=30e-6, kvco=kvco, divide=32, impedance=lf.impedance, delay=0.0)
    assert delayed.delay == pytest.approx(20e-9)

    crossover = delayed.crossover()
    assert plain.crossover() == pytest.approx(crossover, rel=1e-9)
    assert 0.3e6 < crossover < 3e6
    cost = plain.phase_margin_deg() - delayed.phase_margin_deg()
    expected = math.degrees(2 * math.pi * crossover * 20e-9)
    assert cost == pytest.approx(expected, abs=0.01)
    assert abs(cost - 2 * expected) > 2


def test_phase_margin_of_present_loop_is_plausible():
    lf = loopmodel.PRESENT.filter()
    loop = loopmodel.Loop(icp=30e-6, kvco=32 * 32.5e6, divide=32, impedance=lf.impedance)
    assert 40 < loop.phase_margin_deg() < 60
    assert loop.phase_deg(1e3) == pytest.approx(-180, abs=5)


# corners

def corner_record(name, temp_c):
    """A corner whose only noise is the filter's resistors, so that 4kT alone sets its jitter."""
    at_n = {"kvco": 1.0e9, "carrier": 800e6, "istage": 300e-6, "stages": 5, "vtoi": [0.0, 0.0, 0.0],
            "ring": [0.0, 0.0, 0.0]}
    silent = {"icp": 30e-6, "k0": 0.0, "k1": 0.0}
    return {"corner": {"name": name, "temp_c": temp_c}, "filter": {"res_scale": 1.0, "cap_scale": 1.0},
            "icp": 30e-6, "pump": {"up": silent, "dn": silent}, "pulse": {"up": 1e-9, "dn": 1e-9},
            "divides": {"32": at_n}}


@pytest.mark.parametrize("order", [("ss_hot", "ss_cold"), ("ss_cold", "ss_hot")])
def test_corners_keep_their_own_temperature(order):
    temps = {"ss_hot": 125.0, "ss_cold": -40.0}
    records = [corner_record(name, temps[name]) for name in order]
    design = loopmodel.PRESENT

    jitter = {record["corner"]["name"]: loopmodel.design_results(record, design)[0].jitter_s for record in records}
    ratio = jitter["ss_hot"] / jitter["ss_cold"]
    assert ratio == pytest.approx(math.sqrt((125 + 273.15) / (-40 + 273.15)), rel=1e-9)

    (name, result), _ = loopmodel.worst_corner(records, design)
    assert name == "ss_hot"
    assert result.jitter_s == pytest.approx(jitter["ss_hot"], rel=1e-12)


def test_filter_noise_follows_4kt():
    freq = np.array([1e5, 1e6])
    cold = sum(loopmodel.PRESENT.filter().noise(freq, 233.15).values())
    hot = sum(loopmodel.PRESENT.filter().noise(freq, 398.15).values())
    assert np.allclose(hot / cold, 398.15 / 233.15)


def test_nodal_filter_at_dc_and_at_the_notch():
    lf = loopmodel.Filter(r=7.5e3, c=100e-12, vco_cap=0.0, wires={})
    # the series RC sets the low end, the twin-T nulls the high end at 25 MHz
    z_low = lf.impedance(np.array([100.0]))[0]
    assert abs(z_low) == pytest.approx(1 / (2 * math.pi * 100 * (100e-12 + 4 * 0.75e-12)), rel=2e-3)
    freq = np.linspace(24e6, 26e6, 2001)
    null = freq[np.argmin(np.abs(lf.impedance(freq)))]
    assert null == pytest.approx(1 / (2 * math.pi * 8.49e3 * 0.75e-12), rel=2e-3)


def test_slowest_pole_of_a_second_order_loop():
    r, c, icp, kvco, divide = 7.5e3, 100e-12, 30e-6, 1e9, 32
    loop = loopmodel.Loop(icp=icp, kvco=kvco, divide=divide, delay=0.0,
                          impedance=lambda f: np.atleast_1d(r + 1 / (2j * np.pi * f * c)))
    # N C s^2 + Icp Kvco (R C s + 1) = 0
    roots = np.roots([divide * c, icp * kvco * r * c, icp * kvco])
    expected = max(roots, key=lambda root: root.real)
    assert loop.slowest_pole() == pytest.approx(complex(expected.real, abs(expected.imag)), rel=1e-6)


# noise tables and fits

def test_noise_table_reads_a_whole_run():
    table = noise.read_table(CASES / "noise_pump_up.txt", ["onoise_spectrum"], 121)
    assert table["frequency"][0] == pytest.approx(1e3)
    assert table["frequency"][-1] == pytest.approx(1e9)
    assert table["onoise_spectrum"][0] == pytest.approx(1.1637643391e-10)


@pytest.mark.parametrize("case", ["noise_garbled.txt", "noise_truncated.txt"])
def test_damaged_noise_table_raises(case):
    with pytest.raises(ValueError):
        noise.read_table(CASES / case, ["onoise_spectrum"], 121)


def test_short_noise_table_raises():
    with pytest.raises(ValueError):
        noise.read_table(CASES / "noise_pump_up.txt", ["onoise_spectrum"], 141)


def test_flicker_fit_recovers_known_terms():
    freq = np.logspace(3, 7, 81)
    k0, k1 = 2.0e-23, 4.0e-17
    fitted = noise.fit_flicker(freq, k0 + k1 / freq)
    assert fitted[0] == pytest.approx(k0, rel=1e-6)
    assert fitted[1] == pytest.approx(k1, rel=1e-6)
    assert fitted[2] < 1e-6
    assert noise.flicker_corner(*fitted[:2]) == pytest.approx(2e6, rel=1e-6)


def test_flicker_fit_of_flat_noise():
    freq = np.logspace(3, 7, 41)
    k0, k1, error = noise.fit_flicker(freq, np.full(freq.size, 3e-22))
    assert k0 == pytest.approx(3e-22, rel=1e-9)
    assert k1 == pytest.approx(0, abs=1e-30)


# ring

def test_ring_phase_noise_scaling():
    offset = np.array([1e5, 1e6])
    white = loopmodel.ring_phase_noise(offset, 800e6, 1e-22, 0.0, 300e-6, 5)
    # S_phi = f0^2 S_i / (2 I^2 f^2)
    assert white[1] == pytest.approx(800e6 ** 2 * 1e-22 / (2 * (300e-6) ** 2 * 1e12), rel=1e-12)
    assert white[0] / white[1] == pytest.approx(100)
    flicker = loopmodel.ring_phase_noise(offset, 800e6, 0.0, 1e-16, 300e-6, 5)
    assert flicker[0] / flicker[1] == pytest.approx(1000)
    assert flicker[1] == pytest.approx(800e6 ** 2 * 1e-16 / 1e6 / (4 * 5 * (300e-6) ** 2 * 1e12), rel=1e-12)


def test_margin_agrees_with_python_control():
    control = pytest.importorskip("control")
    r, c, icp, kvco, divide = 7.5e3, 100e-12, 30e-6, 1e9, 32
    series = lambda f: r + 1 / (2j * np.pi * np.asarray(f) * c)  # noqa: E731
    loop = loopmodel.Loop(icp=icp, kvco=kvco, divide=divide, impedance=series, delay=0.0)
    gain = control.tf([icp * kvco * r * c, icp * kvco], [divide * c, 0, 0])
    _, margin, _, crossover = control.margin(gain)
    assert loop.phase_margin_deg() == pytest.approx(margin, abs=0.01)
    assert loop.crossover() == pytest.approx(crossover / (2 * math.pi), rel=1e-4)


def test_ring_branches_of_equal_halves_give_the_stage():
    white, flicker, current = loopmodel.ring_branches([(0.5e-22, 0.5e-16, 300e-6), (0.5e-22, 0.5e-16, 300e-6)])
    assert (white, flicker, current) == pytest.approx((1e-22, 1e-16, 300e-6), rel=1e-12)


def test_ring_branches_weigh_each_branch_by_its_own_current():
    offset = np.array([1e6])
    weak = loopmodel.ring_phase_noise(offset, 800e6, *loopmodel.ring_branches(
        [(1e-22, 1e-16, 100e-6), (1e-22, 1e-16, 100e-6)]), 5)
    strong = loopmodel.ring_phase_noise(offset, 800e6, *loopmodel.ring_branches(
        [(1e-22, 1e-16, 100e-6), (1e-22, 1e-16, 300e-6)]), 5)
    # the branch of three times the current adds a ninth of its share
    assert strong[0] / weak[0] == pytest.approx((1 + 1 / 9) / 2, rel=1e-12)


def test_ring_branches_refuse_a_dead_branch():
    with pytest.raises(ValueError):
        loopmodel.ring_branches([(1e-22, 0.0, 300e-6), (1e-22, 0.0, 0.0)])


# twin-T after the series RC

def paper_matrix_impedance(freq, r, c, rn, cn):
    """F_N = Vo / Ie from the matrix of the notch paper's equation 19, solved numerically at each point."""
    values = []
    for f in np.atleast_1d(freq):
        s = 2j * np.pi * f
        a, b, z = r + 1 / (s * c), rn, 1 / (s * cn)
        matrix = np.array([[a, -b, 0, -b], [a, 0, -z, z], [-a, 0, z + b / 2, b / 2], [-a, b + z / 2, 0, -z / 2]])
        currents = np.linalg.solve(matrix, np.array([1, 1, 0, 0], dtype=complex))
        values.append(1 / currents[:3].sum())
    return np.array(values)


# Sumi, Obote and Tsukutani, "A Study on the PLL Frequency Synthesizer with Notch Filter for the Purpose of
# Suppressing Spurious Radiation", Table 1: Rn 1 kohm, Cn 15.9 pF, Kp 127.324 uA/rad,
# Kvco 62.83 Mrad/s/V, D 5. The model's Icp Kvco (A, Hz/V) is Kp Kvco (A/rad, rad/s/V).
PAPER_RN, PAPER_CN = 1e3, 15.9e-12
PAPER_LOOP = {"icp": 2 * math.pi * 127.324e-6, "kvco": 62.83185307e6 / (2 * math.pi), "divide": 5, "delay": 0.0}
CHECKED = np.array([1e4, 1e5, 1e6, 5e6, 9.9e6, 10.1e6, 30e6, 100e6])


@pytest.mark.parametrize("r, c, rn, cn", [(3e3, 700e-12, PAPER_RN, PAPER_CN), (6.8e3, 90e-12, 8.49e3, 0.75e-12)])
def test_notch_lpf_against_the_nodal_filter(r, c, rn, cn):
    nodal = loopmodel.Filter(r=r, c=c, rn=rn, cn=cn, vco_cap=0.0, wires={}).impedance(CHECKED)
    closed = loopmodel.notch_lpf_impedance(CHECKED, r, c, rn, cn)
    assert np.allclose(closed, nodal, rtol=1e-9, atol=0)
    assert np.allclose(closed, paper_matrix_impedance(CHECKED, r, c, rn, cn), rtol=1e-9, atol=0)


def test_notch_lpf_limits():
    r, c, rn, cn = 6.8e3, 90e-12, 8.49e3, 0.75e-12
    null = 1 / (2 * math.pi * rn * cn)
    assert abs(loopmodel.notch_lpf_impedance(null, r, c, rn, cn)) < 1e-9
    # far below the null the twin-T's input adds 4 Cn to C
    low = loopmodel.notch_lpf_impedance(100.0, r, c, rn, cn)
    assert abs(low) == pytest.approx(1 / (2 * math.pi * 100 * (c + 4 * cn)), rel=1e-4)
    assert loopmodel.lpf_impedance(100.0, r, c) == pytest.approx(r + 1 / (2j * math.pi * 100 * c), rel=1e-12)


@pytest.mark.parametrize("c, low, high", [(700e-12, 80, 85), (2.8e-9, 85, 90)])
def test_paper_margin_without_notch(c, low, high):
    loop = loopmodel.Loop(impedance=lambda f: loopmodel.lpf_impedance(f, 3e3, c), **PAPER_LOOP)
    assert low <= loop.phase_margin_deg() <= high


@pytest.mark.parametrize("c, low, high", [(700e-12, 40, 45), (2.8e-9, 45, 50)])
def test_paper_margin_with_notch(c, low, high):
    loop = loopmodel.Loop(impedance=lambda f: loopmodel.notch_lpf_impedance(f, 3e3, c, PAPER_RN, PAPER_CN),
                          **PAPER_LOOP)
    assert low <= loop.phase_margin_deg() <= high


def test_paper_table_puts_the_null_at_10_mhz():
    # Table 1 states a 1 MHz null, but its Rn and Cn give 10 MHz. Its figures need the values as printed:
    # Cn of 159 pF, for a 1 MHz null, leaves the same loop almost no margin.
    assert 1 / (2 * math.pi * PAPER_RN * PAPER_CN) == pytest.approx(10.01e6, rel=1e-3)
    loop = loopmodel.Loop(impedance=lambda f: loopmodel.notch_lpf_impedance(f, 3e3, 700e-12, PAPER_RN, 10 * PAPER_CN),
                          **PAPER_LOOP)
    assert loop.phase_margin_deg() < 10
