"""bulrail trim code choice"""

import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))

import trim  # noqa: E402


def test_nominal_part_keeps_the_centre_code():
    assert trim.choose_code(150.0) == 8


def test_low_part_is_trimmed_up_by_whole_steps():
    # a part reading 1.10 low needs four steps of 2.5 %
    assert trim.choose_code(150.0 / 1.10) == 12
    assert trim.choose_code(150.0 / 1.05) == 10


def test_high_part_is_trimmed_down():
    assert trim.choose_code(150.0 * 1.10) == 4


def test_direction_is_not_swapped():
    low, high = trim.choose_code(140.0), trim.choose_code(160.0)
    assert low > 8 > high


def test_codes_clip_at_the_ends_in_both_orders():
    assert trim.choose_code(100.0) == 15
    assert trim.choose_code(250.0) == 0


def test_a_dead_part_raises():
    with pytest.raises(ValueError):
        trim.choose_code(0.0)
    with pytest.raises(ValueError):
        trim.choose_code(float("nan"))


def test_sweeps_repeat_the_gm_deck_once_a_table():
    text = (Path(trim.__file__).parent / "gm.sp").read_text()
    deck = trim.repeated(text, {"first": {"rng": 1, "test": 1}, "second": {"rng": 2, "test": 0}})
    control = deck[deck.index(".control"):deck.index(".endc")]
    assert control.count("reset\n") == 2
    assert control.count("tran $&second") == 2
    assert "wrdata first.dat" in control and "wrdata second.dat" in control and "gm.dat" not in control
    assert control.index("alterparam rng=1") < control.index("wrdata first.dat") < control.index("alterparam rng=2")
    assert control.count("set wr_vecnames") == 1


def test_sweeps_refuse_a_deck_without_a_sweep():
    with pytest.raises(ValueError):
        trim.repeated("* no control\n.end\n", {"first": {"rng": 1}})
    with pytest.raises(ValueError):
        trim.repeated(".control\nop\n.endc\n.end\n", {"first": {"rng": 1}})
    text = (Path(trim.__file__).parent / "gm.sp").read_text()
    with pytest.raises(ValueError):
        trim.repeated(text, {})
