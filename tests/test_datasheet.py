"""bulrail datasheet readers"""

import os
import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "doc"))

import datasheet  # noqa: E402

CASES = Path(__file__).parent / "cases" / "datasheet"
CORNERS = ["tt", "ff_hot_reshigh"]
FLAT = {"name": "gmt_flat", "figure": "gm.dev_pct", "max": 8, "unit": "%"}
UGF = {"name": "ugf", "figure": "follower.ugf_mhz", "min": 2, "unit": "MHz"}


def trim_copy(tmp_path):
    folder = tmp_path / "trim"
    shutil.copytree(CASES / "trim", folder)
    return folder


# values.csv

def test_values_are_read_with_corner_and_quoted_where():
    records = datasheet.read_values(CASES / "values.csv")
    assert len(records) == 13
    offset = [record for record in records if record["row"] == "offset_sigma"]
    assert offset[0]["where"] == "tt cm=0.05, sigma of 30 samples"
    assert offset[0]["corner"] == "tt"
    assert offset[1]["corner"] == "ss_cold"
    assert offset[1]["value"] == pytest.approx(1.57)
    assert records[2]["corner"] == "ff_hot_reshigh"
    assert records[-1]["netlist"] == "configured"


def test_max_row_takes_the_largest_as_worst_and_tt_alone_as_typical():
    records = datasheet.read_values(CASES / "values.csv")
    summary = datasheet.summarise(FLAT, records)
    assert summary["count"] == 4
    assert summary["least"] == pytest.approx(1.25)
    assert summary["greatest"] == pytest.approx(7.95)
    assert summary["worst"]["where"] == "ff_hot_reshigh rng=0"
    assert summary["typical"]["value"] == pytest.approx(3.5)
    assert summary["sources"] == ["extracted"]
    assert summary["met"] and summary["status"] == "met"


def test_min_row_takes_the_smallest_as_worst():
    records = datasheet.read_values(CASES / "values.csv")
    summary = datasheet.summarise(UGF, records)
    assert summary["worst"]["value"] == pytest.approx(2.06)
    assert summary["worst"]["where"] == "ff_hot_reshigh cm=vdd-0.1"
    assert summary["typical"]["value"] == pytest.approx(2.6)
    assert summary["met"]


def test_worst_does_not_depend_on_the_order_of_the_figures():
    records = datasheet.read_values(CASES / "values.csv")
    for spec in (FLAT, UGF):
        forward = datasheet.summarise(spec, records)
        backward = datasheet.summarise(spec, records[::-1])
        for key in ("least", "greatest", "typical", "worst"):
            assert forward[key] == backward[key]


def test_a_missed_limit_is_missed_on_either_side():
    records = datasheet.read_values(CASES / "values.csv")
    assert not datasheet.summarise(dict(FLAT, max=7.9), records)["met"]
    assert datasheet.summarise(dict(FLAT, max=7.95), records)["met"]
    assert not datasheet.summarise(dict(UGF, min=2.1), records)["met"]
    stretch = datasheet.summarise({"name": "noise", "figure": "noise.vn_nv", "max": 80, "stretch": True}, records)
    assert stretch["status"] == "missed (stretch)"


def test_sources_name_the_model_and_the_logic():
    records = datasheet.read_values(CASES / "values.csv")
    model = datasheet.summarise({"name": "model_agree", "figure": "model.err_pct", "max": 3}, records)
    assert model["sources"] == ["model against extracted"]
    logic = datasheet.summarise({"name": "decoder_bench", "figure": "decoder.failures", "max": 0}, records)
    assert logic["sources"] == ["logic"] and logic["met"]
    offset = datasheet.summarise({"name": "offset_sigma", "figure": "offset.vos_mv", "max": 4}, records)
    assert offset["sources"] == ["schematic"]


def test_a_row_without_figures_is_said_so():
    records = datasheet.read_values(CASES / "values.csv")
    summary = datasheet.summarise({"name": "idd", "figure": "quiescent.idd_ua", "max": 320}, records)
    assert summary["count"] == 0
    assert summary["status"] == "no figure in this run"
    assert not summary.get("met")


@pytest.mark.parametrize("case", ["values_garbled.csv", "values_nan.csv", "values_header.csv",
                                  "values_short.csv", "values_absent.csv"])
def test_a_garbled_or_missing_values_file_fails(case):
    with pytest.raises(datasheet.DataError):
        datasheet.read_values(CASES / case)


# trim logs

def test_trim_logs_are_read_per_corner_and_sample():
    trim = datasheet.read_trim(CASES / "trim", CORNERS, 2)
    assert [sample["sample"] for sample in trim["tt"]] == [1, 2]
    first = trim["tt"][0]
    assert first["untrimmed"] == pytest.approx(2.5)
    assert first["code"] == 7
    assert first["trimmed"] == {100: pytest.approx(0.5), 150: pytest.approx(-0.25), 200: pytest.approx(1.25)}
    assert trim["ff_hot_reshigh"][1]["code"] == 15
    assert trim["ff_hot_reshigh"][1]["trimmed"][200] == pytest.approx(-4.75)


def test_trim_summary_keeps_the_sign_of_the_largest_error():
    summary = datasheet.trim_summary(datasheet.read_trim(CASES / "trim", CORNERS, 2))
    assert summary["ff_hot_reshigh"]["worst"] == pytest.approx(-4.75)
    assert summary["ff_hot_reshigh"]["worst_sample"] == 2
    assert summary["ff_hot_reshigh"]["worst_nominal"] == 200
    assert summary["ff_hot_reshigh"]["codes"] == (14, 15)
    assert summary["tt"]["worst"] == pytest.approx(-2.0)
    assert summary["tt"]["untrimmed_mean"] == pytest.approx(-1.0)
    assert summary["tt"]["untrimmed_sigma"] == pytest.approx(4.9497475, rel=1e-6)


def test_a_missing_sample_fails(tmp_path):
    folder = trim_copy(tmp_path)
    shutil.rmtree(folder / "tt_temp_27_vdd_1.8_sample_2")
    with pytest.raises(datasheet.DataError, match="lacks sample"):
        datasheet.read_trim(folder, CORNERS, 2)
    with pytest.raises(datasheet.DataError, match="lacks sample"):
        datasheet.read_trim(CASES / "trim", CORNERS, 3)


def test_a_missing_log_fails(tmp_path):
    folder = trim_copy(tmp_path)
    (folder / "ff_hot_reshigh_temp_27_vdd_1.8_sample_1" / "command.log").unlink()
    with pytest.raises(datasheet.DataError, match="no such file"):
        datasheet.read_trim(folder, CORNERS, 2)


def test_a_cut_log_fails(tmp_path):
    folder = trim_copy(tmp_path)
    log = folder / "tt_temp_27_vdd_1.8_sample_2" / "command.log"
    log.write_text("\n".join(log.read_text().splitlines()[:9]) + "\n")
    with pytest.raises(datasheet.DataError, match="trimmed_200_pct printed 0 times"):
        datasheet.read_trim(folder, CORNERS, 2)


def test_a_garbled_figure_fails(tmp_path):
    folder = trim_copy(tmp_path)
    log = folder / "ff_hot_reshigh_temp_27_vdd_1.8_sample_1" / "command.log"
    log.write_text(log.read_text().replace("trimmed_150_pct = 1.0000", "trimmed_150_pct = 1.0O00"))
    with pytest.raises(datasheet.DataError, match="not a number"):
        datasheet.read_trim(folder, CORNERS, 2)


def test_a_code_outside_the_trim_range_fails(tmp_path):
    folder = trim_copy(tmp_path)
    log = folder / "ff_hot_reshigh_temp_27_vdd_1.8_sample_2" / "command.log"
    log.write_text(log.read_text().replace("trim_code = 15", "trim_code = 16"))
    with pytest.raises(datasheet.DataError, match="trim_code"):
        datasheet.read_trim(folder, CORNERS, 2)


def test_a_sample_of_an_unknown_corner_fails():
    with pytest.raises(datasheet.DataError, match="not a corner"):
        datasheet.read_trim(CASES / "trim", ["tt"], 2)


# the whole script

def test_an_incomplete_run_writes_nothing(tmp_path):
    run = tmp_path / "run"
    (run / "spec").mkdir(parents=True)
    shutil.copy(CASES / "values.csv", run / "spec" / "values.csv")
    (run / "report.json").write_text('{"verdict": "OPEN"}')
    out = tmp_path / "out"
    out.mkdir()
    assert datasheet.main(["--run", str(run), "--name", "test run", "--out", str(out)]) == 1
    assert list(out.iterdir()) == []


def test_figures_print_to_four_digits():
    assert datasheet.number(7.95) == "7.95"
    assert datasheet.number(1790.4) == "1790"
    assert datasheet.number(0.031234) == "0.03123"
    assert datasheet.number(-14.12) == "-14.12"
    assert datasheet.number(0.0) == "0"


# follower loop-gain tables

BODE_CMS = ["0.1", "vdd/2", "vdd-0.1"]


def bode_run(tmp_path, corners=("tt",)):
    """A run folder of the follower bench alone, the fixture table at every corner and common mode."""
    run = tmp_path / "run"
    for corner in corners:
        for cm in BODE_CMS:
            folder = run / "spec" / "follower" / datasheet.cm_folder(corner, cm)
            folder.mkdir(parents=True)
            shutil.copy(CASES / "bode.dat", folder / "follower1.dat")
    return run


def test_a_loop_gain_table_is_read():
    frequency, gain, phase = datasheet.read_bode_table(CASES / "bode.dat")
    assert list(frequency) == [1e3, 1e4, 1e5, 1e6, 1e7]
    assert gain[0] == pytest.approx(70.262880747)
    assert phase[-1] == pytest.approx(-157.83754473)


def test_the_common_modes_are_those_of_the_ugf_row():
    _, rows, _ = datasheet.read_rows(datasheet.LIMITS, datasheet.PROJECT)
    assert datasheet.bode_common_modes(rows) == BODE_CMS
    assert datasheet.cm_folder("tt", "vdd/2") == "tt_cm_vdd_2"


def test_the_bode_plot_is_made_from_the_tables(tmp_path):
    run = bode_run(tmp_path, ("tt", "ff_hot_reshigh"))
    folder = run / "spec" / "follower"
    assert datasheet.bode_corners(folder) == ("tt", "ff_hot_reshigh")
    assert len(datasheet.read_bode(folder, ("tt", "ff_hot_reshigh"), BODE_CMS)) == 6
    out = tmp_path / "out"
    out.mkdir()
    assert datasheet.main(["--bode-only", "--run", str(run), "--name", "test run", "--out", str(out)]) == 0
    assert [path.name for path in out.iterdir()] == ["datasheet_bode.png"]
    data = (out / "datasheet_bode.png").read_bytes()
    assert data.startswith(b"\x89PNG") and b"test run" in data
    assert len(data) < 100_000


@pytest.mark.parametrize("change", [
    ("frequency         loop_db", "frequency         gain"),
    ("-8.8624068379e+01", "-8.86240683T9e+01"),
    ("-8.8624068379e+01", "nan"),
    ("-8.8624068379e+01", ""),
    ("1.0000000000e+05", "1.0000000000e+03"),
])
def test_a_garbled_table_fails(tmp_path, change):
    path = tmp_path / "follower1.dat"
    path.write_text((CASES / "bode.dat").read_text().replace(*change, 1))
    with pytest.raises(datasheet.DataError):
        datasheet.read_bode_table(path)


def test_a_header_alone_fails(tmp_path):
    path = tmp_path / "follower1.dat"
    path.write_text((CASES / "bode.dat").read_text().splitlines()[0] + "\n")
    with pytest.raises(datasheet.DataError, match="0 points"):
        datasheet.read_bode_table(path)


@pytest.mark.parametrize("corner", ["tt", "ff_hot_reshigh"])
def test_a_missing_table_fails_and_writes_nothing(tmp_path, corner):
    run = bode_run(tmp_path, ("tt", "ff_hot_reshigh"))
    (run / "spec" / "follower" / datasheet.cm_folder(corner, "vdd-0.1") / "follower1.dat").unlink()
    with pytest.raises(datasheet.DataError, match="no such file"):
        datasheet.read_bode(run / "spec" / "follower", ("tt", "ff_hot_reshigh"), BODE_CMS)
    out = tmp_path / "out"
    out.mkdir()
    assert datasheet.main(["--bode-only", "--run", str(run), "--name", "test run", "--out", str(out)]) == 1
    assert list(out.iterdir()) == []


def test_a_run_without_tt_fails(tmp_path):
    run = bode_run(tmp_path, ("ff_hot_reshigh",))
    with pytest.raises(datasheet.DataError, match="no such file"):
        datasheet.build_bode(run, "test run")


def test_reading_ratio_is_read_and_a_bad_file_fails(tmp_path):
    path = tmp_path / "target.toml"
    path.write_text("reading_ratio = 0.98259\n")
    assert datasheet.read_reading_ratio(path) == 0.98259
    for text in ("", "reading_ratio = 1.5\n", "reading_ratio = 'x'\n", "ratio = 0.98\n", "reading_ratio =\n"):
        path.write_text(text)
        with pytest.raises(datasheet.DataError):
            datasheet.read_reading_ratio(path)
    with pytest.raises(datasheet.DataError):
        datasheet.read_reading_ratio(tmp_path / "missing.toml")
