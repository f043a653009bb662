import importlib.util
from pathlib import Path

import pytest

from krespur import netlist

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/fold"

spec = importlib.util.spec_from_file_location("fold", ROOT / "tools/fold.py")
fold = importlib.util.module_from_spec(spec)
spec.loader.exec_module(fold)


def folded(extracted_text=None):
    schematic = netlist.read([CASES / "schematic.spice"])
    text = extracted_text or (CASES / "extracted.spice").read_text()
    extracted = netlist.parse(text)["top"]
    root = fold.flatten(schematic, "top")
    dropped = fold.fold(root, extracted)
    fold.place_parasitics(root, extracted)
    out = []
    fold.write_scope(root, "top", out, True)
    return netlist.parse("\n".join(out)), dropped


def test_fingers_folded_with_their_junctions_turned_to_the_schematic():
    subckts, dropped = folded()
    device = next(inst for inst in subckts["top__xleaf"].instances if inst.name == "xn")
    assert device.nodes == ["out", "in", "vss", "vss"]
    assert netlist.number(device.params["w"]) == pytest.approx(20e-6)
    assert device.params["ng"] == "2"
    # the second finger is drawn source to drain, so its as is the drain's
    assert netlist.number(device.params["ad"]) == pytest.approx(5e-12)
    assert netlist.number(device.params["as"]) == pytest.approx(5e-12)
    assert netlist.number(device.params["pd"]) == pytest.approx(20e-6)
    assert dropped == 1


def test_units_of_a_multiplied_device_kept_as_one():
    subckts, _ = folded()
    capacitor = next(inst for inst in subckts["top__xleaf"].instances if inst.name == "xc")
    assert capacitor.params["m"] == "2"


def test_inner_nets_keep_their_flat_names_at_the_top():
    subckts, _ = folded()
    leaf = next(inst for inst in subckts["top"].instances if inst.name == "xleaf")
    assert "xleaf_mid" in leaf.nodes
    assert subckts["top"].ports == ["in", "out", "vdd", "vss"]


def test_every_wiring_capacitor_kept():
    subckts, _ = folded()
    total = sum(farads for subckt in subckts.values() for *_, farads in subckt.capacitors)
    assert total == pytest.approx(1.8e-15)


def test_width_that_differs_from_the_schematic_fails():
    text = (CASES / "extracted.spice").read_text().replace("w=10u l=0.5u pre_layout=0\nX2", "w=5u l=0.5u pre_layout=0\nX2")
    with pytest.raises(ValueError, match="xn"):
        folded(text)


def test_drawn_device_missing_from_the_schematic_fails():
    text = (CASES / "extracted.spice").read_text().replace(".ends top", "X9 in vss vss vss sg13_lv_nmos w=1u l=0.13u\n.ends top")
    with pytest.raises(ValueError):
        folded(text)
