"""bulrail trim code choice"""

import os
import shutil
import subprocess
import sys
import tempfile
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


def test_code_choice_follows_after_its_table_and_feeds_the_ranges():
    text = (Path(trim.__file__).parent / "gm.sp").read_text()
    runs = {"reading": {"test": 1, "trim": 8}, "range0": {"rng": 0, "trim": "$trim_code"}}
    deck = trim.repeated(text, runs, after={"reading": trim.code_choice(147.0)})
    control = deck[deck.index(".control"):deck.index(".endc")]
    assert control.index("wrdata reading.dat") < control.index("set trim_code") < control.index("alterparam rng=0")
    assert "alterparam trim=$trim_code" in control
    with pytest.raises(ValueError):
        trim.repeated(text, runs, after={"elsewhere": "echo\n"})


def test_code_choice_in_ngspice_is_choose_code():
    # readings on both sides of the target, between step edges, and beyond both ends of the codes
    target = 146.7
    readings = [146.7, 150.2, 143.1, 139.0, 155.5, 160.3, 128.4, 120.0, 200.0, 90.0]
    blocks = [f"let vid = 0*vector(4) + 2e-4\nlet iout = vid*{reading}e-6\n{trim.code_choice(target)}"
              for reading in readings]
    deck = "* code choice\nR1 a 0 1\n.control\n" + "".join(blocks) + ".endc\n.end\n"
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice not found on PATH; the code choice case needs it")
    with tempfile.TemporaryDirectory() as folder:
        (Path(folder) / "choice.sp").write_text(deck)
        done = subprocess.run([ngspice, "-b", "choice.sp"], cwd=folder, capture_output=True, text=True, timeout=60)
    chosen = [float(line.split("=")[1]) for line in done.stdout.splitlines() if line.startswith("chosen_code")]
    assert chosen == [trim.choose_code(reading, target) for reading in readings]


def test_a_temperature_is_set_after_its_reset():
    text = (Path(trim.__file__).parent / "gm.sp").read_text()
    deck = trim.repeated(text, {"cold": {"rng": 0, "temp": -20}, "room": {"rng": 1}})
    control = deck[deck.index(".control"):deck.index(".endc")]
    assert "alterparam temp" not in control and control.count("option temp") == 1
    assert control.index("alterparam rng=0\nreset\noption temp=-20\n") < control.index("wrdata cold.dat")
    assert control.index("wrdata cold.dat") < control.index("alterparam rng=1\nreset\n* sweep")
