"""The reference resistor's trim law, in the generator and in the leaf's bench"""

import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("rref", ROOT / "cells" / "rref.py")
rref = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(rref)


def test_the_bench_checks_the_generator_s_law():
    deck = (ROOT / "benches" / "rref_block.sp").read_text()
    found = re.findall(r"(?m)^\.csparam track=([0-9.]+)$", deck)
    assert found == [str(rref.TRACK)]


@pytest.mark.parametrize("code", [0, 7, 15])
def test_each_code_moves_gmt_by_its_steps(code):
    ratio = rref.tap_resistance(code) / rref.tap_resistance(8)
    assert ratio ** -rref.TRACK == pytest.approx(1 + rref.STEP * (code - 8), rel=1e-12)


def test_a_lower_code_is_a_longer_string():
    lengths = [rref.tap_resistance(code) for code in range(rref.TAPS)]
    assert lengths == sorted(lengths, reverse=True)
