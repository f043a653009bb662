import math

import numpy as np


def _positive(value, name):
    value = float(value)
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be finite and positive, got {value}")
    return value


def _series(t, v, minimum=2):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise ValueError(f"time and value must be 1-D and of equal length, got {t.shape} and {v.shape}")
    if t.size < minimum:
        raise ValueError(f"{t.size} samples, at least {minimum} needed")
    if not (np.isfinite(t).all() and np.isfinite(v).all()):
        raise ValueError("samples are not all finite")
    if (np.diff(t) <= 0).any():
        raise ValueError("time is not strictly increasing")
    return t, v


def _edges(edges, minimum=2):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < minimum:
        raise ValueError(f"{edges.size} edges, at least {minimum} needed")
    if not np.isfinite(edges).all() or (np.diff(edges) <= 0).any():
        raise ValueError("edge times are not finite and strictly increasing")
    return edges


# threshold crossings

def rising_edges(t, v, level):
    t, v = _series(t, v)
    level = float(level)
    if not math.isfinite(level):
        raise ValueError("level is not finite")
    index = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def falling_edges(t, v, level):
    return rising_edges(t, -np.asarray(v, dtype=float), -float(level))


def periods(edges):
    return np.diff(_edges(edges))


# averaged frequency

def freq_per_window(edges, cycles):
    """Mean frequency over each run of `cycles` output periods, stamped at the run's last edge."""
    edges = _edges(edges)
    cycles = int(cycles)
    if cycles < 1:
        raise ValueError("cycles must be at least 1")
    ends = edges[cycles::cycles]
    if ends.size == 0:
        raise ValueError(f"{edges.size} edges do not span {cycles} cycles")
    starts = edges[0:cycles * ends.size:cycles]
    return ends, cycles / (ends - starts)


def freq_per_reference(edges, reference_edges):
    """Mean output frequency over each reference period that the output edges cover."""
    edges = _edges(edges)
    reference_edges = _edges(reference_edges)
    inside = reference_edges[(reference_edges >= edges[0]) & (reference_edges <= edges[-1])]
    if inside.size < 2:
        raise ValueError("fewer than two reference edges lie within the output edges")
    count = np.interp(inside, edges, np.arange(edges.size, dtype=float))
    return inside[1:], np.diff(count) / np.diff(inside)


def lock_time(times, freqs, target, tolerance_rel):
    times, freqs = _series(times, freqs, minimum=1)
    target = _positive(target, "target")
    tolerance_rel = _positive(tolerance_rel, "tolerance")
    outside = np.abs(freqs - target) > tolerance_rel * target
    if outside[-1]:
        raise ValueError("frequency is still outside the tolerance at the end of the record")
    if not outside.any():
        return 0.0
    return float(times[np.nonzero(outside)[0][-1]])


def freq_error_signed_pct(times, freqs, target, start):
    times, freqs = _series(times, freqs, minimum=1)
    target = _positive(target, "target")
    if not times[0] <= start < times[-1]:
        raise ValueError(f"start {start} lies outside the record {times[0]} to {times[-1]}")
    window = freqs[times >= start]
    if window.size < 2:
        raise ValueError("fewer than two frequency samples after start")
    return float((window.mean() / target - 1) * 100)


def freq_error_pct(times, freqs, target, start):
    return abs(freq_error_signed_pct(times, freqs, target, start))


# ripple

def tone_amplitude(t, v, freq, t_start, t_stop, points_per_period=64):
    """Peak amplitude at freq over [t_start, t_stop], Hann-windowed."""
    t, v = _series(t, v)
    freq = _positive(freq, "freq")
    if not t[0] <= t_start < t_stop <= t[-1]:
        raise ValueError(f"window {t_start} to {t_stop} lies outside the data {t[0]} to {t[-1]}")

    # A whole number of half periods puts the negative-frequency image on a
    # zero of the Hann window, and lets the 12.5 MHz floor share the 25 MHz window.
    half_periods = 2 * (t_stop - t_start) * freq
    if half_periods < 2 or abs(half_periods - round(half_periods)) > 1e-6 * half_periods:
        raise ValueError(f"window holds {half_periods / 2:.6g} periods, not a whole number of half periods")
    inside = np.count_nonzero((t >= t_start) & (t <= t_stop))
    if inside < 4:
        raise ValueError(f"{inside} samples in the window")

    # resample at least as densely as the data, so that nothing it resolved aliases
    count = max(int(points_per_period * round(half_periods) / 2), 2 * inside)
    step = (t_stop - t_start) / count
    grid = t_start + step * np.arange(count)
    samples = np.interp(grid, t, v)
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(count) / count)
    samples = samples - np.sum(window * samples) / np.sum(window)
    phasor = np.sum(window * samples * np.exp(-2j * np.pi * freq * (grid - t_start)))
    return float(2 * abs(phasor) / np.sum(window))


def half_window_change_db(t, v, freq, t_start, t_stop):
    """Tone amplitude over the window's first half against its second, in dB."""
    middle = (t_start + t_stop) / 2
    first = tone_amplitude(t, v, freq, t_start, middle)
    second = tone_amplitude(t, v, freq, middle, t_stop)
    return 20 * math.log10(_positive(first, "first half amplitude") / _positive(second, "second half amplitude"))


# output edges and pump pulses

def even_odd_ps(edges, t_start, t_stop):
    """Mean of the even periods less the mean of the odd ones, over the edges in the window."""
    edges = _edges(edges)
    inside = edges[(edges >= t_start) & (edges <= t_stop)]
    span = np.diff(_edges(inside, minimum=5))
    pairs = span.size // 2
    return float((span[0:2 * pairs:2].mean() - span[1:2 * pairs:2].mean()) * 1e12)


def periodic_edge_error(edges, cycles, t_start, t_stop):
    """Each edge's time error against an ideal clock of the mean period, folded over `cycles`
    periods (one reference period at N = cycles): the mean error at each of the cycles positions,
    in seconds, the first position at the window's first edge.

    Only whole runs of `cycles` periods in the window are used, so every position counts alike
    and a slow drift of the phase folds into all of them equally.
    """
    edges = _edges(edges)
    cycles = int(cycles)
    if cycles < 2:
        raise ValueError("cycles must be at least 2")
    inside = edges[(edges >= t_start) & (edges <= t_stop)]
    runs = inside.size // cycles
    if runs < 2:
        raise ValueError(f"{inside.size} edges in the window, fewer than two runs of {cycles}")
    inside = inside[:runs * cycles] - inside[0]
    index = np.arange(inside.size, dtype=float)
    slope, offset = np.polyfit(index, inside, 1)
    error = inside - (offset + slope * index)
    return error.reshape(runs, cycles).mean(axis=0)


def time_above(t, v, level, t_start, t_stop):
    """Time that v spends above level within [t_start, t_stop], edges interpolated."""
    t, v = _series(t, v)
    if not t[0] <= t_start < t_stop <= t[-1]:
        raise ValueError(f"window {t_start} to {t_stop} lies outside the data {t[0]} to {t[-1]}")
    grid = np.union1d(t[(t > t_start) & (t < t_stop)], [t_start, t_stop])
    samples = np.interp(grid, t, v) - float(level)
    a, b, step = samples[:-1], samples[1:], np.diff(grid)
    whole = (a >= 0) & (b >= 0)
    crossing = (a >= 0) != (b >= 0)
    share = np.maximum(a[crossing], b[crossing]) / np.abs(b[crossing] - a[crossing])
    return float(step[whole].sum() + (step[crossing] * share).sum())


# band choice

def _band_table(table):
    if not isinstance(table, dict) or not table:
        raise ValueError("band table is empty or not a mapping")
    checked = {}
    for band, limits in table.items():
        try:
            low, high = (float(value) for value in limits)
        except (TypeError, ValueError) as error:
            raise ValueError(f"band {band}: expected (f_low, f_high), got {limits!r}") from error
        if not (math.isfinite(low) and math.isfinite(high)) or low <= 0 or high <= low:
            raise ValueError(f"band {band}: f_low {low} and f_high {high} are not increasing and positive")
        checked[band] = (low, high)
    return checked


def band_margins(table, target):
    """min(target / f_low, f_high / target) for each band, f_low at 0.3 V and f_high at 0.75 V."""
    target = _positive(target, "target")
    return {band: min(target / low, high / target) for band, (low, high) in _band_table(table).items()}


def choose_band(table, target, least_margin=1.03):
    margins = band_margins(table, target)
    best = None
    for band in sorted(margins):
        if best is None or margins[band] > margins[best]:
            best = band
    return best if margins[best] >= least_margin else None


def reach_mhz(table, target):
    """Largest min(target - f_low, f_high - target) over bands, table and target in Hz."""
    target = _positive(target, "target")
    return max(min(target - low, high - target) for low, high in _band_table(table).values()) / 1e6
