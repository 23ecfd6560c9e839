"""bulrail command-bench decks"""

import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))

import spicerun  # noqa: E402


def test_cosim_deck_inlines_the_decoder_and_links_its_compiled_file(tmp_path, monkeypatch):
    compiled = spicerun.ROOT / "build" / "rref_decoder.vvp"
    if not compiled.is_file():
        pytest.fail(f"{compiled}: no such file; run make rtl first")
    (tmp_path / "cells.spice").write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    deck = spicerun.cosim_deck("startup.sp", {"cm": "vdd/2"}, "* header\n")

    # the title stays first, whole.sp, amp and bulrail are inline, the run's cells stay an include
    assert deck.startswith("* startup:")
    assert ".subckt bulrail" in deck and ".subckt amp" in deck and "$ROOT" not in deck
    assert f'.include "{tmp_path / "cells.spice"}"' in deck
    assert deck.endswith(".param cm=vdd/2\n.end\n")

    # sim_args names a lower-case link in the run folder to the compiled decoder
    assert 'sim_args=["./cosim_rref_decoder.vvp"]' in deck
    assert (tmp_path / "cosim_rref_decoder.vvp").resolve() == compiled.resolve()


TINY = """* tiny: a divider whose ratio follows the range code
.param rng=1 trim=8
V1 a 0 1
R1 a b 1k
R2 b 0 {1k*(rng + 1)}
R3 b 0 {1meg*trim}
.control
set num_threads=1
op
let ratio = v(b)
print ratio
wrdata tiny.dat v(b)
.endc
.end
"""


@pytest.fixture
def tiny_bench(tmp_path, monkeypatch):
    """A project root holding benches/tiny.sp, and a run folder with an empty cell netlist."""
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "tiny.sp").write_text(TINY)
    run = tmp_path / "run"
    run.mkdir()
    (run / "cells.spice").write_text("* cells\n")
    monkeypatch.setattr(spicerun, "ROOT", tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(run))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(run / "cells.spice"))
    return run


def test_per_code_runs_the_analyses_once_a_code_in_order(tiny_bench):
    print("per_code: a divider at range codes 2, 0, 1")
    found = spicerun.per_code("tiny.sp", {"trim": 1}, "* header\n", "tiny", ("ratio",), (2, 0, 1), table="tiny.dat")

    # R2 = 1k (rng + 1) beside 1 MOhm: 3/4, 1/2 and 2/3 of the supply, by code and not by position
    for code, ideal in ((0, 1 / 2), (1, 2 / 3), (2, 3 / 4)):
        assert found[code]["ratio"] == pytest.approx(ideal, rel=2e-3)
    assert found[2]["ratio"] > found[1]["ratio"] > found[0]["ratio"]
    assert all((tiny_bench / f"tiny{code}.dat").is_file() for code in (0, 1, 2))


def test_per_code_fails_on_a_figure_not_printed(tiny_bench):
    with pytest.raises(RuntimeError, match="0 values of gain printed"):
        spicerun.per_code("tiny.sp", {"trim": 1}, "* header\n", "tiny", ("gain",), (0, 1))


def test_per_code_fails_on_a_table_the_deck_does_not_write(tiny_bench):
    with pytest.raises(ValueError, match="no table bode.dat"):
        spicerun.per_code("tiny.sp", {"trim": 1}, "* header\n", "tiny", ("ratio",), (0, 1), table="bode.dat")
