"""bulrail gm extractor"""

import argparse
import math
import os
import sys

import numpy as np

COLUMNS = ("cm", "cmdown", "vid", "in", "ip", "iout")

# a reversed pair gives a slope below this share of the largest gmT
REVERSED_SHARE = 0.01

# cm window edges tolerate rounding of VDD - margin
EDGE_TOLERANCE = 1e-9

# the sweep's two passes must meet on the same common modes
PASS_TOLERANCE = 1e-6


def read_table(path):
    """Read gm.dat as written by ngspice wrdata with wr_singlescale and wr_vecnames.

    wrdata always writes the plot's scale first, so with `setscale cm` the header is
    "cm cmdown vid ..."; naming cm again in the wrdata list repeats it, which is accepted
    when the copies agree. Each row pairs a point of the sweep's rising pass (cm) with the
    same point of its falling pass (cmdown), and the two must agree. Returns a dict of float
    arrays by column name.
    """
    # open the file
    if not os.path.isfile(path):
        raise ValueError(f"{path}: no such file (did the bench's wrdata run?)")
    with open(path) as handle:
        lines = [(number, line.split()) for number, line in enumerate(handle, start=1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise ValueError(f"{path}: empty file")

    # take names from the header
    header_number, names = lines[0]
    for name in names:
        if _parses_as_float(name):
            raise ValueError(f"{path}:{header_number}: header holds a number ({name!r}), "
                             "not column names (set wr_vecnames before wrdata)")
    missing = [name for name in COLUMNS if name not in names]
    if missing:
        raise ValueError(f"{path}: missing column(s) {', '.join(missing)}; "
                         f"header has {' '.join(names)}")

    # parse every row
    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise ValueError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        row = []
        for name, field in zip(names, fields):
            try:
                value = float(field)
            except ValueError:
                raise ValueError(f"{path}:{number}: column {name}: unparsable value {field!r}") from None
            if not math.isfinite(value):
                raise ValueError(f"{path}:{number}: column {name}: non-finite value {field!r}")
            row.append(value)
        rows.append(row)
    if len(rows) < 3:
        raise ValueError(f"{path}: {len(rows)} data row(s), at least 3 are needed")
    data = np.array(rows, dtype=float)

    # collect columns, first copy of a repeated name
    table = {}
    for index, name in enumerate(names):
        if name not in table:
            table[name] = data[:, index].copy()
        elif name in COLUMNS and not np.array_equal(table[name], data[:, index]):
            raise ValueError(f"{path}: column {name} appears twice with different values")

    # check the sweep
    steps = np.diff(table["cm"])
    if np.any(steps <= 0):
        bad = int(np.argmax(steps <= 0)) + 1
        raise ValueError(f"{path}: cm not strictly increasing at data row {bad + 1} "
                         f"(cm = {table['cm'][bad]:g} after {table['cm'][bad - 1]:g})")
    apart = np.abs(table["cmdown"] - table["cm"])
    if np.any(apart > PASS_TOLERANCE):
        bad = int(np.argmax(apart))
        raise ValueError(f"{path}: the falling pass is at cm = {table['cmdown'][bad]:g} where the rising "
                         f"pass is at {table['cm'][bad]:g} (data row {bad + 1}); the two passes are out of step")
    zero = table["vid"] == 0
    if np.any(zero):
        bad = int(np.argmax(zero))
        raise ValueError(f"{path}: vid is zero at cm = {table['cm'][bad]:g}")
    return table


def transconductances(table, report=None):
    """Return (cm, gm_n, gm_p, gmt) in A/V from a table of read_table.

    A pair slope below -1 % of the largest gmT is a reversed pair and raises; a smaller
    negative slope is noise of a pair that is off and is clipped to zero. If report is a
    dict, it receives the clipped counts as clipped_n and clipped_p.
    """
    # take small-signal slopes per volt of Vid
    cm = np.asarray(table["cm"], dtype=float)
    vid = np.asarray(table["vid"], dtype=float)
    gm_n = np.asarray(table["in"], dtype=float) / vid
    gm_p = -np.asarray(table["ip"], dtype=float) / vid
    gmt = gm_n + gm_p

    # reject a reversed pair
    largest = float(np.max(gmt))
    if largest <= 0:
        raise ValueError(f"gmT is nowhere positive (largest {largest:.4g} A/V): "
                         "a reversed pair or swapped probes")
    bound = -REVERSED_SHARE * largest
    for label, slope in (("gm_n", gm_n), ("gm_p", gm_p)):
        if np.any(slope < bound):
            worst = int(np.argmin(slope))
            raise ValueError(f"{label} = {slope[worst] * 1e6:.4g} uA/V at cm = {cm[worst]:g} V, "
                             f"below -1 % of the largest gmT ({largest * 1e6:.4g} uA/V): "
                             "a reversed pair or swapped probes")

    # clip off-pair noise
    clipped_n = int(np.count_nonzero(gm_n < 0))
    clipped_p = int(np.count_nonzero(gm_p < 0))
    gm_n = np.where(gm_n < 0, 0.0, gm_n)
    gm_p = np.where(gm_p < 0, 0.0, gm_p)
    if report is not None:
        report["clipped_n"] = clipped_n
        report["clipped_p"] = clipped_p
    return cm, gm_n, gm_p, gm_n + gm_p


def output_gm(table):
    """Output transconductance in A/V: servo current into the output branch per volt of Vid."""
    return np.asarray(table["iout"], dtype=float) / np.asarray(table["vid"], dtype=float)


def loss_pct(cm, gout, gmt, low, high):
    """Largest |1 - gout/gmT| in percent over cm in [low, high]; positive gout/gmT is required."""
    inside = _window(cm, low, high)
    ratio = np.asarray(gout, dtype=float)[inside] / np.asarray(gmt, dtype=float)[inside]
    if np.any(ratio <= 0):
        worst = float(np.asarray(cm, dtype=float)[inside][int(np.argmin(ratio))])
        raise ValueError(f"output transconductance has the wrong sign at cm = {worst:g} V "
                         "(servo reversed or output branch swapped)")
    return float(np.max(np.abs(1.0 - ratio)) * 100.0)


def _window(cm, low, high):
    """Mask of cm in [low, high]; at least 3 points."""
    cm = np.asarray(cm, dtype=float)
    inside = (cm >= low - EDGE_TOLERANCE) & (cm <= high + EDGE_TOLERANCE)
    count = int(np.count_nonzero(inside))
    if count < 3:
        raise ValueError(f"{count} sweep point(s) in cm window [{low:g}, {high:g}] V, at least 3 are needed")
    return inside


def mean_gmt(cm, gmt, low, high):
    """Mean gmT over cm in [low, high]."""
    return float(np.mean(np.asarray(gmt, dtype=float)[_window(cm, low, high)]))


def deviation_pct(cm, gmt, low, high):
    """Largest |gmT/mean - 1| in percent over cm in [low, high]."""
    values = np.asarray(gmt, dtype=float)[_window(cm, low, high)]
    mean = float(np.mean(values))
    if mean <= 0:
        raise ValueError(f"mean gmT over [{low:g}, {high:g}] V is {mean:.4g} A/V, not positive")
    return float(np.max(np.abs(values / mean - 1.0)) * 100.0)


def overlap_mv(cm, gm_n, gm_p, gmt, share=0.10):
    """Width in mV of the widest cm interval where both pairs give at least share of gmT.

    Both margins gm - share*gmT are taken linear between sweep points, so each step
    holds at most one piece; pieces that touch are joined.
    """
    cm = np.asarray(cm, dtype=float)
    gmt = np.asarray(gmt, dtype=float)
    margin_n = np.asarray(gm_n, dtype=float) - share * gmt
    margin_p = np.asarray(gm_p, dtype=float) - share * gmt

    # count a point where neither pair conducts as outside
    largest = float(np.max(gmt)) if len(gmt) else 0.0
    if largest <= 0:
        return 0.0
    dead = gmt <= 0
    floor = -share * largest
    margin_n = np.where(dead, floor, margin_n)
    margin_p = np.where(dead, floor, margin_p)

    # find the piece in each step
    pieces = []
    for index in range(len(cm) - 1):
        start, end = 0.0, 1.0
        for margin in (margin_n, margin_p):
            left, right = margin[index], margin[index + 1]
            if left >= 0 and right >= 0:
                continue
            if left < 0 and right < 0:
                start, end = 1.0, 0.0
                break
            crossing = left / (left - right)
            if left >= 0:
                end = min(end, crossing)
            else:
                start = max(start, crossing)
        if start <= end:
            width = cm[index + 1] - cm[index]
            pieces.append((index, start, end, cm[index] + start * width, cm[index] + end * width))

    # join touching pieces and keep the widest
    widest = 0.0
    run_start = None
    previous = None
    for index, start, end, low, high in pieces:
        joined = (previous is not None and previous[0] == index - 1
                  and previous[2] == 1.0 and start == 0.0)
        if not joined:
            run_start = low
        widest = max(widest, high - run_start)
        previous = (index, start, end)
    return widest * 1000.0


def figures(table, low, high, report=None):
    """The gm bench's figures by name from a table of read_table, over cm in [low, high]."""
    cm, gm_n, gm_p, gmt = transconductances(table, report)
    inside = _window(cm, low, high)
    gout = output_gm(table)
    return {
        "dev_pct": deviation_pct(cm, gmt, low, high),
        "overlap_mv": overlap_mv(cm, gm_n, gm_p, gmt),
        "gmt_mean_us": mean_gmt(cm, gmt, low, high) * 1e6,
        "gmt_min_us": float(np.min(gmt[inside])) * 1e6,
        "gmt_max_us": float(np.max(gmt[inside])) * 1e6,
        "gout_min_us": float(np.min(gout[inside])) * 1e6,
        "gout_max_us": float(np.max(gout[inside])) * 1e6,
        "loss_pct": loss_pct(cm, gout, gmt, low, high),
    }


def _parses_as_float(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def main(argv=None):
    parser = argparse.ArgumentParser(description="gmT figures from the gm bench's gm.dat")
    parser.add_argument("table", help="gm.dat written by the gm bench")
    parser.add_argument("--vdd", type=float, required=True, help="supply in V")
    parser.add_argument("--margin", type=float, default=0.05,
                        help="cm window is [margin, vdd - margin] in V (default 0.05)")
    arguments = parser.parse_args(argv)

    try:
        # check the window
        low, high = arguments.margin, arguments.vdd - arguments.margin
        if not high > low:
            raise ValueError(f"empty cm window [{low:g}, {high:g}] V from --vdd and --margin")

        # extract the figures
        report = {}
        found = figures(read_table(arguments.table), low, high, report)
    except ValueError as error:
        print(f"gmx: {error}", file=sys.stderr)
        return 1

    # print the figures
    clipped = report["clipped_n"] + report["clipped_p"]
    if clipped:
        print(f"gmx: {clipped} small negative off-pair slope(s) clipped to zero", file=sys.stderr)
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
