"""bulrail gmT model against the transistors"""

import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import gmt  # noqa: E402
import gmx  # noqa: E402
import spicerun  # noqa: E402

RANGE = 1
TRIM = 8
MARGIN = 0.05

# the loop blocks and the gm sweep share one common-mode grid, 22 points at 1.8 V
CM_STEP = 0.08

# tails' control currents, a factor 2 apart, spanning both pairs on to one pair alone at every corner
CONTROLS = (0.6e-6, 1.2e-6, 2.4e-6, 4.8e-6, 9.6e-6)

# replica I-V reaches this factor beyond the smallest and largest currents of the balance
SPAN_MARGIN = 1.25
SPAN_ATTEMPTS = 3

# O1 and O2 sit at the summing stage's cascode level
CASCODE_LEVEL = 0.33

# the noise bench's source resistance on INP
SOURCE_OHMS = 1e3


def read_columns(path, names):
    """Columns of a wrdata table by header name, first copy of a repeated name; every value finite."""
    if not Path(path).is_file():
        raise ValueError(f"{path}: no such file")
    lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise ValueError(f"{path}: no data rows")
    header = lines[0]
    try:
        data = np.array([[float(field) for field in row] for row in lines[1:]])
    except ValueError as error:
        raise ValueError(f"{path}: unparsable value ({error})") from None
    if data.shape[1] != len(header) or not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: ragged or non-finite table")
    columns = {}
    for name in names:
        if name not in header:
            raise ValueError(f"{path}: no column {name}")
        columns[name] = data[:, header.index(name)]
    return columns


def need(values, names, label):
    """The named figures of one deck's log, each present and finite."""
    missing = [name for name in names if name not in values or not np.isfinite(values[name])]
    if missing:
        raise ValueError(f"{label}: no value for {', '.join(missing)}")
    return [values[name] for name in names]


def fold_ratio(netlist):
    """Fold source width over the BFOLD reference's, from the fold cell in the run's netlist."""
    fold = re.search(r"(?ims)^\.subckt fold\b(.*?)^\.ends", netlist)
    if not fold:
        raise ValueError("no fold cell in the netlist")
    widths = {}
    for name in ("XMPREF", "XMPSOURCE1"):
        found = re.search(rf"(?im)^{name}\s.*?\bw=([0-9.eE+-]+)", fold.group(1))
        if not found:
            raise ValueError(f"fold: no {name}")
        widths[name] = float(found.group(1))
    return widths["XMPSOURCE1"] / widths["XMPREF"]


def comparator_figures(head):
    """dV, gmf, T1's level and offset, Ib and Rref at the code from the comparator's blocks."""
    values, _ = spicerun.run("model_comparator.sp", {"rng": RANGE, "trim": TRIM, "vout": CASCODE_LEVEL},
                             head, "model_comparator")
    names = ("dv_mv", "va", "vab_mv", "vcd_mv", "ib_ua", "ib4_ua", "rcd_kohm",
             "gm26_us", "gm27_us", "gm28_us", "gm29_us")
    dv_mv, va, vab_mv, vcd_mv, ib_ua, ib4_ua, rcd_kohm, gm26, gm27, gm28, gm29 = need(values, names, "comparator")
    if not (dv_mv > 0 and rcd_kohm > 0 and ib_ua > 0 and vab_mv > 0):
        raise ValueError(f"comparator: implausible bias (dV {dv_mv} mV, R_CD {rcd_kohm} kOhm, Ib {ib_ua} uA)")
    rref = rcd_kohm * 1e3 / 2
    dv = dv_mv * 1e-3
    v_cd = abs(vcd_mv) * 1e-3
    return {
        "dv": dv,
        "level_a": va,
        "rref": rref,
        "bias_t2": (ib_ua + ib4_ua) * 1e-6 / 2,
        "gmf2": gmt.gmf2_from_balance(dv, v_cd, rref),
        "gm_t1_over_t2": (gm26 + gm27) / (gm28 + gm29),
        "offset_ratio": 1.0 - dv_mv / vab_mv,
        "v_cd": v_cd,
    }


def loop_tables(head, level_a, vdd, ut):
    """Tables against the control current at each common mode from the loop's blocks."""
    params = {"rng": RANGE, "trim": TRIM, "cmstep": CM_STEP, "margin": MARGIN, "va": level_a}
    params.update({f"ictl{index + 1}": control for index, control in enumerate(CONTROLS)})
    _, folder = spicerun.run("model_loop.sp", params, head, "model_loop")
    names = ("cm", "ictl", "vid", "in", "ip", "tailn", "tailp", "convn", "convp", "biasa", "biasb", "fold")
    table = read_columns(folder / "loop.dat", names)
    if np.any(table["vid"] == 0):
        raise ValueError("loop.dat: vid is zero")

    # one group of rows a common mode
    count = len(CONTROLS)
    if len(table["cm"]) % count:
        raise ValueError("loop.dat: rows are not whole groups of control currents")
    points = []
    for start in range(0, len(table["cm"]), count):
        rows = slice(start, start + count)
        controls = table["ictl"][rows]
        gm_n = np.maximum(table["in"][rows] / table["vid"][rows], 1e-12)
        gm_p = np.maximum(-table["ip"][rows] / table["vid"][rows], 1e-12)
        tail_n = table["tailn"][rows]
        tail_p = table["tailp"][rows]
        points.append({
            "cm": float(table["cm"][start]),
            "tail_n": gmt.Table(controls, tail_n),
            "tail_p": gmt.Table(controls, tail_p),
            "conv_n": gmt.Table(controls, table["convn"][rows]),
            "conv_p": gmt.Table(controls, table["convp"][rows]),
            "bias_t1": gmt.Table(controls, (table["biasa"][rows] + table["biasb"][rows]) / 2),
            "slope_n": gmt.Table(controls, gmt.slope_factor(tail_n, gm_n, ut)),
            "slope_p": gmt.Table(controls, gmt.slope_factor(tail_p, gm_p, ut)),
            "fold_reference": gmt.Table(controls, np.abs(table["fold"][rows])),
        })
    return points


def replica_fits(head, level_a, low, high, v_ab, ut, label):
    """Each replica kind's slope factor and gds against its tail current, from its I-V from low to high."""
    _, folder = spicerun.run("model_replicas.sp", {"va": level_a, "ilow": low, "ihigh": high, "vab": v_ab},
                             head, label)
    table = read_columns(folder / "replicas.dat", ("kind", "tail", "vdiff", "chord"))
    fits = []
    for which in (0, 1):
        rows = table["kind"] == which
        tails, slopes, conductances = [], [], []
        for current in np.unique(table["tail"][rows]):
            chosen = rows & (table["tail"] == current)
            slope, conductance = gmt.fit_replica(table["vdiff"][chosen], table["chord"][chosen], current, ut)
            tails.append(current)
            slopes.append(slope)
            conductances.append(conductance)
        if len(tails) < 2:
            raise ValueError("replicas.dat: fewer than two tail currents of a kind")
        fits.append(gmt.Replicas(tails, slopes, conductances))
        print(f"replica kind {'NP'[which]}: n " + " ".join(f"{value:.4f}" for value in slopes)
              + " at " + " ".join(f"{value * 1e6:.3g}" for value in tails) + " uA", flush=True)
    return fits


def transistor_sweep(head, vdd):
    """(cm, gmT) of the amplifier's own gm sweep at this corner."""
    _, folder = spicerun.run("gm.sp", {"rng": RANGE, "trim": TRIM, "cmstep": CM_STEP, "margin": MARGIN},
                             head, "model_gm")
    cm, _, _, gmt_values = gmx.transconductances(gmx.read_table(folder / "gm.dat"))
    return cm, gmt_values


def main():
    head = spicerun.header()
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    ut = gmt.thermal_voltage(temp)
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()

    # comparator, reference resistor and T2's balance
    comparator = comparator_figures(head)
    v_ab_estimate, current = gmt.balance(comparator["dv"], comparator["gmf2"], comparator["gmf2"],
                                         comparator["rref"], comparator["offset_ratio"])
    print(f"rref_kohm = {comparator['rref'] / 1e3:.5g}")
    print(f"dv_mv = {comparator['dv'] * 1e3:.5g}")
    print(f"gmf2_us = {comparator['gmf2'] * 1e6:.5g}")

    # loop blocks over common mode, then each replica kind around the currents that it carries
    points = loop_tables(head, comparator["level_a"], vdd, ut)
    middle = points[len(points) // 2]
    centre = np.sqrt(CONTROLS[0] * CONTROLS[-1])
    tail = 0.5 * (middle["conv_n"](centre) + middle["conv_p"](centre))
    low, high = tail / 2, tail * 2
    for attempt in range(SPAN_ATTEMPTS):
        label = "model_replicas" if attempt == 0 else f"model_replicas_span{attempt}"
        replicas_n, replicas_p = replica_fits(head, comparator["level_a"], low, high, v_ab_estimate, ut, label)

        # predict gmT at each common mode
        predicted = []
        for point in points:
            value, gm_n, gm_p, control, v_ab = gmt.loop_gmt(point, comparator, replicas_n, replicas_p, ut)
            predicted.append((point["cm"], value, gm_n, gm_p, control, v_ab))

        # stop once the replica I-V spans every current of the balance, else widen it to them
        carried = [point[kind](row[4]) for point, row in zip(points, predicted) for kind in ("conv_n", "conv_p")]
        carried = [current for current in carried if current > 0.05 * max(carried)]
        if attempt > 0 and replicas_n.covers(carried) and replicas_p.covers(carried):
            break
        low, high = min(carried) / SPAN_MARGIN, max(carried) * SPAN_MARGIN
    else:
        raise ValueError(f"the replica I-V does not span the balance currents after {SPAN_ATTEMPTS} fits")
    print(f"replica I-V spans {min(carried) * 1e6:.4g} to {max(carried) * 1e6:.4g} uA of the balance", flush=True)

    # the transistors at the same corner
    cm, simulated = transistor_sweep(head, vdd)
    if len(cm) != len(predicted) or np.max(np.abs(cm - [row[0] for row in predicted])) > 1e-6:
        raise ValueError("the gm sweep and the loop blocks have different common modes")

    # compare over 0.05 V to VDD - 0.05 V
    print("cm_v gmt_model_us gmt_transistor_us error_pct gm_n_us gm_p_us control_ua v_ab_mv")
    errors = []
    for (common_mode, value, gm_n, gm_p, control, v_ab), measured in zip(predicted, simulated):
        error = (value / measured - 1) * 100
        if MARGIN - 1e-9 <= common_mode <= vdd - MARGIN + 1e-9:
            errors.append(error)
        print(f"{common_mode:.4f} {value * 1e6:.3f} {measured * 1e6:.3f} {error:+.3f} {gm_n * 1e6:.3f} "
              f"{gm_p * 1e6:.3f} {control * 1e6:.4f} {v_ab * 1e3:.3f}")
    if len(errors) < 3:
        raise ValueError("fewer than 3 common modes inside the window")
    model_mean = np.mean([row[1] for row in predicted])
    print(f"gmt_model_mean_us = {model_mean * 1e6:.5g}")
    print(f"gmt_transistor_mean_us = {np.mean(simulated) * 1e6:.5g}")

    # noise at mid-rail: the pairs and the fold's sources and mirrors, each 2qI
    point = min(points, key=lambda row: abs(row["cm"] - vdd / 2))
    row = min(predicted, key=lambda item: abs(item[0] - vdd / 2))
    control = row[4]
    fold_source = fold_ratio(netlist) * point["fold_reference"](control)
    pair_n = point["tail_n"](control) / 2
    pair_p = point["tail_p"](control) / 2
    groups = [
        (2, gmt.shot_density(pair_n)),
        (2, gmt.shot_density(pair_p)),
        (2, gmt.shot_density(fold_source)),
        (2, gmt.shot_density(fold_source - pair_n + pair_p)),
    ]
    predicted_noise = gmt.input_noise(row[1], groups, temp, SOURCE_OHMS)
    values, _ = spicerun.run("noise.sp", {"rng": RANGE, "trim": TRIM}, head, "model_noise")
    (simulated_noise,) = need(values, ("vn_nv",), "noise")
    print(f"vn_model_nv = {predicted_noise * 1e9:.4g}")
    print(f"vn_transistor_nv = {simulated_noise:.4g}")

    print(f"err_pct = {max(abs(error) for error in errors):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError) as error:
        sys.exit(f"model: {error}")
