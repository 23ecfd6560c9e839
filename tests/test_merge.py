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
    assert sum(1 for fields in devices(text) if "nfet" in fields[5] and fields[1] != fields[2]) == 2
    first = next(fields for fields in devices(text) if fields[2] == "G1")
    params = dict(field.split("=") for field in first[6:])
    assert float(params["w"]) == 20 and params["nf"] == "2"
    # the second finger is written source first: its as is the first's ad
    assert float(params["ad"]) == 1 + 4 and float(params["as"]) == 2 + 3
    assert float(params["pd"]) == 4 + 10 and float(params["ps"]) == 6 + 8


def spice_number(value):
    scale = {"k": 1e3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    return float(value[:-1]) * scale[value[-1]] if value[-1] in scale else float(value)


def junctions(text):
    """{(diffusion net, body, model): [area, perimeter]} over every transistor terminal whose
    junction is not shorted, summed here independently of layout/merge.py."""
    totals = {}
    for fields in devices(text):
        nets = [field for field in fields[1:] if "=" not in field]
        if len(nets) != 5 or "fet" not in nets[4]:
            continue
        drain, _, source, body, model = nets
        params = {key.lower(): spice_number(value)
                  for key, value in (field.split("=", 1) for field in fields if "=" in field)}
        for net, side in ((drain, "d"), (source, "s")):
            if net != body:
                total = totals.setdefault((net, body, model), [0.0, 0.0])
                total[0] += params.get("a" + side, 0.0)
                total[1] += params.get("p" + side, 0.0)
    return totals


def assert_same_junctions(original, merged):
    first, second = junctions(original), junctions(merged)
    assert sorted(first) == sorted(second)
    for key, (area, perimeter) in first.items():
        assert second[key][0] == pytest.approx(area, rel=1e-5), key
        assert second[key][1] == pytest.approx(perimeter, rel=1e-5), key


def test_dummies_dropped_and_capacitance_kept():
    text, summary = merge.merge((ROOT / "tests" / "cases" / "fingers.spice").read_text(), "fingers")
    # X4 has every terminal on VSS; X5 (A A A, body VSS) keeps its junctions on A
    assert "1 dummy transistors, 1 dummy resistors dropped" in summary
    assert any(fields[1:4] == ["A", "A", "A"] for fields in devices(text))
    assert sum(1 for fields in devices(text) if "res_high_po" in fields[-2]) == 1
    caps = {tuple(sorted(line.split()[1:3])): float(line.split()[3])
            for line in text.splitlines() if line.startswith("C")}
    assert caps[("A", "VSS")] == pytest.approx(3e-15)
    assert caps[("A", "B")] == pytest.approx(3e-16)


def test_spice_suffixes_read():
    assert merge.number("2.70336k", "x") == pytest.approx(2703.36)
    assert merge.number("1.5meg", "x") == pytest.approx(1.5e6)
    with pytest.raises(ValueError):
        merge.number("2.7q", "x")


def test_a_line_it_cannot_read_stops_it():
    with pytest.raises(ValueError):
        merge.merge(".subckt bad A B\nL1 A B 1n\n.ends\n", "bad")


def test_every_junction_of_the_case_kept():
    original = (ROOT / "tests" / "cases" / "fingers.spice").read_text()
    assert_same_junctions(original, merge.merge(original, "fingers")[0])


@pytest.mark.parametrize("cell", ["pairs", "comparator", "rref"])
def test_every_junction_of_the_drawn_leaves_kept(cell):
    """each net's junction area and perimeter in the merged view against Magic's netlist"""
    path = ROOT / "build" / "extracted" / f"{cell}.spice"
    assert path.is_file(), f"{path} is missing: run make extracted first"
    original = path.read_text()
    text = "\n".join(merge.logical_lines(original))
    assert_same_junctions(text, merge.merge(original, cell)[0])
