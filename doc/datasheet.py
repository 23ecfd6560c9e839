"""bulrail datasheet"""

import argparse
import csv
import io
import json
import math
import re
import sys
import textwrap
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import gmx  # noqa: E402

LIMITS = ROOT / "signoff" / "bulrail.limits.toml"
PROJECT = ROOT / "signoff" / "bulrail.toml"
PENDING = ROOT / "signoff" / "pending"
README = ROOT / "README.md"
TARGET = ROOT / "benches" / "test_target.toml"
PENDING_PREFIX = "bulrail:spec:"

FIGURES = ROOT / "doc" / "design_review_figures.toml"
REVIEW = ROOT / "doc" / "design_review.rst"

TYPICAL = "tt"
EXTREMES = ("ss_cold_reslow", "ff_hot_reshigh")
RANGE_CODES = {0: 100, 1: 150, 2: 200}
FLAT_ROW = "gmt_flat"  # the gm plot's limit lines
TRIM_ROW = "trim_err"  # the trim plot's
DRIFT_ROW = "review_r5_trimmed_drift"
SETTLING_ROW = "review_r12_settling"  # the settling plot's
BODE_ROW = "ugf"  # its common modes are the Bode plot's
BODE_RANGE = 1  # 150 uA/V, the ugf row's range code
BODE_COLUMNS = ["frequency", "loop_db", "loop_deg"]
GMLOOP_ROW = "gm_loop_pm"  # its common modes are the gm-loop table's
GMLOOP_KEYS = ("trim_code",) + tuple(f"pm_{nominal}_deg" for nominal in RANGE_CODES.values())
NOISE_ROW = "review_r14_lf_noise"  # its band's rms is the noise plot's
NOISE_CM = "vdd/2"  # the noise plot's common mode, one of that row's
NOISE_COLUMNS = ["frequency", "density_nv"]
NOISE_BAND_HZ = (0.5, 150.0)  # the noise bench's lf_uvrms band
NOISE_KEYS = ("vn_nv", "vn10_nv", "lf_uvrms")
NOISE_TOLERANCE = 0.005  # band rms of the spectrum file against the printed lf_uvrms

SPREAD_COLUMNS = ["cm_v", "ugf_mhz", "pm_deg", "bw_mhz", "settle_ns"]
SPREAD_CMS = ("0.1", "0.3", "vdd/2", "vdd-0.3", "vdd-0.1")  # the spread bench's rows, in order
SPREAD_KEYS = ("trim_code", "ugf_spread_pct", "bw_spread_pct", "settle_ns")
CM_TOLERANCE_V = 1e-3
IBIAS_UA = (8, 10, 12)  # the recovery_bias bench's IBIAS values, the documented range's ends and typical
LEAVES = ("pairs", "comparator", "rref")  # drawn leaves, each signed off by signoff/<leaf>.toml beside the run

VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
TRIM_KEYS = ("untrimmed_pct", "trim_code", "trimmed_100_pct", "trimmed_150_pct", "trimmed_200_pct")
DRIFT_KEYS = tuple(f"drift_{end}c_{nominal}_pct" for end in ("m20", "p85") for nominal in RANGE_CODES.values())
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
SAMPLE_FOLDER = re.compile(r"^(?P<corner>\w+?)_temp_(?P<temp>-?[0-9.]+)_vdd_(?P<vdd>[0-9.]+)_sample_(?P<sample>[0-9]+)$")

# netlist column of values.csv, as the datasheet names it
SOURCES = {"schematic": "schematic", "extracted": "extracted", "layout": "extracted", "configured": "logic"}

# short names of the rows; a row missing here is shown by its own description
TITLES = {
    "gmt_flat": "gmT flatness over 0.05 V to VDD-0.05 V, each range code",
    "trim_err": "mean gmT error after the one trim, 20 samples a corner",
    "ugf": "follower unity-gain frequency, 150 uA/V",
    "pm": "follower phase margin, every range code",
    "gm_loop_pm": "gm-control loop phase margin, every range code",
    "offset_sigma": "input offset sigma, untrimmed, 30 samples",
    "idd": "supply current, 150 uA/V",
    "overlap": "common-mode overlap of the two pairs",
    "gm_out": "output-pair transconductance",
    "job": "whole circuit tracking error as a follower",
    "job_typical": "the same at tt alone",
    "startup": "start-up time",
    "model_agree": "gmT model against the transistors, 150 uA/V",
    "decoder_bench": "decoder bench failures, 64 codes",
    "decoder_reset": "decoder unknown outputs after power-up",
    "flow_violations": "decoder flow routing and DRC violations",
    "flow_setup": "decoder setup slack, 5 % derate",
    "flow_hold": "decoder hold slack, 5 % derate",
    "aol": "open-loop gain into 50 kOhm",
    "noise": "input noise at 10 kHz",
    "review_r1_trimmed_flatness": "gmT flatness of every sample after its trim",
    "review_r2_fold_loss": "gmT lost in the fold",
    "review_r11_reading_spread": "test-mode reading over gmT against the tester's ratio",
    "review_r5_trimmed_drift": "trimmed gmT drift, -20 C and 85 C",
    "review_f1_dynamic_bias": "dynamic bias current against Ib",
    "review_f6_replica_tails": "converter replica tails over Vdsat",
    "review_f7_pairs": "lone input pair over Vdsat",
    "review_f7_cascodes": "fold cascodes over Vdsat",
    "review_f7_cascode_current": "fold cascode current at the ends",
    "review_f8_second_stage": "second-stage gain at OUT 0.1 V and VDD-0.1 V",
    "review_r8_settling": "0.1 % settling of a 10 mV step",
    "review_r12_settling": "0.1 % settling of a 10 mV step at five common modes",
    "review_r10_ugf_spread": "follower UGF over five common modes against its mean",
    "review_r10_bw_spread": "closed-loop bandwidth over five common modes against its mean",
    "review_r13_idd_off": "supply current without IBIAS",
    "review_r13_out_leak": "current into OUT without IBIAS, OUT at 0.1 V and VDD-0.1 V",
    "review_r13_late_bias_us": "settling with IBIAS 50 us after the supply",
    "review_r13_detector": "IBIAS low end over the detector's trip level",
    "review_r8_slew_up": "rising slew rate",
    "review_r8_slew_down": "falling slew rate",
    "review_r6_noise": "input noise at 10 kHz at the common-mode ends",
    "review_r14_lf_noise": "input noise over 0.5 to 150 Hz at the common-mode ends",
    "review_l2_ring": "OUT's peak-to-peak after a full-range step and a forced swing",
    "review_l2_ring_ibias": "OUT's peak-to-peak after a full-range step, IBIAS 8 to 12 uA, every range code",
    "review_r9_start_state": "tail current after start-up against its operating point",
    "review_r9_start_out": "OUT after start-up against its operating point",
    "review_r9_comparator": "comparator headroom",
}


class DataError(Exception):
    """A file of the run is missing or cannot be read."""


# --- reading the run ---

def read_values(path):
    """values.csv as a list of records: row, corner, where, value, unit, netlist."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: no such file (is the run complete?)")
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines:
        raise DataError(f"{path}: empty file")
    if lines[0] != VALUE_COLUMNS:
        raise DataError(f"{path}: header is {','.join(lines[0])}, not {','.join(VALUE_COLUMNS)}")

    # parse every figure
    records = []
    for number, fields in enumerate(lines[1:], start=2):
        if not fields:
            continue
        if len(fields) != len(VALUE_COLUMNS):
            raise DataError(f"{path}:{number}: {len(fields)} fields, the header has {len(VALUE_COLUMNS)}")
        row, where, text, unit, netlist = (field.strip() for field in fields)
        if not row or not where or not netlist:
            raise DataError(f"{path}:{number}: empty row, where or netlist")
        try:
            value = float(text)
        except ValueError:
            raise DataError(f"{path}:{number}: value {text!r} is not a number") from None
        if not math.isfinite(value):
            raise DataError(f"{path}:{number}: value {text!r} is not finite")
        corner = where.split()[0].rstrip(",")
        records.append({"row": row, "corner": corner, "where": where, "value": value,
                        "unit": unit, "netlist": netlist})
    if not records:
        raise DataError(f"{path}: no figures")
    return records


def read_figures(path):
    """Every "name = number" line of a bench log, as name -> list of values."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: no such file")
    figures = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise DataError(f"{path}:{number}: {match.group(1)} = {match.group(2)!r} is not a number") from None
        if not math.isfinite(value):
            raise DataError(f"{path}:{number}: {match.group(1)} is not finite")
        figures.setdefault(match.group(1), []).append(value)
    return figures


def single_figures(path, keys):
    """The named figures of a log, each printed exactly once."""
    figures = read_figures(path)
    chosen = {}
    for key in keys:
        values = figures.get(key, [])
        if len(values) != 1:
            raise DataError(f"{path}: {key} printed {len(values)} times, once expected")
        chosen[key] = values[0]
    return chosen


def read_ring_by_ibias(folder):
    """The recovery_bias bench's worst peak-to-peak over the range codes at each IBIAS: corner -> {uA: mV}."""
    folder = Path(folder)
    corners = sorted(path.name for path in folder.iterdir() if path.is_dir()) if folder.is_dir() else []
    if not corners:
        raise DataError(f"{folder}: no recovery_bias run")
    keys = {ibias: f"ring_{ibias}ua_mv" for ibias in IBIAS_UA}
    rings = {}
    for corner in corners:
        figures = single_figures(folder / corner / "command.log", tuple(keys.values()))
        rings[corner] = {ibias: figures[key] for ibias, key in keys.items()}
    return rings


def ring_by_ibias_text(rings):
    """The recovery_bias figures as the README's pin table, the datasheet and the review quote them."""
    parts = []
    for corner, values in rings.items():
        figures = join_words(short(values[ibias]) for ibias in IBIAS_UA)
        currents = join_words(str(ibias) for ibias in IBIAS_UA)
        parts.append(f"{figures} mV at {currents} uA ({corner})")
    return "; ".join(parts)


def read_trim(folder, corners, samples):
    """The trim bench's per-sample logs: corner -> list of samples, each complete."""
    folder = Path(folder)
    if not folder.is_dir():
        raise DataError(f"{folder}: no such folder (no trim bench in this run)")

    # read each sample folder
    found = {corner: {} for corner in corners}
    for sample_folder in sorted(folder.iterdir()):
        match = SAMPLE_FOLDER.match(sample_folder.name)
        if not sample_folder.is_dir() or not match:
            continue
        corner = match.group("corner")
        if corner not in found:
            raise DataError(f"{sample_folder}: corner {corner} is not a corner of the specification")
        figures = single_figures(sample_folder / "command.log", TRIM_KEYS)
        code = figures["trim_code"]
        if code != int(code) or not 0 <= code <= 15:
            raise DataError(f"{sample_folder}: trim_code {code:g} is not a code from 0 to 15")
        found[corner][int(match.group("sample"))] = {
            "sample": int(match.group("sample")),
            "untrimmed": figures["untrimmed_pct"],
            "code": int(code),
            "trimmed": {nominal: figures[f"trimmed_{nominal}_pct"] for nominal in RANGE_CODES.values()},
        }

    # every corner must hold every sample
    for corner, by_sample in found.items():
        missing = sorted(set(range(1, samples + 1)) - set(by_sample))
        if missing:
            raise DataError(f"{folder}: corner {corner} lacks sample(s) {', '.join(map(str, missing))}")
    return {corner: [by_sample[index] for index in sorted(by_sample)] for corner, by_sample in found.items()}


def read_drift(folder, corners):
    """The drift bench's figures: corner -> trim code and error at each end and range code."""
    drift = {}
    for corner in corners:
        log = Path(folder) / corner / "command.log"
        figures = single_figures(log, ("trim_code",) + DRIFT_KEYS)
        drift[corner] = figures
    return drift


def read_gmloop(folder, corners, common_modes):
    """The gmloop bench at every corner and common mode: corner -> {"code": trim code, "least": {nominal:
    (least phase margin over the common modes, its common mode)}}."""
    folder = Path(folder)
    if not folder.is_dir():
        raise DataError(f"{folder}: no such folder (no gmloop bench in this run)")
    found = {}
    for corner in corners:
        codes = set()
        least = {}
        for cm in common_modes:
            figures = single_figures(folder / cm_folder(corner, cm) / "command.log", GMLOOP_KEYS)
            codes.add(figures["trim_code"])
            for nominal in RANGE_CODES.values():
                margin = figures[f"pm_{nominal}_deg"]
                if nominal not in least or margin < least[nominal][0]:
                    least[nominal] = (margin, cm)
        if len(codes) != 1:
            listed = ", ".join(f"{code:g}" for code in sorted(codes))
            raise DataError(f"{folder}: corner {corner} was trimmed to codes {listed} at its common modes; one "
                            "code a corner expected")
        found[corner] = {"code": int(codes.pop()), "least": least}
    return found


def read_budget(folder, corners):
    """budget_* figures of the model bench: corner -> {name: value}; None without a model bench."""
    folder = Path(folder)
    if not folder.is_dir():
        return None
    budget = {}
    for corner in corners:
        figures = read_figures(folder / corner / "command.log")
        chosen = {name: values[-1] for name, values in figures.items() if name.startswith("budget_")}
        if chosen:
            budget[corner] = chosen
    return budget


def read_gm(folder, corner, rng):
    """(cm, gmT in uA/V) of the gm bench at one corner and range code."""
    path = Path(folder) / f"{corner}_rng_{rng}" / "gm.dat"
    try:
        cm, _, _, gmt = gmx.transconductances(gmx.read_table(path))
    except ValueError as error:
        raise DataError(str(error)) from None
    return cm, gmt * 1e6


def cm_folder(corner, cm):
    """The run folder that signoff gives a bench at one corner and common mode: tt_cm_vdd_2 for vdd/2."""
    return f"{corner}_cm_{cm.replace('/', '_')}"


def read_sweep(path, columns, missing):
    """A table over frequency with the header columns: one array a column, frequencies positive and rising."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: no such file ({missing})")
    lines = path.read_text().splitlines()
    header = lines[0].split() if lines else []
    if header != columns:
        raise DataError(f"{path}: header is {' '.join(header) or 'empty'}, not {' '.join(columns)}")

    # parse every point
    points = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(columns):
            raise DataError(f"{path}:{number}: {len(fields)} fields, the header has {len(columns)}")
        try:
            point = [float(field) for field in fields]
        except ValueError:
            raise DataError(f"{path}:{number}: {line.strip()!r} is not {len(columns)} numbers") from None
        if not all(math.isfinite(value) for value in point):
            raise DataError(f"{path}:{number}: {line.strip()!r} is not finite")
        points.append(point)
    if len(points) < 2:
        raise DataError(f"{path}: {len(points)} points, at least 2 expected")
    table = np.array(points).T
    if table[0][0] <= 0 or np.any(np.diff(table[0]) <= 0):
        raise DataError(f"{path}: frequencies are not positive and rising")
    return tuple(table)


def read_bode_table(path):
    """A loop-gain table of the follower bench: (frequency in Hz, gain in dB, phase in deg)."""
    return read_sweep(path, BODE_COLUMNS, "the follower bench of this run kept no loop-gain table")


def read_bode(folder, corners, common_modes):
    """The follower's loop gain at 150 uA/V: (corner, cm) -> (frequency, dB, deg), every table present."""
    folder = Path(folder)
    if not folder.is_dir():
        raise DataError(f"{folder}: no such folder (no follower bench in this run)")
    return {(corner, cm): read_bode_table(folder / cm_folder(corner, cm) / f"follower{BODE_RANGE}.dat")
            for corner in corners for cm in common_modes}


def bode_corners(folder):
    """tt, and each crossed corner of which the follower folder holds a run."""
    held = [corner for corner in EXTREMES if list(Path(folder).glob(cm_folder(corner, "*")))]
    return (TYPICAL,) + tuple(held)


def band_rms(frequency, density, band=NOISE_BAND_HZ):
    """rms in uV of a density in nV/rtHz over a band, as the noise bench takes it: trapezoids over ln f of S f,
    the band edges interpolated between their neighbours."""
    x, y = np.log(frequency), (np.asarray(density) * 1e-3) ** 2 * frequency
    low, high = np.log(band)
    if low < x[0] or high > x[-1]:
        raise ValueError(f"the spectrum from {frequency[0]:g} to {frequency[-1]:g} Hz does not hold the band "
                         f"{band[0]:g} to {band[1]:g} Hz")
    inside = (x > low) & (x < high)
    xs = np.concatenate(([low], x[inside], [high]))
    ys = np.concatenate(([np.interp(low, x, y)], y[inside], [np.interp(high, x, y)]))
    return float(np.sqrt(np.sum((ys[1:] + ys[:-1]) * np.diff(xs)) / 2))


def read_noise_table(path):
    """A spectrum of the noise bench: (frequency in Hz, input noise density in nV/rtHz)."""
    frequency, density = read_sweep(path, NOISE_COLUMNS, "the noise bench of this run wrote no spectrum here")
    if np.any(density <= 0):
        raise DataError(f"{path}: a density is not positive")
    return frequency, density


def read_noise(folder, corners, cm=NOISE_CM):
    """The noise bench's spectrum and figures at one common mode: corner -> {"frequency", "density", "figures"},
    every spectrum present and agreeing with the lf_uvrms that its run printed."""
    folder = Path(folder)
    if not folder.is_dir():
        raise DataError(f"{folder}: no such folder: this run has no noise bench, whose spectra the datasheet's "
                        "noise plot needs")
    noise = {}
    for corner in corners:
        run = folder / cm_folder(corner, cm)
        frequency, density = read_noise_table(run / "noise.dat")
        figures = single_figures(run / "run.log", NOISE_KEYS)
        try:
            rms = band_rms(frequency, density)
        except ValueError as error:
            raise DataError(f"{run / 'noise.dat'}: {error}") from None
        if abs(rms / figures["lf_uvrms"] - 1) > NOISE_TOLERANCE:
            raise DataError(f"{run}: run.log prints lf_uvrms = {figures['lf_uvrms']:g}, its spectrum gives "
                            f"{rms:.4g} uVrms over {NOISE_BAND_HZ[0]:g} to {NOISE_BAND_HZ[1]:g} Hz")
        noise[corner] = {"frequency": frequency, "density": density, "figures": figures}
    return noise


def noise_spec(rows):
    """The noise row, which must hold the plot's common mode and a max."""
    spec = row_spec(rows, NOISE_ROW, "max")
    if NOISE_CM not in [str(cm) for cm in spec.get("at", {}).get("cm", [])]:
        raise DataError(f"{shown(PROJECT)}: row {NOISE_ROW} does not run at common mode {NOISE_CM}, the noise "
                        "plot's")
    return spec


def cm_volts(cm, vdd):
    """A common mode of a row's at, in volts at one supply: vdd/2, vdd-0.1, 0.3."""
    text = cm.replace(" ", "")
    if text == "vdd/2":
        return vdd / 2
    if text.startswith("vdd-"):
        return vdd - float(text[4:])
    return float(text)


def read_spread_table(path, vdd):
    """A spread bench table at one corner: five rows of cm_v, ugf_mhz, pm_deg, bw_mhz, settle_ns."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: no such file (the spread bench of this run kept no table at this corner)")
    lines = path.read_text().splitlines()
    header = lines[0].split() if lines else []
    if header != SPREAD_COLUMNS:
        raise DataError(f"{path}: header is {' '.join(header) or 'empty'}, not {' '.join(SPREAD_COLUMNS)}")

    # parse every row
    points = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(SPREAD_COLUMNS):
            raise DataError(f"{path}:{number}: {len(fields)} fields, the header has {len(SPREAD_COLUMNS)}")
        try:
            point = [float(field) for field in fields]
        except ValueError:
            raise DataError(f"{path}:{number}: {line.strip()!r} is not {len(SPREAD_COLUMNS)} numbers") from None
        if not all(math.isfinite(value) for value in point):
            raise DataError(f"{path}:{number}: {line.strip()!r} is not finite")
        if min(point[1], point[3], point[4]) <= 0:
            raise DataError(f"{path}:{number}: UGF, bandwidth and settling must be positive")
        points.append(point)

    # the five common modes, in order, at this corner's supply
    if len(points) != len(SPREAD_CMS):
        raise DataError(f"{path}: {len(points)} rows, {len(SPREAD_CMS)} expected (common modes "
                        f"{', '.join(cm_text(cm) for cm in SPREAD_CMS)})")
    for point, cm in zip(points, SPREAD_CMS):
        expected = cm_volts(cm, vdd)
        if abs(point[0] - expected) > CM_TOLERANCE_V:
            raise DataError(f"{path}: common mode {point[0]:g} V where {cm_text(cm)} = {expected:g} V at "
                            f"VDD {vdd:g} V is expected")
    return np.array(points)


def read_spread(folder, corner_specs):
    """The spread bench at every corner: corner -> {"table": 5 x 5 array, "figures": its printed figures}."""
    folder = Path(folder)
    if not folder.is_dir():
        raise DataError(f"{folder}: no such folder: this run has no spread bench, whose tables the datasheet's "
                        "settling plot and table need (run a sign-off whose configuration has the spread bench)")
    spread = {}
    for corner, spec in corner_specs.items():
        table = read_spread_table(folder / corner / "spread.dat", float(spec["vdd"]))
        figures = single_figures(folder / corner / "command.log", SPREAD_KEYS)
        largest = float(np.max(table[:, 4]))
        if abs(figures["settle_ns"] - largest) > max(0.5, 1e-3 * largest):
            raise DataError(f"{folder / corner}: command.log prints settle_ns = {figures['settle_ns']:g}, its "
                            f"table's largest settling is {largest:g} ns")
        spread[corner] = {"table": table, "figures": figures}
    return spread


def shown(path):
    """A path as the project names it: relative to its root where it lies inside."""
    path = Path(path)
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def row_spec(rows, name, side):
    """The row named, which must have a min or max (side); the limits are never held here."""
    spec = next((spec for spec in rows if spec["name"] == name), None)
    if spec is None or side not in spec:
        raise DataError(f"{shown(LIMITS)} and {shown(PROJECT)}: no row {name} with a {side}; the datasheet takes "
                        "that limit from the row and invents none")
    return spec


def read_pending(path):
    """signoff/pending as key -> reason."""
    pending = {}
    for line in Path(path).read_text().splitlines():
        if line.strip():
            key, _, reason = line.strip().partition(" ")
            pending[key] = reason.strip()
    return pending


def read_reading_ratio(path):
    """The tester's characterised reading ratio."""
    try:
        ratio = tomllib.loads(Path(path).read_text())["reading_ratio"]
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise DataError(f"{path}: no reading_ratio ({error})") from None
    if not isinstance(ratio, float) or not 0.9 < ratio <= 1.0:
        raise DataError(f"{path}: reading_ratio {ratio!r} is not a fold's loss")
    return ratio


def read_pins(path, text=None):
    """The README's pin table, as its markdown lines; text, where given, is the README's new text."""
    lines = (Path(path).read_text() if text is None else text).splitlines()
    try:
        start = lines.index("## Pins")
    except ValueError:
        raise DataError(f"{path}: no Pins section") from None
    table = []
    for line in lines[start + 1:]:
        if line.startswith("|"):
            table.append(line)
        elif table or line.startswith("#"):
            break
    if len(table) < 3:
        raise DataError(f"{path}: the Pins section holds no table")
    return table


def read_extracted(folder):
    """Cells that the run simulated from an extracted view: those of its netlists not named *.schematic.spice."""
    folder = Path(folder)
    netlists = sorted(folder.glob("*.spice"))
    if not netlists:
        raise DataError(f"{folder}: no cell netlists")
    return [path.stem for path in netlists if not path.name.endswith(".schematic.spice")]


def read_rows(limits_path, project_path):
    """The corners and every [[spec]] row, the specification's first, each with its origin."""
    limits = tomllib.loads(Path(limits_path).read_text())
    project = tomllib.loads(Path(project_path).read_text())
    corners = [corner["name"] for corner in limits.get("corner", [])]
    rows = [dict(spec, origin="specification") for spec in limits.get("spec", [])]
    rows += [dict(spec, origin="design review") for spec in project.get("spec", [])]
    return corners, rows, {corner["name"]: corner for corner in limits.get("corner", [])}


# --- figures of a row ---

def worst(records, spec):
    """The record furthest towards the row's limit: the largest for a max row, else the smallest."""
    if not records:
        return None
    if "max" in spec:
        return max(records, key=lambda record: record["value"])
    return min(records, key=lambda record: record["value"])


def summarise(spec, records):
    """Least, typical (worst at tt), greatest and worst figure of a row, its sources and status."""
    mine = [record for record in records if record["row"] == spec["name"]]
    if not mine:
        return {"count": 0, "status": "no figure in this run"}
    values = [record["value"] for record in mine]
    bench = spec["figure"].split(".")[0]
    sources = sorted({SOURCES.get(record["netlist"], record["netlist"]) for record in mine})
    if bench == "model":
        sources = ["model against " + " and ".join(sources)]
    least, greatest = min(values), max(values)
    met = ("max" not in spec or greatest <= spec["max"]) and ("min" not in spec or least >= spec["min"])
    status = "met" if met else "missed"
    if spec.get("stretch"):
        status += " (stretch)"
    return {
        "count": len(mine),
        "least": least,
        "typical": worst([record for record in mine if record["corner"] == TYPICAL], spec),
        "greatest": greatest,
        "worst": worst(mine, spec),
        "sources": sources,
        "unit": next((record["unit"] for record in mine if record["unit"]), spec.get("unit", "")),
        "met": met,
        "status": status,
    }


def limit_text(spec):
    """The row's limit as a datasheet prints it."""
    parts = []
    if "min" in spec:
        parts.append(f">= {number(spec['min'])}")
    if "max" in spec:
        parts.append(f"<= {number(spec['max'])}")
    return ", ".join(parts)


def number(value):
    """A figure to four significant digits, without an exponent for ordinary values."""
    if value is None:
        return ""
    if value == 0:
        return "0"
    if abs(value) >= 1e4:
        return f"{value:.0f}"
    if abs(value) < 1e-3:
        return f"{value:.3g}"
    digits = max(0, 3 - int(math.floor(math.log10(abs(value)))))
    text = f"{value:.{digits}f}"
    return text.rstrip("0").rstrip(".") if "." in text else text


def readable(where):
    """A where of values.csv with its range code as the gmT it selects."""
    return re.sub(r"\brng=([0-9])\b", lambda match: f"{RANGE_CODES.get(int(match.group(1)), match.group(1))} uA/V", where)


def join_words(words):
    words = list(words)
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def cm_text(cm):
    """A common mode of a row's at as text: 0.1 V, VDD/2, VDD-0.1 V."""
    return cm.replace("vdd", "VDD") + ("" if "/" in cm else " V")


def with_unit(text, unit):
    return f"{text} {unit}" if unit else text


def span_text(values, unit):
    """The span of a list of figures: 1.62 to 1.98 V."""
    return with_unit(f"{number(min(values))} to {number(max(values))}", unit)


def trim_summary(trim):
    """Per corner: untrimmed mean and sigma, code span, worst trimmed error and where."""
    summary = {}
    for corner, samples in trim.items():
        untrimmed = np.array([sample["untrimmed"] for sample in samples])
        trimmed = [(abs(error), error, sample["sample"], nominal)
                   for sample in samples for nominal, error in sample["trimmed"].items()]
        largest = max(trimmed)
        summary[corner] = {
            "untrimmed_mean": float(np.mean(untrimmed)),
            "untrimmed_sigma": float(np.std(untrimmed, ddof=1)) if len(untrimmed) > 1 else 0.0,
            "codes": (min(sample["code"] for sample in samples), max(sample["code"] for sample in samples)),
            "worst": largest[1],
            "worst_sample": largest[2],
            "worst_nominal": largest[3],
        }
    return summary


# --- plots ---

def png(figure, name, title):
    """A figure as PNG bytes that say in their text chunks that they are generated, and by what."""
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=90, metadata={
        "Title": title,
        "Software": "doc/datasheet.py",
        "Description": f"Generated by doc/datasheet.py from the {name}; edit the script, not this picture.",
    })
    return buffer.getvalue()


def finished_png(figure, name, title):
    """A plot's run name at its foot, laid out, as PNG bytes; the figure is closed."""
    import matplotlib.pyplot as plt

    figure.text(0.01, 0.005, name, fontsize=7, color="grey")
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    data = png(figure, name, title)
    plt.close(figure)
    return data


def corner_colours(corners):
    return dict(zip(corners, ("black", "tab:blue", "tab:red", "tab:cyan", "tab:orange", "tab:green")))


def plot_gm(curves, corners, flat_limit, name):
    """gmT over common mode and its deviation from its own mean, each corner and range code."""
    import matplotlib.pyplot as plt

    colours = corner_colours(corners)
    styles = {0: "-", 1: "--", 2: ":"}
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(8, 6), sharex=True, height_ratios=(3, 2))
    for (corner, rng), (cm, gmt) in curves.items():
        mean = np.mean(gmt)
        top.plot(cm, gmt, styles[rng], color=colours[corner], linewidth=1.2)
        bottom.plot(cm, (gmt / mean - 1) * 100, styles[rng], color=colours[corner], linewidth=1.2)
    for limit in (-flat_limit, flat_limit):
        bottom.axhline(limit, color="grey", linewidth=0.8)

    # legend by corner colour and range line style
    for corner in dict.fromkeys(corner for corner, _ in curves):
        top.plot([], [], "-", color=colours[corner], label=corner)
    for rng, nominal in RANGE_CODES.items():
        top.plot([], [], styles[rng], color="grey", label=f"{nominal} uA/V")
    top.legend(fontsize=8, loc="upper left", bbox_to_anchor=(1.01, 1.0))
    top.set_ylabel("gmT (uA/V)")
    top.set_title("gmT over common mode, trim code 8", fontsize=10)
    bottom.set_ylabel("gmT / mean - 1 (%)")
    bottom.set_xlabel("common mode (V)")
    for axes in (top, bottom):
        axes.grid(True, linewidth=0.3)
    return finished_png(figure, name, "bulrail gmT over common mode")


def plot_bode(curves, corners, margin, name):
    """Follower loop gain and phase over frequency, each corner and common mode."""
    import matplotlib.pyplot as plt

    colours = corner_colours(corners)
    common_modes = list(dict.fromkeys(cm for _, cm in curves))
    styles = dict(zip(common_modes, ("-", "--", ":")))
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    for (corner, cm), (frequency, gain, phase) in curves.items():
        top.semilogx(frequency, gain, styles[cm], color=colours[corner], linewidth=1)
        bottom.semilogx(frequency, phase, styles[cm], color=colours[corner], linewidth=1)
    top.axhline(0, color="grey", linewidth=0.8)
    bottom.axhline(margin - 180, color="grey", linewidth=0.8)

    # legend by corner colour and common-mode line style
    for corner in dict.fromkeys(corner for corner, _ in curves):
        top.plot([], [], "-", color=colours[corner], label=corner)
    for cm in common_modes:
        top.plot([], [], styles[cm], color="grey", label=f"cm {cm_text(cm)}")
    top.legend(fontsize=8, loc="upper left", bbox_to_anchor=(1.01, 1.0))
    top.set_ylabel("loop gain (dB)")
    top.set_title(f"follower loop gain, {RANGE_CODES[BODE_RANGE]} uA/V after trim, 10 pF || 50 kOhm", fontsize=10)
    bottom.set_ylabel("loop phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    lowest = min(frequency[0] for frequency, _, _ in curves.values())
    bottom.text(lowest, margin - 180, f" {number(margin)} deg margin", fontsize=7, color="grey", va="bottom")
    for axes in (top, bottom):
        axes.grid(True, which="both", linewidth=0.3)
    return finished_png(figure, name, "bulrail follower loop gain")


def plot_trim(trim, corners, trim_limit, name):
    """Untrimmed error at 150 uA/V and trimmed error at every range code, each mismatch sample."""
    import matplotlib.pyplot as plt

    colours = corner_colours(corners)
    markers = {100: "v", 150: "o", 200: "^"}
    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.8))
    for index, corner in enumerate(corners):
        samples = trim[corner]
        spread = np.linspace(-0.3, 0.3, len(samples))
        left.plot(index + spread, [sample["untrimmed"] for sample in samples], "o",
                  color=colours[corner], markersize=3)
        for nominal, marker in markers.items():
            right.plot(index + spread, [sample["trimmed"][nominal] for sample in samples], marker,
                       color=colours[corner], markersize=3, markerfacecolor="none")
    for nominal, marker in markers.items():
        right.plot([], [], marker, color="grey", markerfacecolor="none", label=f"{nominal} uA/V")
    for limit in (-trim_limit, trim_limit):
        right.axhline(limit, color="grey", linewidth=0.8)
    right.legend(fontsize=8, loc="upper right")
    left.set_title("untrimmed, 150 uA/V", fontsize=10)
    right.set_title("after the one trim, each range code", fontsize=10)
    left.set_ylabel("mean gmT / nominal - 1 (%)")
    for axes in (left, right):
        axes.set_xticks(range(len(corners)), corners, rotation=30, fontsize=8, ha="right")
        axes.grid(True, linewidth=0.3)
    return finished_png(figure, name, "bulrail gmT error before and after trim")


def plot_settling(spread, corners, limit, name):
    """0.1 % settling over common mode at each corner, with the settling row's limit."""
    import matplotlib.pyplot as plt

    colours = corner_colours(corners)
    figure, axes = plt.subplots(figsize=(7, 3.8))
    for corner in corners:
        table = spread[corner]["table"]
        axes.plot(table[:, 0], table[:, 4], "o-", color=colours[corner], linewidth=1.2, markersize=4, label=corner)
    axes.axhline(limit, color="grey", linewidth=0.8)
    axes.text(0.5, limit, f"{SETTLING_ROW}, {number(limit)} ns", fontsize=7, color="grey", va="bottom",
              ha="center", transform=axes.get_yaxis_transform())
    axes.set_ylim(bottom=0, top=max(limit, max(float(np.max(spread[c]["table"][:, 4])) for c in corners)) * 1.15)
    axes.legend(fontsize=8, loc="upper left", bbox_to_anchor=(1.01, 1.0))
    axes.set_xlabel("common mode (V)")
    axes.set_ylabel("0.1 % settling (ns)")
    axes.set_title("follower 0.1 % settling against common mode", fontsize=10)
    axes.grid(True, linewidth=0.3)
    return finished_png(figure, name, "bulrail settling against common mode")


def plot_noise(noise, corners, limit, name):
    """Input noise density over frequency at each corner, the band of the noise row shaded."""
    import matplotlib.pyplot as plt

    colours = corner_colours(corners)
    figure, axes = plt.subplots(figsize=(7, 4))
    low, high = NOISE_BAND_HZ
    axes.axvspan(low, high, color="0.9", linewidth=0)
    for corner, item in noise.items():
        rms = item["figures"]["lf_uvrms"]
        axes.loglog(item["frequency"], item["density"], color=colours[corner], linewidth=1.2,
                    label=f"{corner}, {short(rms)} uVrms in band")
    axes.text(math.sqrt(low * high), 0.97, f"{number(low)} to {number(high)} Hz,\n{NOISE_ROW} <= {number(limit)} uVrms",
              fontsize=7, color="grey", ha="center", va="top", transform=axes.get_xaxis_transform())
    axes.legend(fontsize=8, loc="upper right")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input noise density (nV/rtHz)")
    axes.set_title(f"follower input noise, {RANGE_CODES[1]} uA/V, code 8, common mode {cm_text(NOISE_CM)}",
                   fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    return finished_png(figure, name, "bulrail input noise density")


# --- the document ---

def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return lines


def describe(spec):
    return TITLES.get(spec["name"], spec.get("about", spec["name"]))


def unmet_sentence(spec, summary, context):
    """What a row not met reads, and where the pending list stood on it in the run and stands now."""
    key = PENDING_PREFIX + spec["name"]
    item = context["report_items"].get(spec["name"], {})
    text = f"`{spec['name']}` ({describe(spec)}, limit {with_unit(limit_text(spec), spec.get('unit'))})"
    if summary["count"] == 0:
        text += " has no figure in this run"
        text += f": the run's report says {item['text']}." if item.get("text") else "."
    else:
        where = summary["worst"]
        text += f" reads {with_unit(number(where['value']), summary['unit'])} at {readable(where['where'])}."

    # the pending list of the run, then of this tree
    if spec.get("stretch"):
        return text + " It is a stretch row, printed and gating nothing, so it is on no pending list."
    if "pending" in item:
        text += f" The run had it on the pending list (signoff/pending) as {key}"
        if key in context["pending"]:
            return text + ", where it still stands."
        return text + ", which no longer lists it."
    if key in context["pending"]:
        return text + f" It stands on the pending list (signoff/pending) as {key}."
    return text + " It is on no pending list (signoff/pending), so the run fails on it."


def noise_lines(context):
    """The datasheet's noise section: the spectra's figures and the plot."""
    spec, noise = context["noise_spec"], context["noise"]
    low, high = NOISE_BAND_HZ
    out = ["## Noise", "",
           f"The noise bench of the {context['name']} sweeps the follower's input-referred noise from 0.1 Hz to "
           f"100 kHz at 150 uA/V, code 8, the source through 1 kOhm (4 nV/rtHz of the total). bulrail buffers "
           f"electrode signals before any gain, so its noise from {number(low)} to {number(high)} Hz adds straight "
           f"to theirs: row {NOISE_ROW} of the design review holds its rms to at most "
           f"{with_unit(number(spec['max']), spec.get('unit', ''))} at common modes "
           f"{join_words(cm_text(str(cm)) for cm in spec['at']['cm'])}, and rows noise and review_r6_noise hold "
           f"the density at 10 kHz. At {cm_text(NOISE_CM)}:", ""]
    out += table(["corner", "density at 10 Hz (nV/rtHz)", "density at 10 kHz (nV/rtHz)",
                  f"rms {number(low)} to {number(high)} Hz (uVrms)"], [
        [corner, number(item["figures"]["vn10_nv"]), number(item["figures"]["vn_nv"]),
         number(item["figures"]["lf_uvrms"])]
        for corner, item in noise.items()
    ])
    out += ["", f"![Input noise density from 0.1 Hz to 100 kHz, the {number(low)} to {number(high)} Hz band shaded]"
            "(datasheet_noise.png)", ""]
    return out


def write_sheet(context):
    """The datasheet's markdown text."""
    name = context["name"]
    out = [
        "<!-- Generated by doc/datasheet.py (make datasheet) from the " + name + ". "
        "Edit the script and run it again; do not edit this file. -->",
        "",
        "# bulrail datasheet",
        "",
        f"This datasheet is generated by doc/datasheet.py from the {name}, whose verdict was "
        f"SIGNOFF {context['verdict']}. Every figure in it comes from that run.",
        "",
        "bulrail is a 1.8 V rail-to-rail input and output operational amplifier for SKY130. Its input "
        "transconductance gmT is set by a reference resistor and held flat over the whole common-mode range, "
        "so the bandwidth and phase margin of a follower built with it stay put as the common mode moves. You "
        "select gmT of 100, 150 or 200 uA/V with the range pins RNG and trim it in 2.5 % steps with the trim "
        "pins TRIM. It is meant to buffer electrode signals whose common mode wanders across the supply and "
        "to drive the sampling capacitor of an ADC.",
        "",
        "## Pins",
        "",
    ]
    out += context["pins"]
    out += [
        "",
        "You set RNG and TRIM once and leave them static, and tie TEST low. The trim code is chosen in "
        "production from one reading of gmT at 150 uA/V, code 8, 27 C and 1.8 V, and the same code holds for "
        "every range code. With TEST high the output devices are held off and the fold's output current "
        "reaches OUT: the tester holds OUT at VDD/2, sweeps the common mode from 0.05 V to VDD-0.05 V with a "
        "small differential step at each point, and takes the mean of dIout/dVid. Because the fold loses a "
        f"little of gmT, the tester aims at 150 uA/V times {context['reading_ratio']:.4f}, the ratio of that "
        "reading to gmT at the pairs' drains on nominal parts at the five corners (benches/test_target.toml, "
        "made by `make test-target`), and picks the code nearest to it.",
        "",
        "Removing IBIAS turns the amplifier off: a detector compares one unit of the bias mirror with a weak "
        "pull-up, and below its trip level it cuts the output devices as the test mode does and holds the "
        "input tails and the gm loop's bias currents off. OUT is then high-impedance, so several outputs may "
        "share one ADC input with one of them biased, and the supply current is leakage (rows "
        "review_r13_idd_off and review_r13_out_leak below). The amplifier turns on by itself when IBIAS "
        "returns, also after the supply (row review_r13_late_bias_us), and stays on from 8 to 12 uA of IBIAS "
        "(row review_r13_detector).",
        "",
    ]
    out += [
        "## Operating conditions",
        "",
    ]
    out += table(["condition", "value"], [
        ["supply VDD - VSS", span_text([spec["vdd"] for spec in context["corner_specs"].values()], "V")],
        ["temperature", span_text([spec["temp"] for spec in context["corner_specs"].values()], "C")],
        ["bias current into IBIAS", "10 uA (8 to 12 uA); none for power-down; after a full-range falling step "
         f"OUT is within {ring_by_ibias_text(context['rings'])} peak-to-peak 2 to 2.5 us after its edge, the worst "
         "range code each (row review_l2_ring_ibias)"],
        ["load on OUT", "10 pF parallel 50 kOhm"],
        ["input common mode", "0 V to VDD"],
    ])
    out += ["", "The figures below are simulated at five corners of process, supply, temperature and passives:", ""]
    out += table(["corner", "process", "supply", "temperature", "resistors and capacitors"], [
        [corner, spec["process"], f"{number(spec['vdd'])} V", f"{number(spec['temp'])} C", spec.get("res", "typical")]
        for corner, spec in context["corner_specs"].items()
    ])

    # the table of every row
    out += [
        "",
        "## Electrical characteristics",
        "",
        f"The figures come from the {name}. Min and max are taken over every corner, common mode, range "
        "code and mismatch sample that the row names, and typ is the worst figure at tt. The source is the "
        "netlist that the sign-off tool names for the figure (schematic or extracted), the model for a "
        "figure of the model bench, and logic for the decoder's benches and flow.",
        "",
    ]
    if context["extracted"]:
        out += [f"In that run {join_words(context['extracted'])} were simulated from their extracted views and "
                "every other block from its schematic with estimated wire loads. The sign-off tool calls such "
                "a figure schematic, because not every block in it is extracted.", ""]
    header = ["parameter", "row", "min", "typ", "max", "limit", "unit", "source", "status"]
    for origin, heading in (("specification", "Rows of the specification."),
                            ("design review", "Rows of the design review (Design review, the findings table).")):
        body = []
        for spec, summary in context["summaries"]:
            if spec["origin"] != origin:
                continue
            if summary["count"] == 0:
                body.append([describe(spec), f"`{spec['name']}`", "", "", "", limit_text(spec),
                             spec.get("unit", ""), "", summary["status"]])
                continue
            typical = summary["typical"]
            body.append([describe(spec), f"`{spec['name']}`", number(summary["least"]),
                         number(typical["value"]) if typical else "", number(summary["greatest"]),
                         limit_text(spec), summary["unit"], " and ".join(summary["sources"]), summary["status"]])
        out += [heading, ""] + table(header, body) + [""]

    # rows not met
    out += ["## Rows not met", ""]
    unmet = [(spec, summary) for spec, summary in context["summaries"] if not summary.get("met")]
    if not unmet:
        out += [f"Every row is met in the {name}.", ""]
    for spec, summary in unmet:
        out.append(f"- {unmet_sentence(spec, summary, context)}")
    out.append("")

    # trim
    out += ["## Trim", "",
            f"The trim bench of the {name} trims each of {context['samples']} mismatch samples a corner at 150 uA/V, 27 C and "
            "1.8 V, then reads mean gmT at every range code with that one code. The table gives the untrimmed "
            "error at 150 uA/V (mean and sigma over the samples), the codes chosen and the largest trimmed "
            "error at any range code.", ""]
    out += table(["corner", "untrimmed mean (%)", "untrimmed sigma (%)", "codes", "largest trimmed error (%)", "where"], [
        [corner, number(item["untrimmed_mean"]), number(item["untrimmed_sigma"]),
         f"{item['codes'][0]} to {item['codes'][1]}", number(item["worst"]),
         f"sample {item['worst_sample']}, {item['worst_nominal']} uA/V"]
        for corner, item in context["trim_summary"].items()
    ])
    out += ["", "![gmT error before and after trim over the mismatch samples](datasheet_trim.png)", ""]

    # drift
    out += ["## Trimmed drift from -20 to 85 C", "",
            f"The drift bench of the {name} trims the nominal part of each corner at 27 C and 1.8 V, holds "
            "the code and reads mean gmT against its nominal at both ends of the temperature range, at 1.8 V. "
            f"The design review's limit is {with_unit(number(context['drift_limit']), '%')} "
            f"(row {DRIFT_ROW}).", ""]
    drift_rows = []
    for corner, figures in context["drift"].items():
        cells = [corner, str(int(figures["trim_code"]))]
        cells += [number(figures[key]) for key in DRIFT_KEYS]
        drift_rows.append(cells)
    out += table(["corner", "code"] + [f"{end} C, {nominal} uA/V (%)" for end in ("-20", "85")
                                       for nominal in RANGE_CODES.values()], drift_rows)
    out.append("")

    # error budget
    out += ["## Error budget", ""]
    budget = context["budget"]
    if not budget:
        reason = ("has no model bench" if budget is None else "has a model bench that prints no budget figures")
        listed = (" It stands on the pending list (signoff/pending) as datasheet."
                  if "datasheet" in context["pending"] else "")
        out += [f"The error budget of gmT before and after trim is not yet built: the {name} {reason}.{listed}", ""]
    else:
        names = sorted({key for figures in budget.values() for key in figures})
        out += [f"The model bench of the {name} prints these budget figures at each corner; the after-trim "
                "terms (residue, drift, quantisation) are taken at tt alone, and the drift bench gives the "
                "trimmed drift at every corner.", ""]
        out += table(["term"] + list(budget), [
            [key.removeprefix("budget_")] + [number(budget[corner].get(key)) for corner in budget] for key in names
        ])
        out.append("")

    # curves
    out += ["## Typical curves", "",
            f"gmT over common mode from the gm bench of the {name}, at trim code 8 before any trim, at tt and at "
            "the two crossed corners. The lower panel is the deviation from each curve's own mean, against "
            f"the specification's {with_unit(number(context['flat_limit']), '%')} (row {FLAT_ROW}).", "",
            "![gmT over common mode at the three range codes](datasheet_gmt.png)", "",
            f"The follower's loop gain and phase from the follower bench of the {name}, at 150 uA/V after the "
            f"trim, into 10 pF parallel 50 kOhm, at common modes {context['bode_cms']}, at tt and the two "
            "crossed corners; the grey lines mark 0 dB and the phase of the specification's least margin.", "",
            "![Follower loop gain and phase at three common modes](datasheet_bode.png)", ""]

    # gm-control loop by range code
    gmloop = context["gmloop"]
    out += ["## gm-control loop", "",
            f"The gmloop bench of the {name} opens the gm-control loop at its dominant node, at common modes "
            f"{context['gmloop_cms']}, after trimming the part at 27 C and 1.8 V as production does, and runs "
            "every range code with that one code. The table gives each range code's least phase margin over "
            "those common modes, and where it falls, against the specification's "
            f"{with_unit(number(context['gmloop_limit']), 'deg')} (row {GMLOOP_ROW}).", ""]
    out += table(["corner", "trim code"] + [f"{nominal} uA/V (deg)" for nominal in RANGE_CODES.values()], [
        [corner, str(item["code"])] + [f"{number(item['least'][nominal][0])} at {cm_text(item['least'][nominal][1])}"
                                       for nominal in RANGE_CODES.values()]
        for corner, item in gmloop.items()
    ])
    out.append("")

    # settling and bandwidth over common mode
    settling = context["settling_spec"]
    out += ["## Bandwidth and settling over common mode", "",
            f"The spread bench of the {name} runs the trimmed follower at common modes "
            f"{join_words(cm_text(cm) for cm in SPREAD_CMS)} at each corner. Row {SETTLING_ROW} of the design "
            f"review holds the largest 0.1 % settling to {with_unit(number(settling['max']), settling.get('unit', ''))} "
            f"({settling.get('about', '')}).", ""]
    out += table(["corner", "trim code", "UGF spread (%)", "bandwidth spread (%)", "largest settling (ns)"], [
        [corner, str(int(item["figures"]["trim_code"])), number(item["figures"]["ugf_spread_pct"]),
         number(item["figures"]["bw_spread_pct"]), number(item["figures"]["settle_ns"])]
        for corner, item in context["spread"].items()
    ])
    out += ["", "At each common mode:", ""]
    out += table(["corner", "common mode", "cm (V)", "UGF (MHz)", "phase margin (deg)", "closed-loop bandwidth (MHz)",
                  "0.1 % settling (ns)"], [
        [corner, cm_text(cm)] + [number(value) for value in point]
        for corner, item in context["spread"].items() for cm, point in zip(SPREAD_CMS, item["table"])
    ])
    out += ["", "![0.1 % settling against common mode at the five corners](datasheet_settling.png)", ""]

    out += noise_lines(context)

    # layout
    out += ["## Layout", "",
            "The drawn core holds the input pairs with their replicas, the comparator and the Rref strings.", "",
            "![The drawn core: pairs, comparator and rref](core_layout.png)", ""]
    return "\n".join(out)


# --- the README's results and the design review's figures ---

NUMBER_WORDS = {1: "one", 2: "two", 3: "three", 4: "four", 5: "five", 6: "six", 7: "seven", 8: "eight"}
AT_PAIR = re.compile(r"(\s*)\b(\w+)=([^\s,;]+)")
PLACEHOLDER = re.compile(r"\{([\w/]+)(?::(\w+))?\}")
FIELDS = ("value", "where", "limit", "status", "span", "count", "outside", "runs")
# a figure with its unit in a template's literal text: typed, so the template must say so
MEASURED = re.compile(r"\d\s*(?:%|uVrms|nV/rtHz|V/us|mV|uV|ns|us|ms|MHz|kHz|Hz|deg|mA|uA|nA|kOhm|Ohm|pF|fF)(?![\w/])")
README_BLOCKS = ("results-run", "results-rows", "results-review")
REVIEW_BLOCKS = ("review-run", "review-table")
REVIEW_COLUMNS = 6  # case, failing case, severity, fix, test or run, figure now


def short(value):
    """A figure to three significant digits, as prose quotes it; whole from 100 up."""
    if value == 0:
        return "0"
    if abs(value) >= 100:
        return f"{value:.0f}"
    return f"{value:.3g}"


def plain_where(spec, where):
    """A where of values.csv as prose says it: conditions fixed by the row dropped, rng as gmT, cm as a voltage."""
    if spec.get("reason", "").startswith("logic"):
        return "one run (logic)"
    fixed = {key for key, value in spec.get("at", {}).items() if not isinstance(value, list)}

    def swap(match):
        space, key, value = match.groups()
        if key in fixed:
            return ""
        if key == "rng" and value.isdigit():
            return f"{space}{RANGE_CODES.get(int(value), value)} uA/V"
        if key == "cm":
            return space + cm_text(value)
        if key in ("temp", "vdd"):
            return f"{space}{value} {'C' if key == 'temp' else 'V'}"
        return match.group(0)

    return AT_PAIR.sub(swap, where).strip()


def judged(spec, summary, item):
    """A row's status from the run's verdict: met, missed, missed and pending, or a stretch row's."""
    if summary["count"] == 0:
        return "not in this run"
    if spec.get("stretch"):
        return ("met" if summary["met"] else "missed") + ", stretch"
    if item is None or item.get("status") not in ("pass", "fail"):
        raise DataError(f"report.json: no verdict on row {spec['name']}, which has figures in values.csv")
    passed = item["status"] == "pass"
    if passed != summary["met"]:
        raise DataError(f"row {spec['name']}: the run judged it {item['status']}, but against its limit "
                        f"{limit_text(spec)} in the configuration now its worst figure "
                        f"{number(summary['worst']['value'])} {'passes' if summary['met'] else 'fails'}; the "
                        "limits changed after the run, so sign off again")
    if passed:
        return "met"
    return "missed, pending" if "pending" in item else "missed"


def row_figures(spec, records, item):
    """What the README and the review quote of a row: its summary, status, readable where and count outside."""
    summary = summarise(spec, records)
    figures = {"spec": spec, "summary": summary, "status": judged(spec, summary, item)}
    if summary["count"]:
        values = [record["value"] for record in records if record["row"] == spec["name"]]
        figures["outside"] = sum(1 for value in values
                                 if ("max" in spec and value > spec["max"]) or ("min" in spec and value < spec["min"]))
        figures["where"] = plain_where(spec, summary["worst"]["where"])
    return figures


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: no such file (is the run complete?)")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DataError(f"{path}: not JSON ({error})") from None


def report_items(report):
    return {item["name"]: item for item in report.get("checks", {}).get("spec", {}).get("items", [])}


class Quotes:
    """A run's figures as the design review's templates quote them: {row}, {row:field}, {leaf/row}, {derived}."""

    def __init__(self, run, corners, rows, records, items):
        self.run = Path(run)
        self.corners = corners
        self.sets = {"": (PROJECT, rows, records, items)}

    def figure_set(self, leaf):
        """The configuration, rows, figures and verdicts of the bulrail run or of a leaf's run beside it."""
        if leaf not in self.sets:
            if leaf not in LEAVES:
                raise DataError(f"{leaf}: not a drawn leaf ({', '.join(LEAVES)})")
            config = ROOT / "signoff" / f"{leaf}.toml"
            folder = self.run.parent / leaf
            rows = tomllib.loads(config.read_text()).get("spec", [])
            records = read_values(folder / "spec" / "values.csv")
            self.sets[leaf] = (config, rows, records, report_items(read_report(folder / "report.json")))
        return self.sets[leaf]

    def figures(self, name):
        leaf, _, row = name.rpartition("/")
        config, rows, records, items = self.figure_set(leaf)
        spec = next((spec for spec in rows if spec["name"] == row), None)
        if spec is None:
            raise DataError(f"{config}: no row {row}")
        figures = row_figures(spec, records, items.get(row))
        if not figures["summary"]["count"]:
            raise DataError(f"row {name} has no figure in the run ({self.run.parent / (leaf or self.run.name)})")
        return figures

    def quote(self, name, field=None):
        if name in DERIVED:
            if field:
                raise DataError(f"{{{name}:{field}}}: {name} takes no field")
            return DERIVED[name](self)
        figures = self.figures(name)
        spec, summary = figures["spec"], figures["summary"]
        unit = summary["unit"]
        if field is None:
            value = with_unit(short(summary["worst"]["value"]), unit)
            return f"{value} at {figures['where']}" if figures["where"] else value
        if field == "value":
            return with_unit(short(summary["worst"]["value"]), unit)
        if field == "where":
            return figures["where"]
        if field == "limit":
            bounds = [spec[side] for side in ("min", "max") if side in spec]
            return with_unit(" to ".join(short(bound) for bound in bounds), unit)
        if field == "status":
            return figures["status"]
        if field == "span":
            return with_unit(f"{short(summary['least'])} to {short(summary['greatest'])}", unit)
        if field == "count":
            return str(summary["count"])
        if field == "outside":
            return f"{figures['outside']} of {summary['count']}"
        if field == "runs":
            return str(summary["count"] * spec.get("samples", 1))
        raise DataError(f"{{{name}:{field}}}: no field {field} ({', '.join(FIELDS)})")


def span_short(values, unit):
    return with_unit(f"{short(min(values))} to {short(max(values))}", unit)


def untrimmed_sigma(quotes):
    """The span over the corners of the untrimmed gmT error's sigma over the trim bench's samples."""
    _, rows, _, _ = quotes.figure_set("")
    samples = row_spec(rows, TRIM_ROW, "max").get("samples", 20)
    summary = trim_summary(read_trim(quotes.run / "spec" / "trim", quotes.corners, samples))
    return span_short([item["untrimmed_sigma"] for item in summary.values()], "%")


def reading_error(quotes):
    """The span of the test-mode reading's error against gmT at the drains over every trim sample."""
    folder = quotes.run / "spec" / "trim"
    errors = [single_figures(path / "command.log", ("reading_err_pct",))["reading_err_pct"]
              for path in sorted(folder.iterdir()) if path.is_dir() and SAMPLE_FOLDER.match(path.name)]
    if not errors:
        raise DataError(f"{folder}: no trim samples")
    if all(error < 0 for error in errors):
        return span_short([-error for error in errors], "%") + " under"
    if all(error > 0 for error in errors):
        return span_short(errors, "%") + " over"
    return span_short(errors, "%") + " against"


def nominal_ratio_spread(quotes):
    """The largest distance of a corner's nominal reading ratio from the tester's (benches/test_target.toml)."""
    ratio = read_reading_ratio(TARGET)
    corners = tomllib.loads(TARGET.read_text()).get("corners", {})
    if set(corners) != set(quotes.corners):
        raise DataError(f"{TARGET}: corners {', '.join(corners)}, not the specification's")
    return with_unit(short(max(abs(value / ratio - 1) for value in corners.values()) * 100), "%")


def leaf_checks(quotes):
    """DRC and LVS of the drawn leaves from their runs beside this one."""
    failing = []
    for leaf in LEAVES:
        checks = read_report(quotes.run.parent / leaf / "report.json").get("checks", {})
        failing += [f"{check} of {leaf}" for check in ("drc", "lvs") if checks.get(check, {}).get("status") != "pass"]
    return "DRC clean, LVS match" if not failing else "failing " + join_words(failing)


def ring_by_ibias(quotes):
    """The recovery_bias bench's worst peak-to-peak at each IBIAS, at each corner that the run holds."""
    return ring_by_ibias_text(read_ring_by_ibias(quotes.run / "spec" / "recovery_bias"))


DERIVED = {
    "ring_by_ibias": ring_by_ibias,
    "trim_untrimmed_sigma": untrimmed_sigma,
    "trim_reading_err": reading_error,
    "target_nominal_spread": nominal_ratio_spread,
    "leaf_checks": leaf_checks,
}


def read_templates(path):
    """The design review's figure templates: case -> {"figure": template, "typed": where its typed text is from}."""
    path = Path(path)
    try:
        templates = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DataError(f"{path}: {error}") from None
    for case, entry in templates.items():
        if not isinstance(entry, dict) or not isinstance(entry.get("figure"), str) or set(entry) - {"figure", "typed"}:
            raise DataError(f"{path}: [{case}] must hold figure and may hold typed, both text")
        literal = PLACEHOLDER.sub("", entry["figure"])
        if "{" in literal or "}" in literal:
            raise DataError(f"{path}: [{case}] has a brace that is no {{row}} or {{row:field}}")
        for match in PLACEHOLDER.finditer(entry["figure"]):
            if match.group(2) and match.group(2) not in FIELDS:
                raise DataError(f"{path}: [{case}] {match.group(0)}: no field {match.group(2)} ({', '.join(FIELDS)})")
        typed = not PLACEHOLDER.search(entry["figure"]) or MEASURED.search(literal)
        if typed and not entry.get("typed", "").strip():
            raise DataError(f"{path}: [{case}] holds typed figures or no run figure at all, so it needs "
                            "typed = \"...\" saying where they come from")
    return templates


def placeholders(templates):
    """Every name that the templates quote."""
    return sorted({match.group(1) for entry in templates.values() for match in PLACEHOLDER.finditer(entry["figure"])})


def render(template, quotes):
    return PLACEHOLDER.sub(lambda match: quotes.quote(match.group(1), match.group(2)), template)


BLOCK_NOTE = "generated by doc/datasheet.py (make datasheet) from the run it names; edit the script, not this part"
COLUMN_NOTE = ("its figure column is generated by doc/datasheet.py (make datasheet) from doc/design_review_figures.toml "
               "and the run named above; edit those, not the column")


def block_markers(key, style, note=BLOCK_NOTE):
    if style == "md":
        return f"<!-- begin {key}: {note} -->", f"<!-- end {key} -->"
    return f".. begin {key}: {note}", f".. end {key}"


def replace_block(text, key, make, style, path, note=BLOCK_NOTE):
    """Text with the lines between a block's two markers replaced by make(old lines)."""
    begin, end = block_markers(key, style, note)
    lines = text.split("\n")
    starts = [index for index, line in enumerate(lines) if line.startswith(begin.split(":")[0] + ":")]
    ends = [index for index, line in enumerate(lines) if line.strip() == end]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise DataError(f"{path}: block {key} needs one line starting {begin.split(':')[0]}: and, after it, one "
                        f"line {end}")
    body = make(lines[starts[0] + 1:ends[0]])
    return "\n".join(lines[:starts[0]] + [begin, ""] + body + [""] + lines[ends[0]:])


def corner_words(spec):
    """A corner as prose: ss, -20 C, 1.62 V, passives high."""
    words = [spec["process"], f"{number(spec['temp'])} C", f"{number(spec['vdd'])} V"]
    res, cap = spec.get("res"), spec.get("cap")
    if res and res == cap:
        words.append(f"passives {res}")
    else:
        words += [f"resistors {res}"] * bool(res) + [f"capacitors {cap}"] * bool(cap)
    return ", ".join(words)


def results_table(rows, records, items, origin):
    body = []
    for spec in rows:
        if spec["origin"] != origin:
            continue
        figures = row_figures(spec, records, items.get(spec["name"]))
        summary = figures["summary"]
        worst_value = with_unit(short(summary["worst"]["value"]), summary["unit"]) if summary["count"] else ""
        body.append([f"{describe(spec)} ({spec['name']})", with_unit(limit_text(spec), spec.get("unit", "")),
                     worst_value, figures.get("where", ""), figures["status"]])
    return table(["row", "limit", "worst", "where", "status"], body)


IBIAS_PIN = re.compile(r"^(\| IBIAS \|[^|]*\|[^|]*?)(?P<step>; a full-range falling step leaves OUT [^|]*?)? \|$", re.M)


def rewrite_ibias_pin(text, rings, path):
    """The README's IBIAS pin row with its step clause generated from the run's recovery_bias figures."""
    found = IBIAS_PIN.findall(text)
    if len(found) != 1:
        raise DataError(f"{path}: {len(found)} IBIAS rows in the pin table, one expected")
    clause = (f"; a full-range falling step leaves OUT within {ring_by_ibias_text(rings)} peak-to-peak 2 to "
              "2.5 us after its edge, the worst range code each (row review_l2_ring_ibias)")
    return IBIAS_PIN.sub(lambda match: f"{match.group(1)}{clause} |", text)


def rewrite_readme(text, context, path):
    """The README with its results blocks and the IBIAS pin row's step clause generated from the run."""
    rows, records, items = context["rows"], context["records"], context["items"]
    text = rewrite_ibias_pin(text, read_ring_by_ibias(context["quotes"].run / "spec" / "recovery_bias"), path)
    corners = context["corner_specs"]
    run_sentence = (
        f"The worst value over the {NUMBER_WORDS.get(len(corners), len(corners))} corners comes from the "
        f"{context['name']}, whose verdict was SIGNOFF {context['report'].get('verdict', 'unknown')}; its table "
        f"is build/signoff/{context['report'].get('name', 'bulrail')}/spec/table.md. The corners are "
        + "; ".join(f"{corner} ({corner_words(spec)})" for corner, spec in corners.items()) + ".")
    missed = [spec["name"] for spec in rows if spec["origin"] == "design review" and not spec.get("stretch")
              and row_figures(spec, records, items.get(spec["name"]))["status"] == "missed"]
    review_sentence = ("The design review's own rows (doc/design_review.rst), from the same run; the missed ones "
                       "are on signoff/pending with their causes and attempts in the design failures document")
    if missed:
        review_sentence += f", except {join_words(missed)}, which the run failed on"
    text = replace_block(text, "results-run", lambda old: wrap(run_sentence), "md", path)
    text = replace_block(text, "results-rows", lambda old: results_table(rows, records, items, "specification"),
                         "md", path)
    return replace_block(text, "results-review", lambda old: wrap(review_sentence + ":") + [""] +
                         results_table(rows, records, items, "design review"), "md", path)


def rewrite_review_table(lines, cells, path):
    """A list-table's lines with the last cell of each body row replaced: cells is case -> text."""
    rows = []
    for index, line in enumerate(lines):
        match = re.match(r"^(\s*)\* - (.*)$", line)
        if match:
            rows.append({"indent": match.group(1), "case": match.group(2).strip(), "cells": [[index, index + 1]]})
        elif rows and re.match(rf"^{rows[-1]['indent']}  - ", line):
            rows[-1]["cells"].append([index, index + 1])
        elif rows and line.strip() and len(line) - len(line.lstrip()) > len(rows[-1]["indent"]) + 2:
            rows[-1]["cells"][-1][1] = index + 1
    if not rows:
        raise DataError(f"{path}: the review-table block holds no list-table rows")
    body = rows[1:]  # the first is the header
    cases = [row["case"] for row in body]
    for row in body:
        if len(row["cells"]) != REVIEW_COLUMNS:
            raise DataError(f"{path}: row {row['case']} has {len(row['cells'])} cells, {REVIEW_COLUMNS} expected")
    if sorted(cases) != sorted(cells) or len(set(cases)) != len(cases):
        raise DataError(f"{path}: the table's cases ({', '.join(cases)}) are not those of the figure templates "
                        f"({', '.join(cells)})")

    # replace each last cell, from the bottom up
    out = list(lines)
    for row in reversed(body):
        start, stop = row["cells"][-1]
        out[start:stop] = [f"{row['indent']}  - {cells[row['case']]}"]
    return out


def rst_name(name):
    """A run's name in reStructuredText: `literal` as ``literal``."""
    return re.sub(r"(?<!`)`([^`]+)`(?!`)", r"``\1``", name)


def rewrite_review(text, context, templates, path):
    """The design review with its run sentence and its figure column generated from the run."""
    quotes = context["quotes"]
    cells = {case: render(entry["figure"], quotes) for case, entry in templates.items()}
    sentence = (f"Figures come from the {rst_name(context['name'])}, its signoff/bulrail.toml part for the "
                f"amplifier and signoff/{join_words(f'{leaf}.toml' for leaf in LEAVES)} for the drawn leaves.")
    text = replace_block(text, "review-run", lambda old: wrap(sentence), "rst", path)
    return replace_block(text, "review-table",
                         lambda old: strip_blank(rewrite_review_table(old, cells, path)), "rst", path, COLUMN_NOTE)


def wrap(paragraph, width=110):
    """A generated paragraph as lines, never broken inside `code` or between a figure and its unit."""
    keep = re.sub(r"`[^`]*`", lambda match: match.group(0).replace(" ", "\0"), paragraph)
    keep = re.sub(r"(?<=\d) (?=[A-Za-z%])", "\0", keep)  # a figure and its unit
    return [line.replace("\0", " ") for line in textwrap.wrap(keep, width, break_on_hyphens=False,
                                                              break_long_words=False)]


def strip_blank(lines):
    while lines and not lines[0].strip():
        lines = lines[1:]
    while lines and not lines[-1].strip():
        lines = lines[:-1]
    return lines


def build_tables(run, name, readme, review, figures):
    """README.md's results and the design review's figures from a run, as path -> bytes."""
    run = Path(run)
    corners, rows, corner_specs = read_rows(LIMITS, PROJECT)
    report = read_report(run / "report.json")
    records = read_values(run / "spec" / "values.csv")
    items = report_items(report)
    templates = read_templates(figures)
    context = {"name": name, "rows": rows, "records": records, "items": items, "report": report,
               "corner_specs": corner_specs, "quotes": Quotes(run, corners, rows, records, items)}
    readme_text = rewrite_readme(Path(readme).read_text(), context, readme)
    review_text = rewrite_review(Path(review).read_text(), context, templates, review)
    print(f"datasheet: README results and {len(templates)} design review figures from {run}", flush=True)
    return {Path(readme): readme_text.encode(), Path(review): review_text.encode()}


def bode_common_modes(rows):
    """The common modes of the ugf row, at which the follower bench runs."""
    spec = next((spec for spec in rows if spec["name"] == BODE_ROW), None)
    common_modes = (spec or {}).get("at", {}).get("cm")
    if not common_modes:
        raise DataError(f"{LIMITS}: row {BODE_ROW} names no common modes")
    return [str(cm) for cm in common_modes]


def least_margin(rows):
    """The pm row's least phase margin, in degrees."""
    return row_spec(rows, "pm", "min")["min"]


def build_bode(run, name):
    """Only the Bode plot, from a run of the follower bench alone (signoff sim ... follower)."""
    folder = Path(run) / "spec" / "follower"
    corners, rows, _ = read_rows(LIMITS, PROJECT)
    bode = read_bode(folder, bode_corners(folder), bode_common_modes(rows))
    print(f"datasheet: {len(bode)} follower loop-gain tables from {folder}", flush=True)
    return {"datasheet_bode.png": plot_bode(bode, corners, least_margin(rows), name)}


def build(run, name, readme=README, review=REVIEW, figures=FIGURES):
    """Read the run and return the datasheet's files as name -> bytes and the README's and the design
    review's new text as path -> bytes, before anything is written."""
    run = Path(run)
    spec_folder = run / "spec"
    corners, rows, corner_specs = read_rows(LIMITS, PROJECT)
    report = read_report(run / "report.json")

    # every figure and row
    records = read_values(spec_folder / "values.csv")
    print(f"datasheet: {len(records)} figures from {spec_folder / 'values.csv'}", flush=True)
    summaries = [(spec, summarise(spec, records)) for spec in rows]
    known = {spec["name"] for spec in rows}
    for stray in sorted({record["row"] for record in records} - known):
        print(f"datasheet: note: row {stray} of values.csv is in no configuration; left out", file=sys.stderr)

    # the limits drawn and quoted, each from its row
    settling_spec = row_spec(rows, SETTLING_ROW, "max")
    flat_limit = row_spec(rows, FLAT_ROW, "max")["max"]
    trim_spec = row_spec(rows, TRIM_ROW, "max")

    # benches read directly
    spread = read_spread(spec_folder / "spread", corner_specs)
    print(f"datasheet: {len(spread)} spread tables", flush=True)
    samples = trim_spec.get("samples", 20)
    trim = read_trim(spec_folder / "trim", corners, samples)
    print(f"datasheet: {sum(len(items) for items in trim.values())} trim samples", flush=True)
    drift = read_drift(spec_folder / "drift", corners)
    budget = read_budget(spec_folder / "model", corners)
    curves = {}
    for corner in (TYPICAL,) + EXTREMES:
        for rng in RANGE_CODES:
            curves[(corner, rng)] = read_gm(spec_folder / "gm", corner, rng)
    print(f"datasheet: {len(curves)} gm sweeps", flush=True)
    common_modes = bode_common_modes(rows)
    bode = read_bode(spec_folder / "follower", (TYPICAL,) + EXTREMES, common_modes)
    print(f"datasheet: {len(bode)} follower loop-gain tables", flush=True)
    gmloop_spec = row_spec(rows, GMLOOP_ROW, "min")
    gmloop_cms = [str(cm) for cm in gmloop_spec.get("at", {}).get("cm", [])]
    if not gmloop_cms:
        raise DataError(f"{LIMITS}: row {GMLOOP_ROW} names no common modes")
    gmloop = read_gmloop(spec_folder / "gmloop", corners, gmloop_cms)
    print(f"datasheet: gm-loop margins at {len(gmloop)} corners", flush=True)
    noise_row = noise_spec(rows)
    noise = read_noise(spec_folder / "noise", (TYPICAL,) + EXTREMES)
    print(f"datasheet: {len(noise)} noise spectra", flush=True)

    pages = build_tables(run, name, readme, review, figures)
    rings = read_ring_by_ibias(spec_folder / "recovery_bias")
    context = {
        "name": name,
        "verdict": report.get("verdict", "unknown"),
        "pins": read_pins(readme, pages[Path(readme)].decode()),
        "rings": rings,
        "reading_ratio": read_reading_ratio(TARGET),
        "corner_specs": corner_specs,
        "summaries": summaries,
        "pending": read_pending(PENDING),
        "report_items": report_items(report),
        "extracted": read_extracted(run / "netlists"),
        "trim_summary": trim_summary(trim),
        "samples": samples,
        "drift": drift,
        "drift_limit": row_spec(rows, DRIFT_ROW, "max")["max"],
        "flat_limit": flat_limit,
        "budget": budget,
        "bode_cms": join_words(cm_text(cm) for cm in common_modes),
        "spread": spread,
        "gmloop": gmloop,
        "gmloop_cms": join_words(cm_text(cm) for cm in gmloop_cms),
        "gmloop_limit": gmloop_spec["min"],
        "settling_spec": settling_spec,
        "noise_spec": noise_row,
        "noise": noise,
    }
    files = {
        "datasheet_gmt.png": plot_gm(curves, corners, flat_limit, name),
        "datasheet_bode.png": plot_bode(bode, corners, least_margin(rows), name),
        "datasheet_trim.png": plot_trim(trim, corners, trim_spec["max"], name),
        "datasheet_settling.png": plot_settling(spread, corners, settling_spec["max"], name),
        "datasheet_noise.png": plot_noise(noise, corners, noise_row["max"], name),
        "datasheet.md": write_sheet(context).encode(),
    }
    return files, pages


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="writes doc/datasheet.md and its plots, README.md's results and the design review's figure "
                    "column from a sign-off run")
    parser.add_argument("--run", default="build/signoff/bulrail", help="the sign-off run folder")
    parser.add_argument("--name", required=True,
                        help='the run\'s name, for example "clean-clone run of commit abc1234, 27 min 10 s"')
    parser.add_argument("--out", default=str(ROOT / "doc"), help="folder for datasheet.md and its plots")
    parser.add_argument("--readme", default=str(README), help="the README whose results blocks are rewritten")
    parser.add_argument("--review", default=str(REVIEW), help="the design review whose figures are rewritten")
    parser.add_argument("--figures", default=str(FIGURES), help="the design review's figure templates")
    only = parser.add_mutually_exclusive_group()
    only.add_argument("--bode-only", action="store_true",
                      help="write only datasheet_bode.png, from a run of the follower bench alone; "
                           "tt must be in it, and each crossed corner that it holds is plotted")
    only.add_argument("--tables-only", action="store_true",
                      help="rewrite only README.md's results and the design review's figures, which need no "
                           "spread bench; the datasheet is left as it is")
    arguments = parser.parse_args(argv)
    if not arguments.name.strip():
        parser.error("--name is empty")
    name = arguments.name.strip()

    # plot without a display
    if not arguments.tables_only:
        try:
            import matplotlib
        except ImportError:
            print("datasheet: needs matplotlib; run: python3 -m pip install matplotlib", file=sys.stderr)
            return 1
        matplotlib.use("Agg")

    try:
        if arguments.bode_only:
            sheet, pages = build_bode(arguments.run, name), {}
        elif arguments.tables_only:
            sheet, pages = {}, build_tables(arguments.run, name, arguments.readme, arguments.review,
                                            arguments.figures)
        else:
            sheet, pages = build(arguments.run, name, arguments.readme, arguments.review, arguments.figures)
    except DataError as error:
        print(f"datasheet: {error}; nothing written", file=sys.stderr)
        return 1

    # write only once everything was read
    files = {Path(arguments.out) / filename: data for filename, data in sheet.items()}
    files.update(pages)
    for path, data in files.items():
        path.write_bytes(data)
        print(f"datasheet: wrote {path} ({len(data) // 1024} kB)", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
