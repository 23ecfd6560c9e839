"""mismatch sensitivity bench helpers (benches/sensitivity.py)"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import sensitivity  # noqa: E402

NETLIST = """.subckt comparator A B O1 VSS
XMP26 O1 GP1 A A sky130_fd_pr__pfet_01v8_lvt w=400 l=2 nf=20
XMP27 O2 GM1 B B sky130_fd_pr__pfet_01v8_lvt w=400 l=2 nf=20
.ends comparator
.subckt output GP OUT VDD
XMPOUT OUT GP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=576 l=1 nf=36
.ends output
.subckt comp_sum O1 NS VSS
XMP26 O1 NS VSS VSS sky130_fd_pr__nfet_01v8 w=96 l=16 nf=8 mult=2
XCGM VDD P sky130_fd_pr__cap_mim_m3_1 w=65 l=65
.ends comp_sum
"""


def test_only_loop_transistors_are_listed():
    found = sensitivity.devices(NETLIST)
    assert [(block, name) for block, name, *_ in found] == [
        ("comparator", "XMP26"), ("comparator", "XMP27"), ("comp_sum", "XMP26")]
    assert found[2][2:] == ("nfet_01v8", 96.0, 16.0, 2.0)


def test_offset_goes_to_the_named_block_only():
    text = sensitivity.perturbed(NETLIST, "comp_sum", "XMP26", 1.0)
    assert "XMP26 O1 NS_offset VSS VSS" in text
    assert "VOFFSET NS_offset NS 1.0m" in text
    assert "XMP26 O1 GP1 A A" in text


def test_a_missing_device_stops_it():
    with pytest.raises(ValueError):
        sensitivity.perturbed(NETLIST, "comparator", "XMP99", 1.0)


def test_coefficients_come_from_the_header_file(tmp_path):
    params = tmp_path / "models_global.spice"
    params.write_text("+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.356e-03 ;  Nmos VT\n"
                      "+ sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt = 1.089e-02 ;  Pmos LowVt VT\n")
    found = sensitivity.mismatch_coefficients(f".include {params}\n.temp 27\n")
    assert found == {"nfet_01v8": pytest.approx(3.356e-3), "pfet_01v8_lvt": pytest.approx(1.089e-2)}
    with pytest.raises(ValueError):
        sensitivity.mismatch_coefficients(".temp 27\n")
