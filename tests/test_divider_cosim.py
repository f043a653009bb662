import os
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from krespur import measure, ngspice
from krespur.raw import read_wrdata

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests/cases/divider_cosim.sp"
LIBRARY = ROOT / "build/divider/divider.so"
RUNS = ROOT / "build/divider_cosim"

CK2_PERIOD = 2.5e-9
REF_PERIOD = 40e-9
FIRST_REF_EDGE = 20e-9
EN_RISE = 50e-9
STOP = 1000e-9


@pytest.fixture(scope="module")
def library():
    sources = [ROOT / "rtl/divider.sv", ROOT / "tools/build_divider.sh"]
    if not LIBRARY.exists() or LIBRARY.stat().st_mtime < max(path.stat().st_mtime for path in sources):
        subprocess.run([str(ROOT / "tools/build_divider.sh")], check=True, capture_output=True, text=True)
    return LIBRARY


def simulate(library, word):
    deck = DECK.read_text()
    deck, found_word = re.subn(r"\bnword=32\b", f"nword={word}", deck)
    deck, found_library = re.subn(r'simulation="build/divider/divider.so"', f'simulation="{library}"', deck)
    if found_word != 1 or found_library != 1:
        raise ValueError(f"{DECK} no longer holds the divide word or the library path")
    folder = RUNS / f"n{word}"
    if folder.exists():
        for stale in folder.glob("divider_cosim.txt"):
            os.remove(stale)
    log = ngspice.run(deck, folder, name="divider_cosim")
    if re.search(r"mismatched|failed to load|event is in the past", log):
        raise ngspice.SimulationError(f"d_cosim complained in {folder}")
    table = read_wrdata(folder / "divider_cosim.txt")
    if table["time"][-1] < 0.999 * STOP:
        raise ngspice.SimulationError(f"{folder} stopped at {table['time'][-1]}")
    return table


@pytest.mark.parametrize("word, half", [(32, 16), (24, 12), (36, 18), (27, 13), (40, 18), (10, 12)])
def test_divider_cosim(library, word, half):
    table = simulate(library, word)
    t = table["time"]
    level = 0.6

    preset_rise = measure.rising_edges(t, table["v(preset)"], level)
    preset_fall = measure.falling_edges(t, table["v(preset)"], level)
    assert preset_rise.size == 1 and preset_fall.size == 1

    # the third reference edge after en, then exactly 8 reference periods
    third = FIRST_REF_EDGE + REF_PERIOD * (np.floor((EN_RISE - FIRST_REF_EDGE) / REF_PERIOD) + 3)
    assert preset_rise[0] == pytest.approx(third, abs=0.2e-9)
    assert preset_fall[0] - preset_rise[0] == pytest.approx(8 * REF_PERIOD, abs=0.05e-9)

    fb_rise = measure.rising_edges(t, table["v(fb)"], level)
    fb_fall = measure.falling_edges(t, table["v(fb)"], level)
    assert fb_rise.size >= 8
    assert fb_rise[0] > preset_fall[0]
    assert fb_fall[0] > fb_rise[0]

    # every period is M cycles of ck2, so M - 1 or M + 1 misses by 2.5 ns
    assert np.allclose(measure.periods(fb_rise), half * CK2_PERIOD, atol=0.05e-9)

    # the first edge comes M - 1 to M cycles of ck2 after preset falls
    delay = fb_rise[0] - preset_fall[0]
    assert (half - 1) * CK2_PERIOD - 0.1e-9 < delay < half * CK2_PERIOD + 0.1e-9

    high = fb_fall[: fb_rise.size] - fb_rise[: fb_fall.size]
    assert np.allclose(high, (half - 8) * CK2_PERIOD, atol=0.05e-9)
