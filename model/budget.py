"""bulrail gmT error budget"""

import math


def vt_sigma(coefficient, width, length, count=1):
    """sigma(Vt) in V of one device from the kit's sw_mm_vth0 (V um) and its gate area in um2."""
    if width <= 0 or length <= 0 or count <= 0:
        raise ValueError(f"device of {width} x {length} um, {count} copies: no area")
    return coefficient / math.sqrt(width * length * count)


def replica_mismatch_pct(sigma_replica, sigma_input, v_ab):
    """sigma of gmT in % from Vgs mismatch between a replica pair and its input pair, that pair alone.

    From the balance with the mismatch (Dai et al., section III-B, eq. 25): with one pair working,
    dgmT/gmT = (dVgs19 + dVgs20)/V_AB, each dVgs a replica against its input device.
    """
    return 100.0 * math.sqrt(2.0 * sigma_replica ** 2 + 2.0 * sigma_input ** 2) / v_ab


def comparator_mismatch_pct(sigma_t1, sigma_t2, v_ab, v_cd):
    """sigma of gmT in % from the comparator pairs' offsets.

    An offset of T1 moves V_AB and one of T2 moves V_CD, and gmT follows (V_CD/Rref)/V_AB;
    each offset is the difference of its pair's two devices.
    """
    return 100.0 * math.hypot(math.sqrt(2.0) * sigma_t1 / v_ab, math.sqrt(2.0) * sigma_t2 / v_cd)


def _checked(label, values):
    """The values as floats, each finite and positive."""
    values = [float(value) for value in values]
    if not values or not all(math.isfinite(value) and value > 0 for value in values):
        raise ValueError(f"{label}: {values} is not a list of positive figures")
    return values


def mirror_mismatch_pct(slope, stages):
    """sigma of gmT in % from the Vt mismatch of a chain of current mirrors.

    Each stage copies with the error (gm/Id) (dVt_a - dVt_b), and gmT moves slope times the copied
    current's relative error (slope = d ln gmT/d ln I from the model's balance):
    sigma = |slope| sqrt(sum (gm/Id)^2 (sigma_a^2 + sigma_b^2)). stages: (gm/Id in 1/V, sigma_a, sigma_b).
    """
    if not math.isfinite(slope):
        raise ValueError(f"mirror slope {slope}")
    if not stages:
        raise ValueError("mirror: no stage")
    total = sum(gm_over_id ** 2 * (sigma_a ** 2 + sigma_b ** 2)
                for gm_over_id, sigma_a, sigma_b in (_checked("mirror stage", stage) for stage in stages))
    return 100.0 * abs(slope) * math.sqrt(total)


def output_current_mismatch_pct(slope, devices):
    """sigma of gmT in % from the summing stage's output offset current.

    Each device whose current reaches the output adds gm dVt to it, and gmT moves slope times that
    current (slope = d ln gmT/d I_out in 1/A from the model's balance):
    sigma = |slope| sqrt(sum (gm sigma)^2). devices: (gm in S, sigma(Vt) in V).
    """
    if not math.isfinite(slope):
        raise ValueError(f"output-current slope {slope}")
    if not devices:
        raise ValueError("output current: no device")
    total = sum(gm ** 2 * sigma ** 2 for gm, sigma in (_checked("output device", device) for device in devices))
    return 100.0 * abs(slope) * math.sqrt(total)


def error_budget(untrimmed_pct, rref_pct, spread_pct, mismatch_pct, residue_pct, drift_pct, step_pct=2.5):
    """Each term's share of the gmT error in %, before and after the one trim.

    untrimmed_pct: the corner's mean gmT against the code's nominal; rref_pct: the part of it that Rref's
    own move from typical at 27 C makes (the rest is the MOS corner); spread_pct: the largest move of the
    resistor corners at 27 C; mismatch_pct: sigma of each mismatch term, counted at 3 sigma; residue_pct:
    largest residue at another range code after the trim; drift_pct: largest drift from the trim
    temperature over the temperature range. Terms named *_n act where the N pair works alone and *_p where
    the P pair does, at opposite rails, so the mismatch total takes the larger rail's sum with the others;
    totals add the terms' magnitudes, mismatch as one 3 sigma.
    """
    terms = {
        "corner_rref": rref_pct,
        "corner_rref_spread": spread_pct,
        "corner_mos": untrimmed_pct - rref_pct,
    }
    for name, sigma in mismatch_pct.items():
        terms[f"mismatch_{name}"] = 3.0 * sigma
    rails = [sum(sigma ** 2 for name, sigma in mismatch_pct.items() if name.endswith(end)) for end in ("_n", "_p")]
    others = sum(sigma ** 2 for name, sigma in mismatch_pct.items() if not name.endswith(("_n", "_p")))
    terms["mismatch"] = 3.0 * math.sqrt(max(rails) + others)
    terms["before_trim"] = abs(spread_pct) + abs(terms["corner_mos"]) + terms["mismatch"]
    terms["residue"] = residue_pct
    terms["drift"] = drift_pct
    terms["quantisation"] = step_pct / 2.0
    terms["after_trim"] = abs(residue_pct) + abs(drift_pct) + step_pct / 2.0
    return terms
