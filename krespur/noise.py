import math
import re

import numpy as np

from krespur import raw

NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


def read_table(path, names, points=None):
    """Columns of an ngspice wrdata file over frequency (wr_singlescale, wr_vecnames).

    names are the vectors after the frequency column, each one column, or two for a complex
    vector written as real and imaginary parts (name given as (name, 2)). A file whose header,
    row count or values differ from what the sweep asked for raises, so that a run cut short or
    overwritten never gives a number.
    """
    path, lines = raw.read_rows(path)

    columns = []
    for name in names:
        if isinstance(name, tuple):
            columns.append((name[0], name[1]))
        else:
            columns.append((name, 1))
    width = 1 + sum(count for _, count in columns)
    header = lines.pop(0)
    if len(header) != width or header[0] != "frequency":
        raise ValueError(f"{path}: header {header} does not name frequency and {[n for n, _ in columns]}")
    if points is not None and len(lines) != points:
        raise ValueError(f"{path} holds {len(lines)} rows, {points} expected")
    if len(lines) < 2:
        raise ValueError(f"{path} holds {len(lines)} rows of data")
    for number, row in enumerate(lines, start=2):
        if len(row) != width or not all(NUMBER.match(cell) for cell in row):
            raise ValueError(f"{path} line {number} is not {width} numbers: {' '.join(row)[:80]}")
    data = np.array(lines, dtype=float)
    if not np.isfinite(data).all():
        raise ValueError(f"{path} holds values that are not finite")

    freq = data[:, 0]
    if (freq <= 0).any() or (np.diff(freq) <= 0).any():
        raise ValueError(f"{path}: frequency is not positive and strictly increasing")
    table = {"frequency": freq}
    index = 1
    for name, count in columns:
        table[name] = data[:, index] if count == 1 else data[:, index] + 1j * data[:, index + 1]
        index += count
    return table


def read_printed(log, names):
    """Values of `print` lines (name = value) in a log, every name required."""
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)\s*$", log, re.M | re.I)
        if not found:
            raise ValueError(f"no value printed for {name}")
        value = float(found[-1])
        if not math.isfinite(value):
            raise ValueError(f"{name} is not finite")
        values[name] = value
    return values


def fit_flicker(freq, density, low=None, high=None):
    """k0 + k1/f fitted to a noise power density, relative error weighted.

    Fitted between low and high (Hz). Each point is weighted by 1/density so that the flat
    floor and the 1/f region count alike; k0 and k1 are never negative.
    """
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq.shape != density.shape or freq.size < 3:
        raise ValueError("frequency and density must be of equal length, three points or more")
    inside = np.ones(freq.size, dtype=bool)
    if low is not None:
        inside &= freq >= low
    if high is not None:
        inside &= freq <= high
    freq, density = freq[inside], density[inside]
    if freq.size < 3:
        raise ValueError("fewer than three points in the fitted band")
    if not (np.isfinite(density).all() and (density > 0).all()):
        raise ValueError("noise density is not finite and positive")

    basis = np.column_stack((np.ones_like(freq), 1 / freq)) / density[:, None]
    (k0, k1), *_ = np.linalg.lstsq(basis, np.ones_like(freq), rcond=None)
    if k1 < 0:
        k0, k1 = float(np.sum(density ** -1) / np.sum(density ** -2)), 0.0
    if k0 < 0:
        k0 = 0.0
        k1 = float(np.sum(1 / (freq * density)) / np.sum(1 / (freq * density) ** 2))
    model = k0 + k1 / freq
    error = float(np.max(np.abs(model / density - 1)))
    return float(k0), float(k1), error


def flicker_corner(k0, k1):
    return k1 / k0 if k0 > 0 else math.inf
