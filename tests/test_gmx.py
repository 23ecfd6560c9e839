"""gm extractor tests"""

import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import gmx  # noqa: E402

HEADER = "cm cmdown vid in ip iout"

# the transient sweep against the small-signal run, at every point where a slope is on
METHOD_TOLERANCE = 0.001

# slope tolerance against the analytic pair
TOLERANCE = 0.005

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def spice_number(text):
    """A plain SPICE number with its suffix, or None for an expression."""
    match = re.fullmatch(r"([-+0-9.eE]+?)([fpnumk]?)", text.strip())
    if match is None:
        return None
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def deck_parameters(deck):
    parameters = {}
    for line in deck.read_text().splitlines():
        if line.lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line):
                if spice_number(value) is not None:
                    parameters[name] = spice_number(value)
    return parameters


def run_deck(deck, folder, written="gm.dat"):
    """Run one case in folder with ngspice -b; returns the path of the table it writes."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice not found on PATH; the gm cases need it")
    shutil.copy(deck, folder / deck.name)
    result = subprocess.run([ngspice, "-b", deck.name], cwd=folder, capture_output=True,
                            text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    output = folder / written
    assert output.is_file(), f"ngspice wrote no {written}:\n" + result.stdout + result.stderr
    return output


@pytest.fixture(scope="module")
def tanh_table(tmp_path_factory):
    return run_deck(CASES / "tanh_pair.sp", tmp_path_factory.mktemp("tanh_pair"))


@pytest.fixture(scope="module")
def tanh_small_signal_table(tmp_path_factory):
    return run_deck(CASES / "tanh_pair_ac.sp", tmp_path_factory.mktemp("tanh_pair_ac"), "gm_ac.dat")


@pytest.fixture(scope="module")
def tail_off_table(tmp_path_factory):
    return run_deck(CASES / "tail_off.sp", tmp_path_factory.mktemp("tail_off"))


def analytic(cm, deck):
    """gm_n and gm_p of the tanh pair at Vid = 0."""
    p = deck_parameters(deck)
    weight_n = 1.0 / (1.0 + np.exp(-(cm - p["cm_n"]) / p["cm_w"]))
    weight_p = 1.0 / (1.0 + np.exp((cm - p["cm_p"]) / p["cm_w"]))
    gm_n = p["in_tail"] / (2 * p["nn"] * p["ut"]) * weight_n
    gm_p = p["ip_tail"] / (2 * p["np"] * p["ut"]) * weight_p
    return gm_n, gm_p


def slope_errors(table, deck, points):
    """Largest relative error of gm_n and gm_p at the given cm, where each side is on."""
    cm, gm_n, gm_p, _ = gmx.transconductances(table)
    expected_n, expected_p = analytic(cm, deck)
    errors = []
    for point in points:
        index = int(np.argmin(np.abs(cm - point)))
        assert abs(cm[index] - point) < 1e-9, f"cm = {point} not in the sweep"
        for got, expected in ((gm_n[index], expected_n[index]), (gm_p[index], expected_p[index])):
            if expected > 0.02 * max(expected_n[index], expected_p[index]):
                errors.append(abs(got / expected - 1.0))
    return max(errors)


def write_table(path, columns, header=HEADER):
    names = header.split()
    lines = [" " + " ".join(f"{name:<15}" for name in names)]
    for row in zip(*(columns[name] for name in names)):
        lines.append("".join(f"{value: .8e} " for value in row))
    path.write_text("\n".join(lines) + "\n")
    return path


def synthetic(cm, gm_n, gm_p, vid=0.5, share=1.0):
    """Table whose slopes are gm_n and gm_p exactly, P column in the probe sign."""
    cm = np.asarray(cm, dtype=float)
    gm_n = np.asarray(gm_n, dtype=float)
    gm_p = np.asarray(gm_p, dtype=float)
    return {
        "cm": cm,
        "cmdown": cm.copy(),
        "vid": np.full_like(cm, vid),
        "in": gm_n * vid,
        "ip": -gm_p * vid,
        "iout": share * (gm_n + gm_p) * vid,
    }


# --- ngspice cases ---

SLOPE_POINTS = (0.3, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2, 1.5)


def test_wrdata_header_and_rows(tanh_table):
    lines = tanh_table.read_text().splitlines()
    assert lines[0].split() == HEADER.split()
    assert len(lines) == 92
    assert all(len(line.split()) == 6 for line in lines[1:])


def test_sweep_matches_small_signal(tanh_table, tanh_small_signal_table):
    table = gmx.read_table(tanh_table)
    reference = np.loadtxt(tanh_small_signal_table, skiprows=1)
    assert np.array_equal(table["cm"], reference[:, 0])
    got = {"in": table["in"] / table["vid"], "ip": table["ip"] / table["vid"],
           "iout": table["iout"] / table["vid"]}
    expected = {"in": reference[:, 2] / reference[:, 1], "ip": reference[:, 3] / reference[:, 1],
                "iout": reference[:, 4] / reference[:, 1]}
    for name in got:
        on = np.abs(expected[name]) > 0.01 * np.max(np.abs(expected[name]))
        assert np.count_nonzero(on) > 30
        assert np.max(np.abs(got[name][on] / expected[name][on] - 1)) < METHOD_TOLERANCE, name


def test_halved_sweep_difference_is_detected(tanh_table, tanh_small_signal_table):
    table = gmx.read_table(tanh_table)
    reference = np.loadtxt(tanh_small_signal_table, skiprows=1)
    halved = table["in"] / (2 * table["vid"])
    expected = reference[:, 2] / reference[:, 1]
    on = expected > 0.01 * np.max(expected)
    assert np.min(np.abs(halved[on] / expected[on] - 1)) > 0.4


def test_tanh_pair_slopes_match(tanh_table):
    table = gmx.read_table(tanh_table)
    assert slope_errors(table, CASES / "tanh_pair.sp", SLOPE_POINTS) < TOLERANCE


def test_doubled_slope_is_detected(tanh_table):
    for name in ("in", "ip"):
        table = gmx.read_table(tanh_table)
        table[name] = 2 * table[name]
        assert slope_errors(table, CASES / "tanh_pair.sp", SLOPE_POINTS) > 0.5


def test_tanh_pair_overlap_matches_analytic(tanh_table):
    cm, gm_n, gm_p, gmt = gmx.transconductances(gmx.read_table(tanh_table))
    fine = np.linspace(0.0, 1.8, 180001)
    expected_n, expected_p = analytic(fine, CASES / "tanh_pair.sp")
    both = (expected_n >= 0.1 * (expected_n + expected_p)) & (expected_p >= 0.1 * (expected_n + expected_p))
    expected_mv = (fine[both][-1] - fine[both][0]) * 1000.0
    assert expected_mv > 300
    assert gmx.overlap_mv(cm, gm_n, gm_p, gmt) == pytest.approx(expected_mv, abs=2.0)


def test_tail_off_gives_no_overlap(tail_off_table):
    cm, gm_n, gm_p, gmt = gmx.transconductances(gmx.read_table(tail_off_table))
    assert np.all(gm_p == 0)
    assert gmx.overlap_mv(cm, gm_n, gm_p, gmt) == 0.0


def test_command_line(tanh_table):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "gmx.py"), str(tanh_table),
                             "--vdd", "1.8"], capture_output=True, text=True, timeout=30)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert list(figures) == ["dev_pct", "overlap_mv", "gmt_mean_us", "gmt_min_us", "gmt_max_us",
                             "gout_min_us", "gout_max_us", "loss_pct"]
    assert float(figures["loss_pct"]) == pytest.approx(3.0, abs=1e-3)
    cm, _, _, gmt = gmx.transconductances(gmx.read_table(tanh_table))
    inside = (cm >= 0.05 - 1e-9) & (cm <= 1.75 + 1e-9)
    assert float(figures["gmt_mean_us"]) == pytest.approx(gmt[inside].mean() * 1e6, rel=1e-5)
    assert float(figures["gmt_min_us"]) == pytest.approx(gmt[inside].min() * 1e6, rel=1e-5)
    assert float(figures["gmt_max_us"]) == pytest.approx(gmt[inside].max() * 1e6, rel=1e-5)


def test_command_line_error(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "gmx.py"),
                             str(tmp_path / "gm.dat"), "--vdd", "1.8"],
                            capture_output=True, text=True, timeout=30)
    assert result.returncode != 0
    assert "no such file" in result.stderr
    assert result.stdout == ""


# --- sign ---

def test_reversed_p_probe_raises(tanh_table):
    table = gmx.read_table(tanh_table)
    table["ip"] = -table["ip"]
    with pytest.raises(ValueError, match="gm_p"):
        gmx.transconductances(table)


def test_reversed_n_probe_raises(tanh_table):
    table = gmx.read_table(tanh_table)
    table["in"] = -table["in"]
    with pytest.raises(ValueError, match="gm_n"):
        gmx.transconductances(table)


def test_reversed_servo_raises(tanh_table):
    table = gmx.read_table(tanh_table)
    table["iout"] = -table["iout"]
    cm, _, _, gmt = gmx.transconductances(table)
    with pytest.raises(ValueError, match="wrong sign"):
        gmx.loss_pct(cm, gmx.output_gm(table), gmt, 0.05, 1.75)


# --- output transconductance ---

def test_fold_share_of_the_tanh_case(tanh_table):
    table = gmx.read_table(tanh_table)
    cm, _, _, gmt = gmx.transconductances(table)
    gout = gmx.output_gm(table)
    assert np.allclose(gout / gmt, 0.97, rtol=1e-6)
    assert gmx.loss_pct(cm, gout, gmt, 0.05, 1.75) == pytest.approx(3.0, abs=1e-4)


def test_loss_takes_worst_in_both_orders():
    gmt = np.array([100, 100, 100, 100, 100, 100]) * 1e-6
    low_first = np.array([50, 96, 99, 101, 99, 50]) * 1e-6
    high_first = np.array([50, 103, 99, 98, 99, 50]) * 1e-6
    assert gmx.loss_pct(CM6, low_first, gmt, 0.1, 0.4) == pytest.approx(4.0, rel=1e-9)
    assert gmx.loss_pct(CM6, high_first, gmt, 0.1, 0.4) == pytest.approx(3.0, rel=1e-9)


def test_loss_of_a_halved_output_is_fifty_percent():
    table = synthetic([0.1, 0.2, 0.3], [1e-4] * 3, [1e-4] * 3, share=0.5)
    cm, _, _, gmt = gmx.transconductances(table)
    assert gmx.loss_pct(cm, gmx.output_gm(table), gmt, 0.1, 0.3) == pytest.approx(50.0, rel=1e-9)


def test_small_negative_noise_is_clipped():
    table = synthetic([0.0, 0.1, 0.2, 0.3], [100e-6, 100e-6, 100e-6, 100e-6],
                      [-0.5e-6, 0.0, 0.0, -0.9e-6])
    report = {}
    _, _, gm_p, gmt = gmx.transconductances(table, report)
    assert report == {"clipped_n": 0, "clipped_p": 2}
    assert np.all(gm_p == 0)
    assert np.allclose(gmt, 100e-6, rtol=1e-7)


def test_negative_beyond_one_percent_raises():
    table = synthetic([0.0, 0.1, 0.2, 0.3], [100e-6] * 4, [0.0, -1.1e-6, 0.0, 0.0])
    with pytest.raises(ValueError, match="gm_p"):
        gmx.transconductances(table)


# --- figures on small tables ---

CM6 = np.array([0.0, 0.1, 0.2, 0.3, 0.4, 0.5])


def test_deviation_worst_first():
    # window 0.1..0.4: 130 100 110 100, mean 110, worst 20/110
    gmt = np.array([500, 130, 100, 110, 100, 900]) * 1e-6
    assert gmx.deviation_pct(CM6, gmt, 0.1, 0.4) == pytest.approx(100 * 20 / 110, rel=1e-9)
    assert gmx.mean_gmt(CM6, gmt, 0.1, 0.4) == pytest.approx(110e-6, rel=1e-9)


def test_deviation_worst_last():
    # window 0.1..0.4: 100 110 100 70, mean 95, worst 25/95
    gmt = np.array([900, 100, 110, 100, 70, 500]) * 1e-6
    assert gmx.deviation_pct(CM6, gmt, 0.1, 0.4) == pytest.approx(100 * 25 / 95, rel=1e-9)
    assert gmx.mean_gmt(CM6, gmt, 0.1, 0.4) == pytest.approx(95e-6, rel=1e-9)


def test_deviation_needs_three_points():
    with pytest.raises(ValueError, match="at least 3"):
        gmx.deviation_pct(CM6, np.ones(6), 0.1, 0.2)
    with pytest.raises(ValueError, match="at least 3"):
        gmx.mean_gmt(CM6, np.ones(6), 0.35, 0.5)


def test_overlap_interpolates_edges():
    # N edge at 0.1 + 5/15 of a step, P edge at 0.3 + 10/15 of a step
    gm_n = np.array([0, 5, 20, 80, 95, 100]) * 1e-6
    gm_p = np.array([100, 95, 80, 20, 5, 0]) * 1e-6
    got = gmx.overlap_mv(CM6, gm_n, gm_p, gm_n + gm_p)
    assert got == pytest.approx(1000 * ((0.3 + 0.1 * 10 / 15) - (0.1 + 0.1 * 5 / 15)), rel=1e-9)
    assert gmx.overlap_mv(CM6, gm_n, gm_p, gm_n + gm_p, share=0.5) == pytest.approx(0.0, abs=1e-9)


def test_overlap_takes_widest_interval():
    # N dips to zero at 0.2 and P ends at 0.6: pieces 0..0.18889 and 0.21111..0.58889
    cm = np.array([0.0, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6])
    gm_n = np.array([50, 50, 0, 50, 50, 50, 50]) * 1e-6
    gm_p = np.array([50, 50, 50, 50, 50, 50, 0]) * 1e-6
    got = gmx.overlap_mv(cm, gm_n, gm_p, gm_n + gm_p)
    assert got == pytest.approx(1000 * ((0.5 + 0.1 * 40 / 45) - (0.2 + 0.1 * 5 / 45)), rel=1e-9)


def test_overlap_zero_when_one_pair_is_off():
    gm_n = np.array([1, 10, 50, 100, 100, 100]) * 1e-6
    assert gmx.overlap_mv(CM6, gm_n, np.zeros(6), gm_n) == 0.0


# --- reader ---

def test_reader_finds_columns_by_name(tmp_path):
    header = "cm ip extra iout cmdown cm in vid"
    columns = synthetic([0.1, 0.2, 0.3], [1e-4, 2e-4, 3e-4], [3e-4, 2e-4, 1e-4])
    columns["extra"] = np.array([7.0, 8.0, 9.0])
    table = gmx.read_table(write_table(tmp_path / "gm.dat", columns, header))
    for name in HEADER.split():
        assert np.allclose(table[name], columns[name], rtol=1e-8, atol=0)
    _, gm_n, gm_p, _ = gmx.transconductances(table)
    assert np.allclose(gm_n, [1e-4, 2e-4, 3e-4], rtol=1e-7)
    assert np.allclose(gm_p, [3e-4, 2e-4, 1e-4], rtol=1e-7)


def good_text():
    columns = synthetic([0.1, 0.2, 0.3, 0.4], [1e-4] * 4, [1e-4] * 4)
    lines = [HEADER]
    for row in zip(*(columns[name] for name in HEADER.split())):
        lines.append(" ".join(f"{value: .8e}" for value in row))
    return lines


def replace_field(lines, row, column, text):
    fields = lines[row].split()
    fields[column] = text
    lines[row] = " ".join(fields)
    return lines


BROKEN = {
    "missing column": (lambda lines: [line.rsplit(" ", 1)[0] for line in lines], "missing column"),
    "garbled number": (lambda lines: replace_field(lines, 2, 3, "1.2.3e-9"), "unparsable"),
    "short row": (lambda lines: lines[:2] + [lines[2].rsplit(" ", 1)[0]] + lines[3:], "fields"),
    "long row": (lambda lines: lines[:2] + [lines[2] + " 1.0"] + lines[3:], "fields"),
    "non-finite": (lambda lines: replace_field(lines, 3, 4, "nan"), "non-finite"),
    "infinite": (lambda lines: replace_field(lines, 3, 4, "-inf"), "non-finite"),
    "two rows": (lambda lines: lines[:3], "at least 3"),
    "cm repeated": (lambda lines: replace_field(lines, 3, 0, lines[2].split()[0]), "strictly increasing"),
    "cm falling": (lambda lines: lines[:1] + lines[1:][::-1], "strictly increasing"),
    "zero vid": (lambda lines: replace_field(lines, 2, 2, "0.0"), "vid is zero"),
    "passes out of step": (lambda lines: replace_field(lines, 2, 1, "0.21"), "out of step"),
    "no header": (lambda lines: lines[1:], "header"),
    "repeated cm differs": (lambda lines: [lines[0] + " cm"] + [line + f" {i}" for i, line in enumerate(lines[1:])],
                            "appears twice"),
}


@pytest.mark.parametrize("fault", sorted(BROKEN))
def test_reader_rejects(tmp_path, fault):
    change, message = BROKEN[fault]
    path = tmp_path / "gm.dat"
    path.write_text("\n".join(change(good_text())) + "\n")
    with pytest.raises(ValueError, match=message):
        gmx.read_table(path)


def test_reader_accepts_good_text(tmp_path):
    path = tmp_path / "gm.dat"
    path.write_text("\n".join(good_text()) + "\n")
    assert len(gmx.read_table(path)["cm"]) == 4


def test_reader_rejects_missing_file(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        gmx.read_table(tmp_path / "gm.dat")


def test_reader_rejects_empty_file(tmp_path):
    path = tmp_path / "gm.dat"
    path.write_text("\n")
    with pytest.raises(ValueError, match="empty"):
        gmx.read_table(path)


def test_analytic_slope_is_weak_inversion_value():
    # 10 uA over 2 * 1.3 * 25.852 mV
    gm_n, _ = analytic(np.array([1.8]), CASES / "tanh_pair.sp")
    assert gm_n[0] == pytest.approx(10e-6 / (2 * 1.3 * 0.025852) / (1 + math.exp(-1.1 / 0.04)), rel=1e-12)
