from pathlib import Path

import numpy as np


def read_rows(path):
    """Whitespace-split rows of a whole text file; an empty or cut-short file raises."""
    path = Path(path)
    text = path.read_text()
    if not text.strip():
        raise ValueError(f"{path} is empty")
    if not text.endswith("\n"):
        raise ValueError(f"{path} ends without a newline, so it was cut short")
    return path, [line.split() for line in text.splitlines() if line.strip()]


def read_wrdata(path, names=None):
    """Columns of an ngspice wrdata file as a dict of arrays, "time" first.

    The file may carry its vector names (wr_vecnames) or get them from `names`,
    and may hold one time column (wr_singlescale) or one before every vector.
    """
    path, lines = read_rows(path)

    header = None
    try:
        float(lines[0][0])
    except ValueError:
        header = lines.pop(0)
    if len(lines) < 2:
        raise ValueError(f"{path} holds {len(lines)} rows of data")

    width = len(lines[0])
    for number, row in enumerate(lines, start=1 if header is None else 2):
        if len(row) != width:
            raise ValueError(f"{path} line {number}: {len(row)} columns, {width} expected")
    try:
        data = np.array(lines, dtype=float)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from error
    if not np.isfinite(data).all():
        raise ValueError(f"{path} holds values that are not finite")

    if header is not None:
        if len(header) != width:
            raise ValueError(f"{path}: {len(header)} names for {width} columns")
        if names is not None and [name for name in header if name != "time"] != list(names):
            raise ValueError(f"{path} holds {header}, not {list(names)}")
        paired = header.count("time") > 1
        if header[0] != "time" or (paired and header[::2] != ["time"] * (width // 2)):
            raise ValueError(f"{path}: unexpected columns {header}")
        names = header[1::2] if paired else header[1:]
    else:
        if names is None:
            raise ValueError(f"{path} has no vector names and none were given")
        names = list(names)
        if width == 2 * len(names):
            paired = True
        elif width == len(names) + 1:
            paired = False
        else:
            raise ValueError(f"{path}: {width} columns do not fit {len(names)} vectors")

    time = data[:, 0]
    if paired:
        if width % 2 or not (data[:, 0::2] == time[:, None]).all():
            raise ValueError(f"{path}: the time columns differ")
        values = data[:, 1::2]
    else:
        values = data[:, 1:]
    if (np.diff(time) <= 0).any():
        raise ValueError(f"{path}: time is not strictly increasing")

    table = {"time": time}
    for index, name in enumerate(names):
        table[name] = values[:, index]
    return table
