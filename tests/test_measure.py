import math

import numpy as np
import pytest

from krespur import measure


def uneven_time(stop, count, seed=1):
    steps = np.random.default_rng(seed).uniform(0.2, 1.8, count)
    return np.concatenate(([0.0], np.cumsum(steps))) * stop / steps.sum()


# edges and frequency

def test_edges_of_800mhz_sine():
    t = uneven_time(20e-9, 4000)
    v = 0.6 + 0.6 * np.sin(2 * np.pi * 800e6 * t)
    rising = measure.rising_edges(t, v, 0.6)
    falling = measure.falling_edges(t, v, 0.6)
    assert rising.size == 15
    assert rising[0] == pytest.approx(1.25e-9, abs=2e-12)
    assert falling[0] == pytest.approx(0.625e-9, abs=2e-12)
    assert np.allclose(measure.periods(rising), 1.25e-9, atol=2e-12)


def test_freq_per_window_and_reference():
    edges = np.arange(1, 401) / 800e6
    times, freqs = measure.freq_per_window(edges, 32)
    assert times.size == 12
    assert np.allclose(freqs, 800e6)

    reference = np.arange(0, 21) * 40e-9 + 3e-9
    times, freqs = measure.freq_per_reference(edges, reference)
    assert times.size == 12
    assert np.allclose(freqs, 800e6)


def test_lock_time_of_settling_record():
    times = np.arange(1, 116) * 40e-9
    freqs = 800e6 * (1 - 0.02 * np.exp(-times / 0.5e-6) * np.cos(2 * np.pi * times / 1.2e-6))
    outside = np.abs(freqs / 800e6 - 1) > 1e-3
    expected = times[np.nonzero(outside)[0][-1]]
    assert measure.lock_time(times, freqs, 800e6, 1e-3) == pytest.approx(expected)
    assert 1.0e-6 < expected < 2.0e-6
    assert measure.lock_time(times, np.full(times.size, 800.2e6), 800e6, 1e-3) == 0.0
    with pytest.raises(ValueError):
        measure.lock_time(times, np.full(times.size, 801e6), 800e6, 1e-3)


def test_freq_error_sign():
    times = np.arange(1, 101) * 40e-9
    freqs = np.where(times < 3e-6, 700e6, 801.6e6)
    assert measure.freq_error_signed_pct(times, freqs, 800e6, 3.0e-6) == pytest.approx(0.2)
    assert measure.freq_error_signed_pct(times, 1600e6 - freqs, 800e6, 3.0e-6) == pytest.approx(-0.2)
    assert measure.freq_error_pct(times, 1600e6 - freqs, 800e6, 3.0e-6) == pytest.approx(0.2)
    with pytest.raises(ValueError):
        measure.freq_error_pct(times, freqs, 800e6, 5e-6)


# ripple

def test_tone_of_50uv_on_half_volt():
    t = uneven_time(3e-6, 60000)
    v = 0.5 + 50e-6 * np.sin(2 * np.pi * 25e6 * t + 0.7) + 20e-6 * np.sin(2 * np.pi * 400e6 * t)
    a25 = measure.tone_amplitude(t, v, 25e6, 2e-6, 3e-6)
    assert a25 == pytest.approx(50e-6, rel=0.02)
    assert measure.tone_amplitude(t, v, 12.5e6, 2e-6, 3e-6) < 0.01 * a25
    assert measure.tone_amplitude(t, v, 400e6, 2e-6, 3e-6) == pytest.approx(20e-6, rel=0.02)


def test_tone_window_rules():
    t = uneven_time(3e-6, 20000)
    v = 0.5 + 50e-6 * np.sin(2 * np.pi * 25e6 * t)
    with pytest.raises(ValueError):
        measure.tone_amplitude(t, v, 25e6, 2.5e-6, 3.5e-6)
    with pytest.raises(ValueError):
        measure.tone_amplitude(t, v, 25e6, 2e-6, 2.99e-6)
    with pytest.raises(ValueError):
        measure.tone_amplitude(t, v, 25e6, 2e-6, 1e-6)


def test_halves_of_a_decaying_tone():
    t = uneven_time(2e-6, 80000)
    decay = 1.9e-6
    v = 0.5 + 40e-6 * np.exp(-t / decay) * np.sin(2 * np.pi * 25e6 * t) + 10e-6 * np.sin(2 * np.pi * 75e6 * t)
    change = measure.half_window_change_db(t, v, 25e6, 1e-6, 2e-6)
    expected = 20 * math.log10(math.exp(0.5e-6 / decay))
    assert change == pytest.approx(expected, abs=0.1)
    assert abs(measure.half_window_change_db(t, v, 75e6, 1e-6, 2e-6)) < 0.05
    rising = 0.5 + 40e-6 * np.exp(t / decay) * np.sin(2 * np.pi * 25e6 * t)
    assert measure.half_window_change_db(t, rising, 25e6, 1e-6, 2e-6) == pytest.approx(-expected, abs=0.1)


def test_even_odd_periods():
    periods = np.tile([1.255e-9, 1.245e-9], 400)
    edges = np.concatenate(([1e-6], 1e-6 + np.cumsum(periods)))
    assert measure.even_odd_ps(edges, 1e-6, 2e-6) == pytest.approx(10.0, abs=1e-6)
    assert measure.even_odd_ps(edges[1:], 1e-6, 2e-6) == pytest.approx(-10.0, abs=1e-6)
    steady = 1e-6 + np.arange(801) * 1.25e-9
    assert measure.even_odd_ps(steady, 1e-6, 2e-6) == pytest.approx(0.0, abs=1e-6)
    with pytest.raises(ValueError):
        measure.even_odd_ps(edges, 3e-6, 4e-6)


def modulated_edges(amplitudes, count=800, period=1.25e-9, drift=0.0):
    """Edges of a clock whose k-th edge is moved by sum of a_h sin(2 pi h k / 32) (harmonics of
    the reference at N = 32), with a slowly changing frequency of `drift` (fraction over the run)."""
    index = np.arange(count)
    moved = sum(amplitude * np.sin(2 * np.pi * harmonic * index / 32)
                for harmonic, amplitude in amplitudes.items())
    return 2e-6 + index * period * (1 + drift * index / count) + moved


def test_periodic_edge_error_recovers_modulation():
    edges = modulated_edges({1: 2e-12, 2: 0.5e-12})
    error = measure.periodic_edge_error(edges, 32, 2e-6, 3e-6)
    position = np.arange(32)
    expected = 2e-12 * np.sin(2 * np.pi * position / 32) + 0.5e-12 * np.sin(4 * np.pi * position / 32)
    assert error.size == 32
    assert np.max(np.abs(error - expected)) < 0.03 * 2e-12
    assert np.sqrt(np.mean(error ** 2)) == pytest.approx(math.sqrt((2e-12 ** 2 + 0.5e-12 ** 2) / 2), rel=0.03)
    # a modulation of twice the size, or of the other sign, is told apart
    doubled = measure.periodic_edge_error(modulated_edges({1: 4e-12, 2: 1e-12}), 32, 2e-6, 3e-6)
    assert np.ptp(doubled) == pytest.approx(2 * np.ptp(error), rel=0.03)
    flipped = measure.periodic_edge_error(modulated_edges({1: -2e-12, 2: -0.5e-12}), 32, 2e-6, 3e-6)
    assert np.max(np.abs(flipped + expected)) < 0.03 * 2e-12


def test_periodic_edge_error_ignores_steady_clock_and_slow_drift():
    steady = measure.periodic_edge_error(modulated_edges({}), 32, 2e-6, 3e-6)
    assert np.max(np.abs(steady)) < 1e-15
    drifting = measure.periodic_edge_error(modulated_edges({1: 2e-12}, drift=2e-4), 32, 2e-6, 3e-6)
    expected = 2e-12 * np.sin(2 * np.pi * np.arange(32) / 32)
    assert np.max(np.abs(drifting - expected)) < 0.05 * 2e-12


def test_periodic_edge_error_garbled_input():
    edges = modulated_edges({1: 2e-12})
    with pytest.raises(ValueError):
        measure.periodic_edge_error(edges, 32, 2e-6, 2.05e-6)
    with pytest.raises(ValueError):
        measure.periodic_edge_error(edges[::-1], 32, 2e-6, 3e-6)
    with pytest.raises(ValueError):
        measure.periodic_edge_error(np.where(np.arange(edges.size) == 100, np.nan, edges), 32, 2e-6, 3e-6)
    with pytest.raises(ValueError):
        measure.periodic_edge_error(edges, 1, 2e-6, 3e-6)


def test_time_above_pulse():
    t = uneven_time(40e-9, 4000)
    up = np.where((t > 10e-9) & (t < 11.5e-9), 1.2, 0.0)
    end = t[-1]
    width = measure.time_above(t, up, 0.6, 0, end)
    assert width == pytest.approx(1.5e-9, abs=0.05e-9)
    assert measure.time_above(t, 1.2 - up, 0.6, 0, end) == pytest.approx(end - width, abs=1e-15)
    ramp = np.interp(t, [0, 20e-9, 40e-9], [0, 1.2, 0])
    assert measure.time_above(t, ramp, 0.6, 0, end) == pytest.approx(20e-9, rel=1e-3)
    with pytest.raises(ValueError):
        measure.time_above(t, up, 0.6, 30e-9, 50e-9)


# band choice

BANDS = {0: (460e6, 650e6), 1: (590e6, 830e6), 2: (760e6, 1070e6), 3: (900e6, 1260e6)}


def test_band_just_above_midpoint():
    # band 1 spans 590 to 830 MHz, geometric midpoint 699.6 MHz
    assert measure.choose_band(BANDS, 705e6) == 1
    assert measure.choose_band(BANDS, 800e6) == 2


def test_band_above_every_midpoint():
    assert measure.choose_band(BANDS, 1200e6) == 3
    assert measure.choose_band(BANDS, 1240e6) is None


def test_unequal_bands_in_both_orders():
    wide, narrow = (500e6, 1000e6), (650e6, 760e6)
    forward = {0: wide, 1: narrow}
    backward = {1: narrow, 0: wide}
    assert measure.choose_band(forward, 700e6) == 0
    assert measure.choose_band(backward, 700e6) == 0
    assert measure.reach_mhz(forward, 700e6) == pytest.approx(200.0)
    assert measure.reach_mhz(backward, 700e6) == pytest.approx(200.0)


def test_tie_takes_lowest_band():
    table = {2: (600e6, 1000e6), 1: (600e6, 1000e6)}
    assert measure.choose_band(table, 780e6) == 1


def test_no_band_under_three_percent():
    table = {0: (580e6, 700e6), 1: (710e6, 900e6)}
    assert measure.choose_band(table, 705e6) is None
    assert measure.reach_mhz(table, 705e6) == pytest.approx(-5.0)


def test_reach_sign():
    assert measure.reach_mhz(BANDS, 580e6) == pytest.approx(70.0)
    assert measure.reach_mhz(BANDS, 920e6) == pytest.approx(150.0)
    assert measure.reach_mhz({0: (600e6, 900e6)}, 580e6) == pytest.approx(-20.0)


# missing and garbled input

@pytest.mark.parametrize("table", [
    {},
    [(460e6, 650e6)],
    {0: (650e6, 460e6)},
    {0: (460e6, 460e6)},
    {0: (460e6,)},
    {0: ("low", 650e6)},
    {0: (float("nan"), 650e6)},
    {0: None},
])
def test_garbled_band_table(table):
    with pytest.raises(ValueError):
        measure.choose_band(table, 700e6)
    with pytest.raises(ValueError):
        measure.reach_mhz(table, 700e6)


def test_garbled_series():
    t = np.linspace(0, 1e-6, 101)
    v = np.sin(2 * np.pi * 25e6 * t)
    backward = t.copy()
    backward[50], backward[51] = backward[51], backward[50]
    broken = v.copy()
    broken[10] = np.nan
    for args in [(t[:0], v[:0]), (t[:1], v[:1]), (t, v[:-1]), (backward, v), (t, broken)]:
        with pytest.raises(ValueError):
            measure.rising_edges(*args, 0.0)
        with pytest.raises(ValueError):
            measure.tone_amplitude(*args, 25e6, 0.0, 1e-6)
    with pytest.raises(ValueError):
        measure.rising_edges(t, v, float("nan"))


def test_too_few_edges():
    with pytest.raises(ValueError):
        measure.periods([1e-9])
    with pytest.raises(ValueError):
        measure.periods([2e-9, 1e-9])
    with pytest.raises(ValueError):
        measure.freq_per_window(np.arange(10) * 1.25e-9, 32)
    with pytest.raises(ValueError):
        measure.freq_per_reference(np.arange(10) * 1.25e-9, [0.0, 40e-9])
    with pytest.raises(ValueError):
        measure.lock_time([], [], 800e6, 1e-3)
    with pytest.raises(ValueError):
        measure.freq_error_pct([1e-6], [800e6], 800e6, 0.5e-6)
