"""main job set-up tests"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import typical  # noqa: E402

LIBRARY = """* kit library
.lib ff
.include continuous/parameters_fet_ff.spice
.endl ff
.lib tt
.param mismatch_factor=1
.include continuous/parameters_fet_tt.spice
* comment
.include corners/tt.spice
.endl tt
"""


def test_header_takes_the_typical_section_with_absolute_includes(tmp_path, monkeypatch):
    library = tmp_path / "combined" / "sky130.lib.spice"
    library.parent.mkdir()
    library.write_text(LIBRARY)
    monkeypatch.setattr(typical, "KIT_LIBRARY", library)
    lines = typical.header().splitlines()
    assert f".include {library.parent / 'continuous/parameters_fet_tt.spice'}" in lines
    assert f".include {library.parent / 'corners/tt.spice'}" in lines
    assert not any("_ff" in line for line in lines)
    assert ".param mismatch_factor=1" in lines
    assert lines[-2:] == [".temp 27", ".param vdd=1.8"]


def test_header_needs_the_kit_and_its_section(tmp_path, monkeypatch):
    monkeypatch.setattr(typical, "KIT_LIBRARY", tmp_path / "missing.spice")
    with pytest.raises(ValueError, match="no such file"):
        typical.header()
    library = tmp_path / "sky130.lib.spice"
    library.write_text(LIBRARY.replace("tt", "sf"))
    monkeypatch.setattr(typical, "KIT_LIBRARY", library)
    with pytest.raises(ValueError, match="no tt section"):
        typical.header()


def make_project(tmp_path, drawn_exists=True):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "plain.spice").write_text(".subckt plain A\n.ends\n")
    (tmp_path / "cells" / "drawn.spice").write_text(".subckt drawn A\n* schematic\n.ends\n")
    if drawn_exists:
        (tmp_path / "drawn.merged.spice").write_text(".subckt drawn A\n* extracted\n.ends\n")
    config = tmp_path / "bulrail.toml"
    config.write_text('[library]\ncells = ["plain", "drawn"]\nschematic = "cells/{cell}.spice"\n\n'
                      '[[cell]]\nname = "drawn"\nextracted = "drawn.merged.spice"\n')
    return config


def test_netlist_takes_drawn_leaves_extracted(tmp_path, monkeypatch):
    monkeypatch.setattr(typical, "ROOT", tmp_path)
    monkeypatch.setattr(typical, "CONFIG", make_project(tmp_path))
    text = typical.netlist()
    assert "* extracted" in text and "* schematic" not in text
    assert text.index(".subckt plain") < text.index(".subckt drawn")


def test_netlist_fails_without_the_extracted_view(tmp_path, monkeypatch):
    monkeypatch.setattr(typical, "ROOT", tmp_path)
    monkeypatch.setattr(typical, "CONFIG", make_project(tmp_path, drawn_exists=False))
    with pytest.raises(ValueError, match="make extracted"):
        typical.netlist()
