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


def error_budget(untrimmed_pct, rref_pct, spread_pct, mismatch_pct, residue_pct, drift_pct, step_pct=2.5):
    """Each term's share of the gmT error in %, before and after the one trim.

    untrimmed_pct: the corner's mean gmT against the code's nominal; rref_pct: the part of it that Rref's
    own move from typical at 27 C makes (the rest is the MOS corner); spread_pct: the largest move of the
    resistor corners at 27 C; mismatch_pct: sigma of each mismatch term, counted at 3 sigma; residue_pct:
    largest residue at another range code after the trim; drift_pct: largest drift from the trim
    temperature over the temperature range. The replica terms act at opposite rails, so the mismatch total
    takes the larger with the others; totals add the terms' magnitudes, mismatch as one 3 sigma.
    """
    terms = {
        "corner_rref": rref_pct,
        "corner_rref_spread": spread_pct,
        "corner_mos": untrimmed_pct - rref_pct,
    }
    for name, sigma in mismatch_pct.items():
        terms[f"mismatch_{name}"] = 3.0 * sigma
    replicas = [sigma for name, sigma in mismatch_pct.items() if name.startswith("replica")]
    others = [sigma for name, sigma in mismatch_pct.items() if not name.startswith("replica")]
    terms["mismatch"] = 3.0 * math.sqrt(max(replicas, default=0.0) ** 2 + sum(sigma ** 2 for sigma in others))
    terms["before_trim"] = abs(spread_pct) + abs(terms["corner_mos"]) + terms["mismatch"]
    terms["residue"] = residue_pct
    terms["drift"] = drift_pct
    terms["quantisation"] = step_pct / 2.0
    terms["after_trim"] = abs(residue_pct) + abs(drift_pct) + step_pct / 2.0
    return terms
