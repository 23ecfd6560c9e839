"""bulrail datasheet readers"""

import os
import shutil
import sys
from pathlib import Path

import numpy as np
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


# limits, each from its row

SPREAD_CORNERS = {"tt": {"vdd": 1.8}, "ff_hot_reshigh": {"vdd": 1.98}}
SETTLING = """
[[spec]]
name = "review_r12_settling"
figure = "spread.settle_ns"
max = 450
unit = "ns"
about = "a settling row for the test"
"""


def project_with_settling(tmp_path):
    """signoff/bulrail.toml with the settling row, which the project's configuration holds since the spread
    bench landed; a copy with the row added otherwise."""
    text = datasheet.PROJECT.read_text()
    if f'name = "{datasheet.SETTLING_ROW}"' in text:
        return datasheet.PROJECT
    path = tmp_path / "bulrail.toml"
    path.write_text(text + SETTLING)
    return path


def test_the_plot_limits_are_those_of_the_rows():
    _, rows, _ = datasheet.read_rows(datasheet.LIMITS, datasheet.PROJECT)
    assert datasheet.row_spec(rows, datasheet.FLAT_ROW, "max")["max"] == 8
    assert datasheet.row_spec(rows, datasheet.TRIM_ROW, "max")["max"] == 5
    assert datasheet.row_spec(rows, datasheet.DRIFT_ROW, "max")["max"] == 5
    assert datasheet.least_margin(rows) == 55
    changed = [dict(spec, max=7.5) if spec["name"] == "gmt_flat" else spec for spec in rows]
    assert datasheet.row_spec(changed, "gmt_flat", "max")["max"] == 7.5


def test_no_limit_is_invented_for_a_missing_row():
    _, rows, _ = datasheet.read_rows(datasheet.LIMITS, datasheet.PROJECT)
    with pytest.raises(datasheet.DataError, match="no row gmt_flat with a min"):
        datasheet.row_spec(rows, "gmt_flat", "min")
    without = [spec for spec in rows if spec["name"] != datasheet.SETTLING_ROW]
    with pytest.raises(datasheet.DataError, match="review_r12_settling.*invents none"):
        datasheet.row_spec(without, datasheet.SETTLING_ROW, "max")


def test_the_settling_limit_is_read_from_the_project_rows(tmp_path):
    _, rows, _ = datasheet.read_rows(datasheet.LIMITS, project_with_settling(tmp_path))
    assert datasheet.row_spec(rows, datasheet.SETTLING_ROW, "max")["max"] == 450


# spread bench tables

def spread_copy(tmp_path):
    folder = tmp_path / "spread"
    shutil.copytree(CASES / "spread", folder)
    return folder


def test_spread_tables_are_read_per_corner():
    spread = datasheet.read_spread(CASES / "spread", SPREAD_CORNERS)
    assert list(spread) == ["tt", "ff_hot_reshigh"]
    table = spread["ff_hot_reshigh"]["table"]
    assert table.shape == (5, 5)
    assert list(table[:, 0]) == pytest.approx([0.1, 0.3, 0.99, 1.68, 1.88])
    assert table[4, 4] == pytest.approx(610)
    assert spread["tt"]["figures"]["trim_code"] == 8
    assert spread["tt"]["figures"]["ugf_spread_pct"] == pytest.approx(10.5)


def test_common_modes_are_evaluated_at_the_corner_supply():
    assert datasheet.cm_volts("vdd/2", 1.62) == pytest.approx(0.81)
    assert datasheet.cm_volts("vdd-0.3", 1.98) == pytest.approx(1.68)
    assert datasheet.cm_volts("0.1", 1.8) == pytest.approx(0.1)


def test_a_run_without_spread_folders_fails_clearly():
    with pytest.raises(datasheet.DataError, match="no spread bench"):
        datasheet.read_spread(CASES / "no_spread", SPREAD_CORNERS)


def test_a_missing_corner_fails(tmp_path):
    folder = spread_copy(tmp_path)
    shutil.rmtree(folder / "ff_hot_reshigh")
    with pytest.raises(datasheet.DataError, match="no such file"):
        datasheet.read_spread(folder, SPREAD_CORNERS)


@pytest.mark.parametrize("change, message", [
    (("cm_v ugf_mhz", "cm ugf_mhz"), "header"),
    (("0.9000 2.8000", "0.9500 2.8000"), "common mode 0.95 V"),
    (("2.7500 63.50", "2.7S00 63.50"), "not 5 numbers"),
    (("2.7500 63.50", "nan 63.50"), "not finite"),
    (("350.00", "-350.00"), "positive"),
    (("1.7000 2.3000 65.00 3.0000 520.00\n", ""), "4 rows"),
    (("1.7000 2.3000 65.00 3.0000 520.00", "1.7000 2.3000 65.00 3.0000"), "4 fields"),
])
def test_a_garbled_spread_table_fails(tmp_path, change, message):
    folder = spread_copy(tmp_path)
    path = folder / "tt" / "spread.dat"
    path.write_text(path.read_text().replace(*change, 1))
    with pytest.raises(datasheet.DataError, match=message):
        datasheet.read_spread(folder, SPREAD_CORNERS)


def test_a_log_that_disagrees_with_its_table_fails(tmp_path):
    folder = spread_copy(tmp_path)
    log = folder / "tt" / "command.log"
    log.write_text(log.read_text().replace("settle_ns = 520.0000", "settle_ns = 480.0000"))
    with pytest.raises(datasheet.DataError, match="largest settling is 520"):
        datasheet.read_spread(folder, SPREAD_CORNERS)
    log.write_text(log.read_text().replace("settle_ns = 480.0000\n", ""))
    with pytest.raises(datasheet.DataError, match="settle_ns printed 0 times"):
        datasheet.read_spread(folder, SPREAD_CORNERS)


def test_the_settling_plot_is_made_from_the_tables():
    import matplotlib

    matplotlib.use("Agg")
    spread = datasheet.read_spread(CASES / "spread", SPREAD_CORNERS)
    data = datasheet.plot_settling(spread, list(SPREAD_CORNERS), 450, "test run")
    assert data.startswith(b"\x89PNG") and b"test run" in data
    assert len(data) < 100_000


def test_the_full_build_fails_without_the_spread_bench(tmp_path, monkeypatch, capsys):
    run = tmp_path / "run"
    (run / "spec").mkdir(parents=True)
    shutil.copy(CASES / "values.csv", run / "spec" / "values.csv")
    (run / "report.json").write_text('{"verdict": "OPEN"}')
    out = tmp_path / "out"
    out.mkdir()
    arguments = ["--run", str(run), "--name", "test run", "--out", str(out), "--readme", str(tmp_path / "r.md"),
                 "--review", str(tmp_path / "r.rst")]
    assert datasheet.main(arguments) == 1
    assert "spec/spread: no such folder" in capsys.readouterr().err
    monkeypatch.setattr(datasheet, "PROJECT", project_with_settling(tmp_path))
    assert datasheet.main(arguments) == 1
    assert "no spread bench" in capsys.readouterr().err
    assert list(out.iterdir()) == []


# the README's results and the design review's figures

def fake_run(tmp_path, flip=None, extra=""):
    """A run folder of the case figures, and the values.csv lines extra, with a report whose verdicts agree with
    the limits; flip reverses one."""
    run = tmp_path / "signoff" / "bulrail"
    (run / "spec").mkdir(parents=True)
    (run / "spec" / "values.csv").write_text((CASES / "values.csv").read_text() + extra)
    shutil.copytree(CASES / "recovery_bias", run / "spec" / "recovery_bias")
    _, rows, _ = datasheet.read_rows(datasheet.LIMITS, datasheet.PROJECT)
    records = datasheet.read_values(run / "spec" / "values.csv")
    items = []
    for spec in rows:
        summary = datasheet.summarise(spec, records)
        if summary["count"] and not spec.get("stretch"):
            passed = summary["met"] != (spec["name"] == flip)
            items.append({"name": spec["name"], "status": "pass" if passed else "fail"})
    for item in items:
        if item["name"] in ("model_agree", datasheet.NOISE_ROW) and item["status"] == "fail":
            item["pending"] = "a reason"
    report = {"name": "bulrail", "verdict": "OPEN", "checks": {"spec": {"items": items}}}
    (run / "report.json").write_text(datasheet.json.dumps(report))
    return run


def tables(tmp_path, run, figures=CASES / "figures.toml"):
    readme, review = tmp_path / "README.md", tmp_path / "review.rst"
    shutil.copy(CASES / "readme.md", readme)
    shutil.copy(CASES / "review.rst", review)
    status = datasheet.main(["--tables-only", "--run", str(run), "--name", "run of `make test`", "--readme",
                             str(readme), "--review", str(review), "--figures", str(figures)])
    return status, readme, review


def test_the_readme_results_are_generated_and_the_rest_kept(tmp_path):
    status, readme, _ = tables(tmp_path, fake_run(tmp_path))
    assert status == 0
    text = readme.read_text()
    for kept in ("Text before the results, kept as it is.", "Prose between the blocks, kept as it is.",
                 "Text after the results, kept as it is."):
        assert kept in text
    assert "An old" not in text and "an old" not in text and "| old |" not in text
    prose = " ".join(text.split())
    assert "comes from the run of `make test`, whose verdict was SIGNOFF OPEN" in prose
    assert "ss_cold (ss, -20 C, 1.62 V, passives high)" in prose
    assert "| gmT flatness over 0.05 V to VDD-0.05 V, each range code (gmt_flat) | <= 8 % | 7.95 % | " \
           "ff_hot_reshigh 100 uA/V | met |" in text
    assert "| 2.06 MHz | ff_hot_reshigh VDD-0.1 V | met |" in text
    assert "| 5.19 % | ss_cold | missed, pending |" in text
    assert "| 112 nV/rtHz | ff_hot_reshigh | missed, stretch |" in text
    assert "| decoder bench failures, 64 codes (decoder_bench) | <= 0 | 0 | one run (logic) | met |" in text
    assert "(review_r2_fold_loss) | <= 2 % |  |  | not in this run |" in text
    assert text.index("comes from the run") < text.index("Prose between") < text.index("(gmt_flat)")
    assert text.index("(gmt_flat)") < text.index("(review_r2_fold_loss)") < text.index("Text after")


def test_the_ibias_pin_row_quotes_the_recovery_bench_and_the_rest_is_kept(tmp_path):
    status, readme, _ = tables(tmp_path, fake_run(tmp_path))
    assert status == 0
    text = readme.read_text()
    assert "| VDD, VSS | supply | kept as it is |" in text
    assert ("| IBIAS | analog in | 10 uA (8 to 12 uA) sourced into the pin; a full-range falling step leaves OUT "
            "within 0.0367, 0.0388 and 0.0434 mV at 8, 10 and 12 uA (ss_cold) peak-to-peak 2 to 2.5 us after its "
            "edge, the worst range code each (row review_l2_ring_ibias) |") in text
    assert "an old figure" not in text


def test_a_run_without_the_recovery_bench_writes_nothing(tmp_path, capsys):
    run = fake_run(tmp_path)
    shutil.rmtree(run / "spec" / "recovery_bias")
    status, readme, _ = tables(tmp_path, run)
    assert status == 1
    assert "no recovery_bias run" in capsys.readouterr().err
    assert readme.read_text() == (CASES / "readme.md").read_text()


def test_a_recovery_log_without_a_current_fails(tmp_path, capsys):
    run = fake_run(tmp_path)
    log = run / "spec" / "recovery_bias" / "ss_cold" / "command.log"
    log.write_text(log.read_text().replace("ring_12ua_mv = 0.0434\n", ""))
    status, _, _ = tables(tmp_path, run)
    assert status == 1
    assert "ring_12ua_mv printed 0 times" in capsys.readouterr().err


def test_the_generated_text_does_not_change_when_made_again(tmp_path):
    run = fake_run(tmp_path)
    _, readme, review = tables(tmp_path, run)
    first = readme.read_text(), review.read_text()
    assert datasheet.main(["--tables-only", "--run", str(run), "--name", "run of `make test`", "--readme",
                           str(readme), "--review", str(review), "--figures", str(CASES / "figures.toml")]) == 0
    assert (readme.read_text(), review.read_text()) == first


def test_the_review_figure_column_is_generated_and_the_other_columns_kept(tmp_path):
    status, _, review = tables(tmp_path, fake_run(tmp_path))
    assert status == 0
    text = review.read_text()
    assert "Figures come from the run of ``make test``, its signoff/bulrail.toml part" in " ".join(text.split())
    assert "     - 7.95 % at ff_hot_reshigh 100 uA/V (met, limit 8 %); ugf 2.06 to 3.1 MHz\n" in text
    assert "     - passes\n" in text
    assert "     - a fix whose text runs\n       over two lines\n     - a test\n" in text
    assert "old typed text" not in text and "an old figure" not in text
    assert "Text after the table, kept as it is." in text and "Prose between the blocks, kept as it is." in text
    assert text.count("   * - ") == 3


def test_a_verdict_that_disagrees_with_the_limits_fails(tmp_path, capsys):
    status, readme, _ = tables(tmp_path, fake_run(tmp_path, flip="gmt_flat"))
    assert status == 1
    assert "limits changed after the run" in capsys.readouterr().err
    assert readme.read_text() == (CASES / "readme.md").read_text()


def test_a_missing_marker_fails(tmp_path):
    text = (CASES / "readme.md").read_text().replace("<!-- end results-rows -->\n", "")
    with pytest.raises(datasheet.DataError, match="block results-rows"):
        datasheet.replace_block(text, "results-rows", lambda old: [], "md", "README.md")


def test_the_review_table_must_match_the_templates(tmp_path, capsys):
    figures = tmp_path / "figures.toml"
    figures.write_text((CASES / "figures.toml").read_text().replace("[A2]", "[A3]"))
    status, _, review = tables(tmp_path, fake_run(tmp_path), figures)
    assert status == 1
    assert "not those of the figure templates" in capsys.readouterr().err
    assert review.read_text() == (CASES / "review.rst").read_text()


@pytest.mark.parametrize("entry, message", [
    ('figure = "12 ns at tt"', "needs typed"),
    ('figure = "{gmt_flat}, 12 ns before"', "needs typed"),
    ('figure = "{gmt_flat:worst}"', "no field worst"),
    ('figure = "{gmt_flat"', "brace"),
    ('text = "{gmt_flat}"', "must hold figure"),
])
def test_a_bad_template_fails(tmp_path, entry, message):
    path = tmp_path / "figures.toml"
    path.write_text(f"[A1]\n{entry}\n")
    with pytest.raises(datasheet.DataError, match=message):
        datasheet.read_templates(path)


def test_the_project_templates_quote_rows_that_exist_and_match_the_review_table():
    templates = datasheet.read_templates(datasheet.FIGURES)
    _, rows, _ = datasheet.read_rows(datasheet.LIMITS, datasheet.PROJECT)
    names = {spec["name"] for spec in rows} | set(datasheet.DERIVED)
    for leaf in datasheet.LEAVES:
        config = datasheet.tomllib.loads((datasheet.ROOT / "signoff" / f"{leaf}.toml").read_text())
        names |= {f"{leaf}/{spec['name']}" for spec in config.get("spec", [])}
    assert set(datasheet.placeholders(templates)) <= names
    assert templates["F5"].get("typed")

    # the committed review table has the templates' cases, in blocks the generator finds
    text = datasheet.REVIEW.read_text()
    cells = {case: "x" for case in templates}
    datasheet.replace_block(text, "review-run", lambda old: old, "rst", datasheet.REVIEW)
    datasheet.replace_block(text, "review-table", lambda old: datasheet.rewrite_review_table(old, cells, "review"),
                            "rst", datasheet.REVIEW, datasheet.COLUMN_NOTE)
    readme = datasheet.README.read_text()
    for key in datasheet.README_BLOCKS:
        datasheet.replace_block(readme, key, lambda old: old, "md", datasheet.README)


def test_a_leaf_row_and_the_derived_figures_are_quoted(tmp_path):
    run = fake_run(tmp_path)
    leaf = run.parent / "pairs"
    (leaf / "spec").mkdir(parents=True)
    (leaf / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n"
                                              "pairs_offset,\"ss_cold, sigma of 30 samples\",0.34883,mV,layout\n"
                                              "pairs_offset,\"tt, sigma of 30 samples\",0.3,mV,layout\n")
    (leaf / "report.json").write_text('{"checks": {"spec": {"items": [{"name": "pairs_offset", "status": "pass"}]}}}')
    corners, rows, _ = datasheet.read_rows(datasheet.LIMITS, datasheet.PROJECT)
    records = datasheet.read_values(run / "spec" / "values.csv")
    items = datasheet.report_items(datasheet.read_report(run / "report.json"))
    quotes = datasheet.Quotes(run, corners, rows, records, items)
    assert quotes.quote("pairs/pairs_offset") == "0.349 mV at ss_cold, sigma of 30 samples"
    assert quotes.quote("pairs/pairs_offset", "limit") == "0.5 mV"
    assert quotes.quote("offset_sigma", "runs") == "60"
    assert quotes.quote("gmt_flat", "outside") == "0 of 4"
    assert quotes.quote("ugf", "where") == "ff_hot_reshigh VDD-0.1 V"
    with pytest.raises(datasheet.DataError, match="no figure in the run"):
        quotes.quote("idd")
    with pytest.raises(datasheet.DataError, match="no such file"):
        quotes.quote("comparator/comparator_offset")
    with pytest.raises(datasheet.DataError, match="no row"):
        quotes.quote("no_such_row")


def test_where_reads_as_prose():
    trim = {"name": "trim_err", "at": {"temp": 27, "vdd": 1.8}}
    assert datasheet.plain_where(trim, "ss_cold_reslow temp=27 vdd=1.8 sample 14") == "ss_cold_reslow sample 14"
    assert datasheet.plain_where({"at": {"rng": [0, 1, 2]}}, "ff_hot_reshigh rng=0") == "ff_hot_reshigh 100 uA/V"
    assert datasheet.plain_where({}, "ss_cold cm=0.05, sigma of 30 samples") == "ss_cold 0.05 V, sigma of 30 samples"
    assert datasheet.plain_where({}, "tt cm=vdd/2") == "tt VDD/2"
    assert datasheet.plain_where({"reason": "logic: run once"}, "tt") == "one run (logic)"


def test_prose_figures_have_three_digits():
    assert datasheet.short(7.16839) == "7.17"
    assert datasheet.short(1006.725) == "1007"
    assert datasheet.short(0.00046851) == "0.000469"
    assert datasheet.short(0.0) == "0"
    assert datasheet.rst_name("run of `bash .ci/run`") == "run of ``bash .ci/run``"


# noise spectra

NOISE_CORNERS = ["tt", "ff_hot_reshigh"]
LF_LINES = ("review_r14_lf_noise,tt cm=vdd/2,10.9,uVrms,schematic\n"
            "review_r14_lf_noise,ff_hot_reshigh cm=0.05,17.8,uVrms,schematic\n")


def noise_copy(tmp_path):
    folder = tmp_path / "noise"
    shutil.copytree(CASES / "noise", folder)
    return folder


def test_a_noise_spectrum_is_read():
    frequency, density = datasheet.read_noise_table(CASES / "noise" / "tt_cm_vdd_2" / "noise.dat")
    assert len(frequency) == 19
    assert frequency[0] == pytest.approx(0.1) and frequency[-1] == pytest.approx(1e5)
    assert frequency[6] == pytest.approx(10) and density[6] == pytest.approx(1402.2838514)


def test_the_band_rms_is_exact_for_flicker_noise_and_close_for_white():
    frequency = 0.1 * 10 ** (np.arange(19) / 3)
    flicker = np.sqrt(1e6 / frequency)  # 1000 nV/rtHz at 1 Hz
    assert datasheet.band_rms(frequency, flicker) == pytest.approx(np.sqrt(1e6 * np.log(300)) * 1e-3, rel=1e-12)
    dense = 0.1 * 10 ** (np.arange(601) / 100)
    assert datasheet.band_rms(dense, np.full(601, 100.0)) == pytest.approx(0.1 * np.sqrt(149.5), rel=1e-4)
    with pytest.raises(ValueError, match="does not hold the band"):
        datasheet.band_rms(frequency[3:], flicker[3:])


def test_noise_spectra_are_read_per_corner_with_their_figures():
    noise = datasheet.read_noise(CASES / "noise", NOISE_CORNERS)
    assert list(noise) == NOISE_CORNERS
    assert noise["ff_hot_reshigh"]["figures"]["lf_uvrms"] == pytest.approx(12.90007, rel=1e-6)
    assert noise["tt"]["figures"]["vn10_nv"] == pytest.approx(1402.2838514)
    assert datasheet.cm_folder("tt", datasheet.NOISE_CM) == "tt_cm_vdd_2"


def test_a_run_without_noise_spectra_fails_loudly(tmp_path):
    with pytest.raises(datasheet.DataError, match="no noise bench"):
        datasheet.read_noise(tmp_path / "noise", NOISE_CORNERS)
    folder = noise_copy(tmp_path)
    (folder / "ff_hot_reshigh_cm_vdd_2" / "noise.dat").unlink()
    with pytest.raises(datasheet.DataError, match="no such file"):
        datasheet.read_noise(folder, NOISE_CORNERS)
    with pytest.raises(datasheet.DataError, match="ss_cold_reslow_cm_vdd_2/noise.dat: no such file"):
        datasheet.read_noise(CASES / "noise", ["tt", "ss_cold_reslow"])


@pytest.mark.parametrize("change, message", [
    (("frequency         density_nv", "frequency         vn_nv"), "header"),
    (("1.4022838514e+03", "1.40228385l4e+03"), "not 2 numbers"),
    (("1.4022838514e+03", "nan"), "not finite"),
    (("1.4022838514e+03", "-1.4022838514e+03"), "not positive"),
    (("2.1544346900e+01", "1.0000000000e+00"), "not positive and rising"),
])
def test_a_garbled_noise_spectrum_fails(tmp_path, change, message):
    folder = noise_copy(tmp_path)
    path = folder / "tt_cm_vdd_2" / "noise.dat"
    path.write_text(path.read_text().replace(*change, 1))
    with pytest.raises(datasheet.DataError, match=message):
        datasheet.read_noise(folder, NOISE_CORNERS)


def test_a_spectrum_short_of_the_band_fails(tmp_path):
    folder = noise_copy(tmp_path)
    path = folder / "tt_cm_vdd_2" / "noise.dat"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:1] + lines[4:]) + "\n")
    with pytest.raises(datasheet.DataError, match="does not hold the band"):
        datasheet.read_noise(folder, NOISE_CORNERS)


def test_a_log_that_disagrees_with_its_spectrum_fails(tmp_path):
    folder = noise_copy(tmp_path)
    log = folder / "tt_cm_vdd_2" / "run.log"
    log.write_text(log.read_text().replace("lf_uvrms = 1.0620759322e+01", "lf_uvrms = 1.1e+01"))
    with pytest.raises(datasheet.DataError, match="spectrum gives 10.62 uVrms"):
        datasheet.read_noise(folder, NOISE_CORNERS)
    log.write_text(log.read_text().replace("lf_uvrms = 1.1e+01\n", ""))
    with pytest.raises(datasheet.DataError, match="lf_uvrms printed 0 times"):
        datasheet.read_noise(folder, NOISE_CORNERS)


def test_the_noise_row_is_the_projects_and_runs_at_the_plots_common_mode():
    _, rows, _ = datasheet.read_rows(datasheet.LIMITS, datasheet.PROJECT)
    spec = datasheet.noise_spec(rows)
    assert spec["figure"] == "noise.lf_uvrms" and spec["max"] == 4 and spec["unit"] == "uVrms"
    moved = [dict(spec, at={"cm": ["0.05"]}) if spec["name"] == datasheet.NOISE_ROW else spec for spec in rows]
    with pytest.raises(datasheet.DataError, match="does not run at common mode vdd/2"):
        datasheet.noise_spec(moved)


def test_the_noise_plot_and_section_are_made_from_the_spectra():
    import matplotlib

    matplotlib.use("Agg")
    noise = datasheet.read_noise(CASES / "noise", NOISE_CORNERS)
    data = datasheet.plot_noise(noise, NOISE_CORNERS, 4, "test run")
    assert data.startswith(b"\x89PNG") and b"test run" in data
    assert len(data) < 100_000
    _, rows, _ = datasheet.read_rows(datasheet.LIMITS, datasheet.PROJECT)
    lines = datasheet.noise_lines({"name": "test run", "noise_spec": datasheet.noise_spec(rows), "noise": noise})
    text = "\n".join(lines)
    assert "(datasheet_noise.png)" in text
    assert "row review_r14_lf_noise of the design review holds its rms to at most 4 uVrms" in " ".join(text.split())
    assert "| ff_hot_reshigh | 1703 | 113.5 | 12.9 |" in text


def test_the_full_build_fails_without_the_noise_spectra(tmp_path, monkeypatch, capsys):
    run = fake_run(tmp_path)
    for reader in ("read_spread", "read_trim", "read_drift", "read_gm", "read_bode", "read_gmloop"):
        monkeypatch.setattr(datasheet, reader, lambda *arguments: {})
    out = tmp_path / "out"
    out.mkdir()
    arguments = ["--run", str(run), "--name", "test run", "--out", str(out), "--readme", str(tmp_path / "r.md"),
                 "--review", str(tmp_path / "r.rst")]
    assert datasheet.main(arguments) == 1
    assert "spec/noise: no such folder" in capsys.readouterr().err
    shutil.copytree(CASES / "noise", run / "spec" / "noise")
    assert datasheet.main(arguments) == 1
    assert "ss_cold_reslow_cm_vdd_2/noise.dat: no such file" in capsys.readouterr().err
    assert list(out.iterdir()) == []


def test_the_readme_results_show_the_in_band_noise(tmp_path):
    status, readme, _ = tables(tmp_path, fake_run(tmp_path, extra=LF_LINES))
    assert status == 0
    assert ("| input noise over 0.5 to 150 Hz at the common-mode ends (review_r14_lf_noise) | <= 4 uVrms | "
            "17.8 uVrms | ff_hot_reshigh 0.05 V | missed, pending |") in readme.read_text()


# gm-control loop margins by range code

GMLOOP_CMS = ["0.1", "vdd/2", "vdd-0.1"]


def gmloop_run(tmp_path, margins, codes=None):
    """A gmloop bench folder: margins is (corner, cm) -> (pm at 100, 150, 200 uA/V); codes (corner, cm) -> code."""
    folder = tmp_path / "gmloop"
    for (corner, cm), values in margins.items():
        path = folder / datasheet.cm_folder(corner, cm)
        path.mkdir(parents=True)
        lines = ["running trim_reading", f"trim_code = {(codes or {}).get((corner, cm), 8)}", "running gmloop"]
        for nominal, value in zip((100, 150, 200), values):
            lines += [f"crossover_{nominal}_khz = 150.000", f"pm_{nominal}_deg = {value:.4f}", f"pm_deg = {value:.4f}"]
        (path / "command.log").write_text("\n".join(lines) + "\n")
    return folder


MARGINS = {
    ("tt", "0.1"): (77.0, 80.4, 82.4),
    ("tt", "vdd/2"): (55.7, 59.8, 62.4),
    ("tt", "vdd-0.1"): (73.2, 73.1, 72.8),
    ("ff_hot", "0.1"): (53.0, 73.3, 76.5),
    ("ff_hot", "vdd/2"): (53.3, 49.8, 53.6),
    ("ff_hot", "vdd-0.1"): (49.9, 57.2, 60.8),
}


def test_gmloop_margins_are_read_per_code_with_their_least_common_mode(tmp_path):
    print("gmloop: least margin a range code over three common modes, two corners")
    found = datasheet.read_gmloop(gmloop_run(tmp_path, MARGINS), ("tt", "ff_hot"), GMLOOP_CMS)
    assert found["tt"]["code"] == 8
    assert found["tt"]["least"] == {100: (55.7, "vdd/2"), 150: (59.8, "vdd/2"), 200: (62.4, "vdd/2")}
    # the least falls at a different common mode for each code, first, middle and last
    assert found["ff_hot"]["least"] == {100: (49.9, "vdd-0.1"), 150: (49.8, "vdd/2"), 200: (53.6, "vdd/2")}


def test_gmloop_margins_take_the_least_in_either_order(tmp_path):
    flipped = {key: values for key, values in MARGINS.items() if key[0] == "tt"}
    flipped[("tt", "0.1")], flipped[("tt", "vdd/2")] = MARGINS[("tt", "vdd/2")], MARGINS[("tt", "0.1")]
    found = datasheet.read_gmloop(gmloop_run(tmp_path, flipped), ("tt",), GMLOOP_CMS)
    assert found["tt"]["least"][100] == (55.7, "0.1")


def test_a_missing_gmloop_log_or_figure_fails(tmp_path):
    folder = gmloop_run(tmp_path, MARGINS)
    with pytest.raises(datasheet.DataError, match="no gmloop bench"):
        datasheet.read_gmloop(tmp_path / "nothing", ("tt",), GMLOOP_CMS)
    log = folder / datasheet.cm_folder("ff_hot", "vdd/2") / "command.log"
    log.write_text(log.read_text().replace("pm_150_deg = 49.8000\n", ""))
    with pytest.raises(datasheet.DataError, match="pm_150_deg printed 0 times"):
        datasheet.read_gmloop(folder, ("tt", "ff_hot"), GMLOOP_CMS)
    log.unlink()
    with pytest.raises(datasheet.DataError, match="no such file"):
        datasheet.read_gmloop(folder, ("tt", "ff_hot"), GMLOOP_CMS)


def test_gmloop_codes_that_differ_over_common_mode_fail(tmp_path):
    folder = gmloop_run(tmp_path, MARGINS, codes={("ff_hot", "vdd-0.1"): 3})
    with pytest.raises(datasheet.DataError, match="codes 3, 8"):
        datasheet.read_gmloop(folder, ("tt", "ff_hot"), GMLOOP_CMS)
