import numpy as np
import pytest

from krespur.raw import read_wrdata

SINGLE = """ time            v(fb)           v(preset)
 0.00000000e+00  0.00000000e+00  0.00000000e+00
 1.00000000e-12  1.20000000e+00  0.00000000e+00
 2.00000000e-12  1.20000000e+00  1.20000000e+00
"""

PAIRED = """ time            v(fb)           time            v(preset)
 0.00000000e+00  0.00000000e+00  0.00000000e+00  0.00000000e+00
 1.00000000e-12  1.20000000e+00  1.00000000e-12  0.00000000e+00
 2.00000000e-12  1.20000000e+00  2.00000000e-12  1.20000000e+00
"""


def write(tmp_path, text):
    path = tmp_path / "run.txt"
    path.write_text(text)
    return path


@pytest.mark.parametrize("text", [SINGLE, PAIRED])
def test_both_layouts(tmp_path, text):
    table = read_wrdata(write(tmp_path, text))
    assert list(table) == ["time", "v(fb)", "v(preset)"]
    assert np.allclose(table["time"], [0, 1e-12, 2e-12])
    assert np.allclose(table["v(fb)"], [0, 1.2, 1.2])
    assert np.allclose(table["v(preset)"], [0, 0, 1.2])


def test_names_without_header(tmp_path):
    body = SINGLE.split("\n", 1)[1]
    table = read_wrdata(write(tmp_path, body), names=["fb", "preset"])
    assert np.allclose(table["preset"], [0, 0, 1.2])
    with pytest.raises(ValueError):
        read_wrdata(write(tmp_path, body))


@pytest.mark.parametrize("text", [
    "",
    SINGLE.splitlines()[0] + "\n",
    SINGLE.rsplit(" ", 2)[0] + "\n",
    SINGLE[:-12],
    SINGLE.replace("1.20000000e+00  1.20000000e+00", "1.2e+00 nan", 1),
    SINGLE.replace("2.00000000e-12", "0.50000000e-12"),
    PAIRED.replace("2.00000000e-12  1.20000000e+00\n", "3.00000000e-12  1.20000000e+00\n"),
])
def test_truncated_or_garbled(tmp_path, text):
    with pytest.raises(ValueError):
        read_wrdata(write(tmp_path, text))


def test_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_wrdata(tmp_path / "absent.txt")
