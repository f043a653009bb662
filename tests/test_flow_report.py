import importlib.util
from pathlib import Path

import pytest

from krespur.figures import FigureError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/flow"

spec = importlib.util.spec_from_file_location("flow_bench", ROOT / "benches/flow.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def test_corner_known_answer():
    found = flow.corner_figures((CASES / "sta_slow.log").read_text())
    assert found == {"setup": pytest.approx(0.1032), "hold": pytest.approx(0.2744), "antenna": 0}


def test_router_known_answer():
    assert flow.router_violations((CASES / "route.log").read_text()) == 0


def test_router_takes_last_pass():
    log = (CASES / "route.log").read_text().replace("Number of violations = 0.", "Number of violations = 4.")
    assert flow.router_violations(log) == 4


@pytest.mark.parametrize("edit", [
    lambda log: log.replace("worst slack max 0.1032", "worst slack max INF"),
    lambda log: log.replace("worst slack min 0.2744\n", ""),
    lambda log: log.replace("[INFO ANT-0002] Found 0 net violations.\n", ""),
    lambda log: log + "[ERROR ORD-0001] the database could not be read\n",
    lambda log: "",
])
def test_corner_garbled_or_missing(edit):
    with pytest.raises(FigureError):
        flow.corner_figures(edit((CASES / "sta_slow.log").read_text()))


def test_router_missing():
    with pytest.raises(FigureError):
        flow.router_violations("[INFO DRT-0194] Start detail routing.\n")


def test_flow_without_flow_home(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "nowhere"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert flow.main() == 1
    assert "=" not in capsys.readouterr().out
