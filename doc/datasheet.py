"""bulrail datasheet"""

import argparse
import csv
import io
import json
import math
import re
import sys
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

TYPICAL = "tt"
EXTREMES = ("ss_cold_reslow", "ff_hot_reshigh")
RANGE_CODES = {0: 100, 1: 150, 2: 200}
TRIM_LIMIT_PCT = 5.0
FLAT_LIMIT_PCT = 8.0
BODE_ROW = "ugf"  # its common modes are the Bode plot's
BODE_RANGE = 1  # 150 uA/V, the ugf row's range code
BODE_COLUMNS = ["frequency", "loop_db", "loop_deg"]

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
    "gm_loop_pm": "gm-control loop phase margin",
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
    "review_r8_slew_up": "rising slew rate",
    "review_r8_slew_down": "falling slew rate",
    "review_r6_noise": "input noise at 10 kHz at the common-mode ends",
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


def read_bode_table(path):
    """A loop-gain table of the follower bench: (frequency in Hz, gain in dB, phase in deg)."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: no such file (the follower bench of this run kept no loop-gain table)")
    lines = path.read_text().splitlines()
    header = lines[0].split() if lines else []
    if header != BODE_COLUMNS:
        raise DataError(f"{path}: header is {' '.join(header) or 'empty'}, not {' '.join(BODE_COLUMNS)}")

    # parse every point
    points = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(BODE_COLUMNS):
            raise DataError(f"{path}:{number}: {len(fields)} fields, the header has {len(BODE_COLUMNS)}")
        try:
            point = [float(field) for field in fields]
        except ValueError:
            raise DataError(f"{path}:{number}: {line.strip()!r} is not {len(BODE_COLUMNS)} numbers") from None
        if not all(math.isfinite(value) for value in point):
            raise DataError(f"{path}:{number}: {line.strip()!r} is not finite")
        points.append(point)
    if len(points) < 2:
        raise DataError(f"{path}: {len(points)} points, at least 2 expected")
    frequency, gain, phase = np.array(points).T
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise DataError(f"{path}: frequencies are not positive and rising")
    return frequency, gain, phase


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


def read_pins(path):
    """The README's pin table, as its markdown lines."""
    lines = Path(path).read_text().splitlines()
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


def corner_colours(corners):
    return dict(zip(corners, ("black", "tab:blue", "tab:red", "tab:cyan", "tab:orange", "tab:green")))


def plot_gm(curves, corners, name):
    """gmT over common mode and its deviation from its own mean, each corner and range code."""
    import matplotlib.pyplot as plt

    colours = corner_colours(corners)
    styles = {0: "-", 1: "--", 2: ":"}
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(8, 6), sharex=True, height_ratios=(3, 2))
    for (corner, rng), (cm, gmt) in curves.items():
        mean = np.mean(gmt)
        top.plot(cm, gmt, styles[rng], color=colours[corner], linewidth=1.2)
        bottom.plot(cm, (gmt / mean - 1) * 100, styles[rng], color=colours[corner], linewidth=1.2)
    for limit in (-FLAT_LIMIT_PCT, FLAT_LIMIT_PCT):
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
    figure.text(0.01, 0.005, name, fontsize=7, color="grey")
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    data = png(figure, name, "bulrail gmT over common mode")
    plt.close(figure)
    return data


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
    figure.text(0.01, 0.005, name, fontsize=7, color="grey")
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    data = png(figure, name, "bulrail follower loop gain")
    plt.close(figure)
    return data


def plot_trim(trim, corners, name):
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
    for limit in (-TRIM_LIMIT_PCT, TRIM_LIMIT_PCT):
        right.axhline(limit, color="grey", linewidth=0.8)
    right.legend(fontsize=8, loc="upper right")
    left.set_title("untrimmed, 150 uA/V", fontsize=10)
    right.set_title("after the one trim, each range code", fontsize=10)
    left.set_ylabel("mean gmT / nominal - 1 (%)")
    for axes in (left, right):
        axes.set_xticks(range(len(corners)), corners, rotation=30, fontsize=8, ha="right")
        axes.grid(True, linewidth=0.3)
    figure.text(0.01, 0.005, name, fontsize=7, color="grey")
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    data = png(figure, name, "bulrail gmT error before and after trim")
    plt.close(figure)
    return data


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
    ]
    out += [
        "## Operating conditions",
        "",
    ]
    out += table(["condition", "value"], [
        ["supply VDD - VSS", "1.62 to 1.98 V"],
        ["temperature", "-20 to 85 C"],
        ["bias current into IBIAS", "10 uA"],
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
            "The design review's limit is 5 %.", ""]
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
            "the specification's 8 %.", "",
            "![gmT over common mode at the three range codes](datasheet_gmt.png)", "",
            f"The follower's loop gain and phase from the follower bench of the {name}, at 150 uA/V after the "
            f"trim, into 10 pF parallel 50 kOhm, at common modes {context['bode_cms']}, at tt and the two "
            "crossed corners; the grey lines mark 0 dB and the phase of the specification's least margin.", "",
            "![Follower loop gain and phase at three common modes](datasheet_bode.png)", ""]

    # layout
    out += ["## Layout", "",
            "The drawn core holds the input pairs with their replicas, the comparator and the Rref strings.", "",
            "![The drawn core: pairs, comparator and rref](core_layout.png)", ""]
    return "\n".join(out)


def bode_common_modes(rows):
    """The common modes of the ugf row, at which the follower bench runs."""
    spec = next((spec for spec in rows if spec["name"] == BODE_ROW), None)
    common_modes = (spec or {}).get("at", {}).get("cm")
    if not common_modes:
        raise DataError(f"{LIMITS}: row {BODE_ROW} names no common modes")
    return [str(cm) for cm in common_modes]


def least_margin(rows):
    """The pm row's least phase margin, in degrees."""
    spec = next((spec for spec in rows if spec["name"] == "pm"), None)
    if not spec or "min" not in spec:
        raise DataError(f"{LIMITS}: row pm has no min")
    return spec["min"]


def build_bode(run, name):
    """Only the Bode plot, from a run of the follower bench alone (signoff sim ... follower)."""
    folder = Path(run) / "spec" / "follower"
    corners, rows, _ = read_rows(LIMITS, PROJECT)
    bode = read_bode(folder, bode_corners(folder), bode_common_modes(rows))
    print(f"datasheet: {len(bode)} follower loop-gain tables from {folder}", flush=True)
    return {"datasheet_bode.png": plot_bode(bode, corners, least_margin(rows), name)}


def build(run, name):
    """Read the run and return the datasheet's files as name -> bytes, before anything is written."""
    run = Path(run)
    spec_folder = run / "spec"
    corners, rows, corner_specs = read_rows(LIMITS, PROJECT)
    report_path = run / "report.json"
    if not report_path.is_file():
        raise DataError(f"{report_path}: no such file (is the run complete?)")
    report = json.loads(report_path.read_text())

    # every figure and row
    records = read_values(spec_folder / "values.csv")
    print(f"datasheet: {len(records)} figures from {spec_folder / 'values.csv'}", flush=True)
    summaries = [(spec, summarise(spec, records)) for spec in rows]
    known = {spec["name"] for spec in rows}
    for stray in sorted({record["row"] for record in records} - known):
        print(f"datasheet: note: row {stray} of values.csv is in no configuration; left out", file=sys.stderr)

    # benches read directly
    samples = next(spec.get("samples", 20) for spec in rows if spec["name"] == "trim_err")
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

    context = {
        "name": name,
        "verdict": report.get("verdict", "unknown"),
        "pins": read_pins(README),
        "reading_ratio": read_reading_ratio(TARGET),
        "corner_specs": corner_specs,
        "summaries": summaries,
        "pending": read_pending(PENDING),
        "report_items": {item["name"]: item for item in report.get("checks", {}).get("spec", {}).get("items", [])},
        "extracted": read_extracted(run / "netlists"),
        "trim_summary": trim_summary(trim),
        "samples": samples,
        "drift": drift,
        "budget": budget,
        "bode_cms": join_words(cm_text(cm) for cm in common_modes),
    }
    return {
        "datasheet_gmt.png": plot_gm(curves, corners, name),
        "datasheet_bode.png": plot_bode(bode, corners, least_margin(rows), name),
        "datasheet_trim.png": plot_trim(trim, corners, name),
        "datasheet.md": write_sheet(context).encode(),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="writes doc/datasheet.md and its plots from a sign-off run")
    parser.add_argument("--run", default="build/signoff/bulrail", help="the sign-off run folder")
    parser.add_argument("--name", required=True,
                        help='the run\'s name, for example "clean-clone run of commit abc1234, 27 min 10 s"')
    parser.add_argument("--out", default=str(ROOT / "doc"), help="folder for datasheet.md and its plots")
    parser.add_argument("--bode-only", action="store_true",
                        help="write only datasheet_bode.png, from a run of the follower bench alone; "
                             "tt must be in it, and each crossed corner that it holds is plotted")
    arguments = parser.parse_args(argv)
    if not arguments.name.strip():
        parser.error("--name is empty")

    # plot without a display
    try:
        import matplotlib
    except ImportError:
        print("datasheet: needs matplotlib; run: python3 -m pip install matplotlib", file=sys.stderr)
        return 1
    matplotlib.use("Agg")

    try:
        make = build_bode if arguments.bode_only else build
        files = make(arguments.run, arguments.name.strip())
    except DataError as error:
        print(f"datasheet: {error}; nothing written", file=sys.stderr)
        return 1

    # write only once everything was read
    for filename, data in files.items():
        path = Path(arguments.out) / filename
        path.write_bytes(data)
        print(f"datasheet: wrote {path} ({len(data) // 1024} kB)", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
