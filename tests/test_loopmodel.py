import math
from pathlib import Path

import numpy as np
import pytest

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
