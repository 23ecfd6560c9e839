"""bulrail gmT model against the transistors"""

import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import budget  # noqa: E402
import gmt  # noqa: E402
import gmx  # noqa: E402
import sensitivity  # noqa: E402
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

# nominal gmT of each range code, and the trim's conditions and step
NOMINAL_US = {0: 100.0, 1: 150.0, 2: 200.0}
TRIM_TEMP = 27.0
TRIM_VDD = 1.8
TRIM_STEP_PCT = 2.5
TEMPERATURES = (-20.0, 85.0)

# the noise bench's source resistance on INP and its frequency
SOURCE_OHMS = 1e3
NOISE_HZ = 10e3

# gm/Id columns of the sense mirrors' diodes in the loop table: MP12, MN14 (N side), MN12, MP14 (P side)
SENSE_DIODES = ("gidp12", "gidn14", "gidn12", "gidp14")

# each sense mirror's stages: gm/Id column, kind, gate and the drain and source nets of its two devices
SENSE_MIRRORS = {
    "sense_n": (("gidp12", "pfet_01v8_lvt", "DNS", (("DNS", "VDD"), ("NR", "VDD"))),
                ("gidn14", "nfet_01v8", "NR", (("NR", "VSS"), ("SNR", "VSS")))),
    "sense_p": (("gidn12", "nfet_01v8_lvt", "DPS", (("DPS", "VSS"), ("PR", "VSS"))),
                ("gidp14", "pfet_01v8", "PR", (("PR", "VDD"), ("SPR", "VDD")))),
}

# the summing stage's devices whose current reaches its output: O1, O2 sinks and the mirror load
SUM_DEVICES = (("gm_s1_us", "nfet_01v8", "NS", ("O1", "VSS")), ("gm_s2_us", "nfet_01v8", "NS", ("O2", "VSS")),
               ("gm_l1_us", "pfet_01v8_lvt", "X1", ("X1", "VDD")), ("gm_l2_us", "pfet_01v8_lvt", "X1", ("P", "VDD")))

# relative step of the model's slopes
SLOPE_STEP = 1e-3

# each device's gate is found by steps of this many volts per neper of current error
GATE_STEP = 0.03
GATE_STEPS = 40

DEVICE_DECK = """* model_devices: drain-current noise density at {hertz:g} Hz of one device of each group, at its bias
{head}
{devices}
.options reltol=1e-6 abstol=1e-15 vntol=1e-9 gmin=1e-15
.control
set num_threads=1
{search}
{noise}
.endc
.end
"""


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


def comparator_figures(head, rng=RANGE, label="model_comparator"):
    """dV, gmf, T1's level and offset, Ib and Rref at the code from the comparator's blocks."""
    values, _ = spicerun.run("model_comparator.sp", {"rng": rng, "trim": TRIM, "vout": CASCODE_LEVEL},
                             head, label)
    names = ("dv_mv", "va", "vab_mv", "vcd_mv", "ib_ua", "ib4_ua", "rcd_kohm", "io1_ua", "io2_ua",
             "gm26_us", "gm27_us", "gm28_us", "gm29_us")
    dv_mv, va, vab_mv, vcd_mv, ib_ua, ib4_ua, rcd_kohm, io1_ua, io2_ua, gm26, gm27, gm28, gm29 = need(
        values, names, "comparator")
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
        "outputs": (io1_ua * 1e-6, io2_ua * 1e-6),
    }


def loop_tables(head, level_a, ut, label):
    """Tables against the control current at each common mode from the loop's blocks."""
    params = {"rng": RANGE, "trim": TRIM, "cmstep": CM_STEP, "margin": MARGIN, "va": level_a}
    params.update({f"ictl{index + 1}": control for index, control in enumerate(CONTROLS)})
    _, folder = spicerun.run("model_loop.sp", params, head, label)
    names = ("cm", "ictl", "vid", "in", "ip", "tailn", "tailp", "convn", "convp", "biasa", "biasb", "fold",
             "dn", "dp", "sn", "sp") + SENSE_DIODES
    table = read_columns(folder / "loop.dat", names)
    (folder / "loop.dat").rename(folder / f"{label}.dat")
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
            "levels": {name: gmt.Table(controls, table[name][rows]) for name in ("dn", "dp", "sn", "sp")},
            "gm_over_id": {name: gmt.Table(controls, table[name][rows]) for name in SENSE_DIODES},
        })
    return points


def replica_fits(head, level_a, low, high, v_ab, ut, label):
    """Each replica kind's slope factor and gds against its tail current, from its I-V from low to high."""
    _, folder = spicerun.run("model_replicas.sp", {"va": level_a, "ilow": low, "ihigh": high, "vab": v_ab},
                             head, label)
    table = read_columns(folder / "replicas.dat", ("kind", "tail", "vdiff", "chord"))
    (folder / "replicas.dat").rename(folder / f"{label}.dat")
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


def device_line(netlist, cell, kind, gate, terminals):
    """Model and sizes of the device of a kind in a cell with this gate and these drain and source nets."""
    body = re.search(rf"(?ims)^\.subckt {cell}\b(.*?)^\.ends", netlist)
    if not body:
        raise ValueError(f"no {cell} cell in the netlist")
    for line in body.group(1).splitlines():
        fields = line.split()
        if len(fields) > 5 and fields[0][0] in "xX" and fields[5] == f"sky130_fd_pr__{kind}" \
                and fields[2] == gate and {fields[1], fields[3]} == set(terminals):
            return " ".join(fields[5:])
    raise ValueError(f"{cell}: no {kind} with gate {gate} between {' and '.join(terminals)}")


def resistor_line(netlist, cell, node):
    """Model and sizes of the resistor of a cell from this net to VSS."""
    body = re.search(rf"(?ims)^\.subckt {cell}\b(.*?)^\.ends", netlist)
    if not body:
        raise ValueError(f"no {cell} cell in the netlist")
    for line in body.group(1).splitlines():
        fields = line.split()
        if len(fields) > 4 and fields[0][0] in "xX" and fields[4].startswith("sky130_fd_pr__res") \
                and {fields[1], fields[2]} == {node, "VSS"}:
            return " ".join(fields[4:])
    raise ValueError(f"{cell}: no resistor from {node} to VSS")


def device_noise(head, devices, label):
    """Drain-current noise density (A^2/Hz) and current of each device, from its own .noise run.

    devices: (name, model and sizes, current, drain, source, body levels, source resistor or None); the
    gate is stepped until the device carries its current, then held by an ideal source so only the
    channel's own noise remains, with its source resistor's where it has one (degeneration).
    """
    lines, search, noise = [], [], []
    for index, (name, model, current, drain, source, body, resistor) in enumerate(devices):
        sign = 1 if "nfet" in model else -1
        lines += [f"* {name}", f"VD{index} D{index} 0 {drain}",
                  f"VG{index} G{index} 0 dc {source + 0.4 * sign} ac 1", f"VB{index} B{index} 0 {body}",
                  f"XDEVICE{index} D{index} G{index} S{index} B{index} {model}",
                  f"H{index} N{index} 0 VD{index} 1"]
        if resistor:
            lines += [f"VS{index} R{index} 0 {source}", f"XRS{index} S{index} R{index} 0 {resistor}"]
        else:
            lines += [f"VS{index} S{index} 0 {source}"]
        search += [f"let target{index} = {current}", f"let gate{index} = {source + 0.4 * sign}"]
        noise += [f"* read {name}",
                  f"noise v(n{index}) VG{index} lin 1 {NOISE_HZ:g} {NOISE_HZ:g} 1",
                  f"let density_{index} = onoise_spectrum^2",
                  f"print density_{index}",
                  "destroy all"]
    steps = []
    for index in range(len(devices)):
        sign = 1 if "nfet" in devices[index][1] else -1
        steps += [f"  let move = {GATE_STEP}*ln(target{index}/abs(i(vd{index}) + 1e-18))",
                  "  let move = max(min(move, 0.1), -0.1)",
                  f"  let gate{index} = gate{index} + {sign}*move",
                  f"  alter VG{index} dc = $&gate{index}"]
    search += ["* step every gate towards its current",
               "let step = 0", f"while step < {GATE_STEPS}", "  op", *steps, "  destroy", "  let step = step + 1",
               "end", "op"]
    search += [f"let current_{index} = abs(i(vd{index}))" for index in range(len(devices))]
    search += ["print " + " ".join(f"current_{index}" for index in range(len(devices))), "destroy"]
    text = DEVICE_DECK.format(hertz=NOISE_HZ, head=head, devices="\n".join(lines), search="\n".join(search),
                              noise="\n".join(noise))
    values = spicerun.run_text(text, label)
    found = []
    for index, (name, _, current, *_) in enumerate(devices):
        density, carried = need(values, (f"density_{index}", f"current_{index}"), label)
        if abs(carried / current - 1) > 0.01:
            raise ValueError(f"{label}: {name} carries {carried:.4g} A against {current:.4g}")
        found.append(density)
    return found


def resistor_header(head, corner):
    """The header with the resistor corner replaced: typical, high or low (the capacitors follow)."""
    parameters = {"typical": "nom", "high": "high", "low": "low"}[corner]
    text = re.sub(r"parameters_res_\w+?\.spice", f"parameters_res_{parameters}.spice", head)
    text = re.sub(r"rescap/res_\w+?__cap_\w+?(__lin)?\.spice",
                  lambda found: f"rescap/res_{corner}__cap_{corner}{found.group(1) or ''}.spice", text)
    if text.count(f"res_{corner}__cap_{corner}") != 2:
        raise ValueError(f"the header has no resistor corner to replace by {corner}")
    return text


def balance_conductance(comparator):
    """The converter's chord conductance at the balance that a comparator's figures give."""
    v_ab, current = gmt.balance(comparator["dv"], comparator["gmf2"] * comparator["gm_t1_over_t2"],
                                comparator["gmf2"], comparator["rref"], comparator["offset_ratio"])
    return current / v_ab


def device_sigma(netlist, coefficients, cell, kind, gate, terminals):
    """sigma(Vt) in V of the device of a cell with this gate and these drain and source nets."""
    line = device_line(netlist, cell, kind, gate, terminals)
    size = dict(re.findall(r"\b(w|l|mult)=([-+0-9.eE]+)", line))
    return budget.vt_sigma(coefficients[kind], float(size["w"]), float(size["l"]), float(size.get("mult", 1)))


def summing_stage(head, comparator, label="model_sum"):
    """gm in S of the summing stage's sinks and mirror load at the loop's balance, O1 and O2 equal."""
    io1, io2 = comparator["outputs"]
    if not (io1 > 0 and io2 > 0):
        raise ValueError(f"comparator: output currents {io1:.4g} and {io2:.4g} A")
    values, _ = spicerun.run("model_sum.sp", {"rng": RANGE, "trim": TRIM, "io": (io1 + io2) / 2}, head, label)
    names = [name for name, *_ in SUM_DEVICES]
    offset, *gms = need(values, ["p_x1_mv"] + names, "summing stage")
    if abs(offset) > 1.0 or not all(gm > 0 for gm in gms):
        raise ValueError(f"summing stage: P {offset:.3g} mV off X1, gm {gms} uS")
    return {name: gm * 1e-6 for name, gm in zip(names, gms)}


def mismatch_slopes(point, comparator, replicas, ut):
    """d ln gmT/d ln I of each converter kind's tail and d ln gmT/d I_out (1/A) at one common mode.

    From the model's balance: each converter's tail table scaled, and the summing stage's output offset
    added to the current that T1 must carry.
    """
    def solved(moved_point, moved_comparator):
        return gmt.loop_gmt(moved_point, moved_comparator, *replicas, ut)[0]

    slopes = {}
    for kind in ("conv_n", "conv_p"):
        slopes[kind] = gmt.log_slope(lambda u: solved({**point, kind: gmt.scaled(point[kind], 1.0 + u)}, comparator),
                                     SLOPE_STEP)
    _, current = gmt.balance(comparator["dv"], comparator["gmf2"] * comparator["gm_t1_over_t2"],
                             comparator["gmf2"], comparator["rref"], comparator["offset_ratio"])
    slopes["output"] = gmt.log_slope(lambda u: solved(point, {**comparator, "offset_current": u}),
                                     SLOPE_STEP * current)
    return slopes


def model_drift(model_mean, vdd, temp):
    """The model's mean gmT at each end of the temperature range against the trim's 27 C, in %, at 1.8 V.

    Every loop block is simulated again at each temperature: comparator, Rref and Ib, the tails, sense
    ratios and mirrors, and the replicas' I-V with each kind's slope factor.
    """
    means = {}
    for which in (TRIM_TEMP,) + TEMPERATURES:
        if which == temp and vdd == TRIM_VDD:
            means[which] = model_mean
            continue
        label = f"drift_{'m' if which < 0 else 'p'}{abs(which):.0f}"
        *_, predicted = solve_loop(spicerun.header(temp=which, vdd=TRIM_VDD), gmt.thermal_voltage(which), label)
        values = [row[1] for row in predicted]
        if not values or not all(np.isfinite(value) and value > 0 for value in values):
            raise ValueError(f"{label}: no gmT at every common mode ({values})")
        means[which] = np.mean(values)
    return {which: (means[which] / means[TRIM_TEMP] - 1) * 100 for which in TEMPERATURES}


def error_terms(head, netlist, solved, model_mean, v_ab, vdd, temp, full):
    """The error budget's terms at this corner, the sense and summing-stage terms at mid-rail, and the drift;
    the after-trim terms (residue, drift) only where full is set."""
    comparator, points, replicas, predicted = solved
    ut = gmt.thermal_voltage(temp)
    trim_head = spicerun.header(temp=TRIM_TEMP, vdd=TRIM_VDD)

    # Rref's own move from typical at 27 C, and the spread of the resistor corners there
    reference = comparator_figures(resistor_header(trim_head, "typical"), label="budget_typical")
    untrimmed = (model_mean * 1e6 / NOMINAL_US[RANGE] - 1) * 100
    rref_pct = (reference["rref"] / comparator["rref"] - 1) * 100
    spread = []
    for corner in ("high", "low"):
        moved = comparator_figures(resistor_header(trim_head, corner), label=f"budget_res_{corner}")
        spread.append((balance_conductance(moved) / balance_conductance(reference) - 1) * 100)

    # mismatch: each replica pair against its input pair, and the comparator's two pairs
    coefficients = sensitivity.mismatch_coefficients(head)
    sigma = {
        "replica_n": budget.replica_mismatch_pct(
            device_sigma(netlist, coefficients, "pairs", "nfet_01v8_lvt", "A", ("A", "SNR")),
            device_sigma(netlist, coefficients, "pairs", "nfet_01v8_lvt", "INP", ("DN1", "SN")), v_ab),
        "replica_p": budget.replica_mismatch_pct(
            device_sigma(netlist, coefficients, "pairs", "pfet_01v8_lvt", "A", ("A", "SPR")),
            device_sigma(netlist, coefficients, "pairs", "pfet_01v8_lvt", "INP", ("DP1", "SP")), v_ab),
        "comparator": budget.comparator_mismatch_pct(
            device_sigma(netlist, coefficients, "comparator", "pfet_01v8_lvt", "GP1", ("O1", "A")),
            device_sigma(netlist, coefficients, "comparator", "pfet_01v8_lvt", "GM1", ("O1", "C")),
            v_ab, comparator["v_cd"]),
    }

    # the sense mirrors and the summing stage at every common mode, through the model's own slopes
    mirrors = {name: [(column, [device_sigma(netlist, coefficients, "gm_sense", kind, gate, nets) for nets in pair])
                      for column, kind, gate, pair in stages] for name, stages in SENSE_MIRRORS.items()}
    gms = summing_stage(head, comparator)
    outputs = [(gms[name], device_sigma(netlist, coefficients, "comp_sum", kind, gate, nets))
               for name, kind, gate, nets in SUM_DEVICES]
    over_cm = []
    for point, row in zip(points, predicted):
        if not MARGIN - 1e-9 <= row[0] <= vdd - MARGIN + 1e-9:
            continue
        slopes = mismatch_slopes(point, comparator, replicas, ut)
        terms = {"comp_sum": budget.output_current_mismatch_pct(slopes["output"], outputs)}
        for name, kind in (("sense_n", "conv_n"), ("sense_p", "conv_p")):
            terms[name] = budget.mirror_mismatch_pct(
                slopes[kind], [(point["gm_over_id"][column](row[4]), *pair) for column, pair in mirrors[name]])
        over_cm.append((row[0], terms))
    middle = {name: float(np.interp(vdd / 2, [cm for cm, _ in over_cm], [terms[name] for _, terms in over_cm]))
              for name in over_cm[0][1]}
    for name in middle:
        sigma[name] = max(terms[name] for _, terms in over_cm)

    # after the trim at range 150, at the typical corner only (the drift bench covers every corner): the
    # other ranges, then the model itself at the temperature ends
    if not full:
        return budget.error_budget(untrimmed, rref_pct, max(abs(value) for value in spread), sigma,
                                   float("nan"), float("nan"), TRIM_STEP_PCT), middle, {}
    ranges = {rng: balance_conductance(comparator_figures(trim_head, rng, f"budget_range{rng}")) / nominal
              for rng, nominal in NOMINAL_US.items()}
    residue = max(abs(ranges[rng] / ranges[RANGE] - 1) * 100 for rng in ranges if rng != RANGE)
    drift = model_drift(model_mean, vdd, temp)
    return budget.error_budget(untrimmed, rref_pct, max(abs(value) for value in spread), sigma, residue,
                               max(abs(value) for value in drift.values()), TRIM_STEP_PCT), middle, drift


def solve_loop(head, ut, prefix):
    """The loop's balance at every common mode from its blocks at one header's conditions.

    Returns the comparator's figures, the loop tables, both replica fits and, a row a common mode,
    (cm, gmT, gm_n, gm_p, control, V_AB).
    """
    comparator = comparator_figures(head, label=f"{prefix}_comparator")
    v_ab_estimate, _ = gmt.balance(comparator["dv"], comparator["gmf2"], comparator["gmf2"], comparator["rref"],
                                   comparator["offset_ratio"])

    # loop blocks over common mode, then each replica kind around the currents that it carries
    points = loop_tables(head, comparator["level_a"], ut, f"{prefix}_loop")
    middle = points[len(points) // 2]
    centre = np.sqrt(CONTROLS[0] * CONTROLS[-1])
    tail = 0.5 * (middle["conv_n"](centre) + middle["conv_p"](centre))
    low, high = tail / 2, tail * 2
    for attempt in range(SPAN_ATTEMPTS):
        label = f"{prefix}_replicas" if attempt == 0 else f"{prefix}_replicas_span{attempt}"
        replicas = replica_fits(head, comparator["level_a"], low, high, v_ab_estimate, ut, label)

        # predict gmT at each common mode
        predicted = []
        for point in points:
            value, gm_n, gm_p, control, v_ab = gmt.loop_gmt(point, comparator, *replicas, ut)
            predicted.append((point["cm"], value, gm_n, gm_p, control, v_ab))

        # stop once the replica I-V spans every current of the balance, else widen it to them
        carried = [point[kind](row[4]) for point, row in zip(points, predicted) for kind in ("conv_n", "conv_p")]
        carried = [current for current in carried if current > 0.05 * max(carried)]
        if attempt > 0 and all(fit.covers(carried) for fit in replicas):
            break
        low, high = min(carried) / SPAN_MARGIN, max(carried) * SPAN_MARGIN
    else:
        raise ValueError(f"{prefix}: the replica I-V does not span the balance currents after {SPAN_ATTEMPTS} fits")
    print(f"{prefix}: replica I-V spans {min(carried) * 1e6:.4g} to {max(carried) * 1e6:.4g} uA of the balance",
          flush=True)
    return comparator, points, replicas, predicted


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

    # the loop's balance at every common mode from its blocks
    solved = solve_loop(head, ut, "model")
    comparator, points, replicas, predicted = solved
    print(f"rref_kohm = {comparator['rref'] / 1e3:.5g}")
    print(f"dv_mv = {comparator['dv'] * 1e3:.5g}")
    print(f"gmf2_us = {comparator['gmf2'] * 1e6:.5g}")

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

    # flatness over the same window, as the gm bench reads it
    inside = [index for index, row in enumerate(predicted) if MARGIN - 1e-9 <= row[0] <= vdd - MARGIN + 1e-9]
    for name, values in (("model", [predicted[index][1] for index in inside]),
                         ("transistor", [simulated[index] for index in inside])):
        print(f"dev_{name}_pct = {np.max(np.abs(np.array(values) / np.mean(values) - 1)) * 100:.4f}")

    # noise at mid-rail: each group's drain-current noise from a .noise run of one of its devices
    point = min(points, key=lambda row: abs(row["cm"] - vdd / 2))
    row = min(predicted, key=lambda item: abs(item[0] - vdd / 2))
    control = row[4]
    level = {name: table(control, logarithmic=False) for name, table in point["levels"].items()}
    fold_source = fold_ratio(netlist) * point["fold_reference"](control)
    pair_n = point["tail_n"](control) / 2
    pair_p = point["tail_p"](control) / 2
    devices = [
        ("N pair", device_line(netlist, "pairs", "nfet_01v8_lvt", "INP", ("DN1", "SN")), pair_n,
         level["dn"], level["sn"], level["sn"], None),
        ("P pair", device_line(netlist, "pairs", "pfet_01v8_lvt", "INP", ("DP1", "SP")), pair_p,
         level["dp"], level["sp"], vdd, None),
        ("fold source", device_line(netlist, "fold", "pfet_01v8_lvt", "BFOLD", ("DN1", "VDD")), fold_source,
         level["dn"], vdd, vdd, None),
        # the returns give each pair's DC current back, so the mirror carries the fold source's; its
        # source resistor (cell fold_res) degenerates it and adds its own thermal noise
        ("fold mirror", device_line(netlist, "fold", "nfet_01v8", "MIRRORGATE", ("DP1", "MS1")),
         fold_source, level["dp"], 0.0, 0.0, resistor_line(netlist, "fold_res", "MS1")),
    ]
    densities = device_noise(head, devices, "model_devices")
    groups = [(2, density) for density in densities]
    predicted_noise = gmt.input_noise(row[1], groups, temp, SOURCE_OHMS)
    total = sum(count * density for count, density in groups)
    for (name, *_), (count, density) in zip(devices, groups):
        print(f"noise, {name}: {count} x {np.sqrt(density) * 1e12:.4g} pA/rtHz, "
              f"{100 * count * density / total:.1f} % of the devices' power", flush=True)
    values, _ = spicerun.run("noise.sp", {"rng": RANGE, "trim": TRIM}, head, "model_noise")
    (simulated_noise,) = need(values, ("vn_nv",), "noise")
    print(f"vn_model_nv = {predicted_noise * 1e9:.4g}")
    print(f"vn_transistor_nv = {simulated_noise:.4g}")
    print(f"noise model against .noise: {100 * (predicted_noise * 1e9 / simulated_noise - 1):+.1f} %")

    # error budget; the sense and summing-stage terms at mid-rail, where make sensitivity reads them
    terms, middle, drift = error_terms(head, netlist, solved, model_mean, row[5], vdd, temp,
                                       os.environ.get("SIGNOFF_CORNER") == "tt")
    print(f"mismatch sigma at {vdd / 2:.3g} V common mode: "
          + ", ".join(f"{name} {value:.3f} %" for name, value in middle.items())
          + f", gm_sense {np.hypot(middle['sense_n'], middle['sense_p']):.3f} %")
    if drift:
        print(f"model drift from {TRIM_TEMP:g} C at {TRIM_VDD:g} V: "
              + ", ".join(f"{which:+g} C {value:+.3f} %" for which, value in drift.items()))
    for name, value in terms.items():
        if np.isfinite(value):
            print(f"budget_{name}_pct = {value:.3f}")

    print(f"err_pct = {max(abs(error) for error in errors):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError) as error:
        sys.exit(f"model: {error}")
