"""finger merge of extracted netlists (layout/merge.py)"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import merge  # noqa: E402


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def test_fingers_join_in_either_orientation():
    text, _ = merge.merge((ROOT / "tests" / "cases" / "fingers.spice").read_text(), "fingers")
    assert sum(1 for fields in devices(text) if "nfet" in fields[5]) == 2
    first = next(fields for fields in devices(text) if fields[2] == "G1")
    params = dict(field.split("=") for field in first[6:])
    assert float(params["w"]) == 20 and params["nf"] == "2"
    # the second finger is written source first: its as is the first's ad
    assert float(params["ad"]) == 1 + 4 and float(params["as"]) == 2 + 3
    assert float(params["pd"]) == 4 + 10 and float(params["ps"]) == 6 + 8


def test_dummies_dropped_and_capacitance_kept():
    text, summary = merge.merge((ROOT / "tests" / "cases" / "fingers.spice").read_text(), "fingers")
    assert "2 dummy transistors, 1 dummy resistors dropped" in summary
    assert sum(1 for fields in devices(text) if "res_high_po" in fields[-2]) == 1
    caps = {tuple(sorted(line.split()[1:3])): float(line.split()[3])
            for line in text.splitlines() if line.startswith("C")}
    assert caps[("A", "VSS")] == pytest.approx(3e-15)
    assert caps[("A", "B")] == pytest.approx(3e-16)


def test_a_line_it_cannot_read_stops_it():
    with pytest.raises(ValueError):
        merge.merge(".subckt bad A B\nL1 A B 1n\n.ends\n", "bad")
