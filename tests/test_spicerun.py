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
