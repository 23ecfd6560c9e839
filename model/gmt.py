"""bulrail gmT and noise model"""

import numpy as np
from scipy.optimize import brentq, least_squares

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19


def thermal_voltage(temp_c):
    """Ut = kT/q in V at temp_c degrees Celsius."""
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


def converter_factor(x):
    """tanh(x)/x: the converter's chord over its small-signal conductance at x = V_AB/(2 n Ut)."""
    x = np.asarray(x, dtype=float)
    small = np.abs(x) < 1e-6
    safe = np.where(small, 1.0, x)
    return np.where(small, 1.0 - x * x / 3.0, np.tanh(safe) / safe)


def replica_chord(v_ab, tail, slope, ut, conductance=0.0):
    """Chord current of one diode-connected replica pair on a common tail.

    A weak-inversion pair splits its tail as tanh(V_AB/(2 n Ut)); diode-connected, each device's gds adds
    conductance * V_AB (the gds terms of the paper's converter resistance).
    """
    return tail * np.tanh(v_ab / (2.0 * slope * ut)) + conductance * v_ab


def pair_gm(tail, slope, ut):
    """Small-signal gm of a differential pair at its tail current: (tail/2)/(n Ut)."""
    return tail / (2.0 * slope * ut)


def slope_factor(tail, gm, ut):
    """Slope factor n of a pair from its tail current and its measured gm."""
    return tail / (2.0 * gm * ut)


def converter_conductance(gmf1, gmf2, rref):
    """Chord conductance that the loop gives the converter: (1/gmf2 - 1/gmf1 + Rref)^-1.

    The exact expression of the loop at balance (Dai et al., section III-B, eq. 12) with the
    comparator's two transconductances and Rref the resistance on one side of the comparator.
    """
    return 1.0 / (1.0 / gmf2 - 1.0 / gmf1 + rref)


def balance(dv, gmf1, gmf2, rref, offset_ratio=0.0, offset_current=0.0):
    """(V_AB, chord current) of the converter at the loop's balance.

    T2 with Rref on each side: V_CD = dV gmf2 Rref/(1 + gmf2 Rref), and it carries V_CD/Rref.
    The summing stage forces T1 to carry the same current plus its own output offset, offset_current,
    which leaves gmf1 (dV - V_AB) of drive across T1; the comparator's offset is offset_ratio V_AB
    (its pairs' drain-voltage difference).
    """
    v_cd = dv * gmf2 * rref / (1.0 + gmf2 * rref)
    current = v_cd / rref + offset_current
    v_ab = (dv - current / gmf1) / (1.0 - offset_ratio)
    return v_ab, current


def gmf2_from_balance(dv, v_cd, rref):
    """T2's effective transconductance from its own balance: V_CD = dV gmf2 Rref/(1 + gmf2 Rref)."""
    return v_cd / (rref * (dv - v_cd))


def fit_replica(v_ab, chord, tail, ut):
    """(n, gds conductance) of one replica kind from its chord currents at a few V_AB."""
    v_ab = np.asarray(v_ab, dtype=float)
    chord = np.asarray(chord, dtype=float)

    # scale both residuals to the chord, start from n = 1.5 and no gds
    def residual(parameters):
        slope, conductance = parameters
        return (replica_chord(v_ab, tail, slope, ut, conductance) - chord) / np.max(np.abs(chord))

    found = least_squares(residual, x0=[1.5, 0.0], bounds=([0.8, -1.0], [4.0, 1.0]),
                          x_scale=[1.0, tail / ut], xtol=1e-14, ftol=1e-14, gtol=1e-14)
    if not found.success:
        raise ValueError(f"replica fit at {tail:.4g} A did not converge: {found.message}")
    return float(found.x[0]), float(found.x[1])


class Table:
    """Values measured at a few control currents, interpolated in log-log and extrapolated by the end slopes."""

    def __init__(self, controls, values):
        order = np.argsort(controls)
        self.log_controls = np.log(np.asarray(controls, dtype=float)[order])
        self.values = np.asarray(values, dtype=float)[order]

    def __call__(self, control, logarithmic=True):
        grid, values = self.log_controls, self.values
        if logarithmic:
            values = np.log(np.maximum(values, 1e-30))
        where = np.log(control)
        index = int(np.clip(np.searchsorted(grid, where) - 1, 0, len(grid) - 2))
        share = (where - grid[index]) / (grid[index + 1] - grid[index])
        value = values[index] + share * (values[index + 1] - values[index])
        return float(np.exp(value)) if logarithmic else float(value)


class Replicas:
    """Each replica kind's slope factor and gds conductance against its tail current.

    The slope factor of the chord is 1/(Ut gm/Id), and gm/Id falls as the inversion coefficient rises:
    the quarter-scale P replicas run in moderate inversion at -20 C, where n rises by about 8 % for
    each doubling of the tail. n(I) is linear in log I between the measured tails and holds its end
    values beyond them, so the measured tails must span every current of the balance (covers()).
    """

    def __init__(self, tails, slopes, conductances):
        order = np.argsort(tails)
        self.log_tails = np.log(np.asarray(tails, dtype=float)[order])
        self.slopes = np.asarray(slopes, dtype=float)[order]
        self.shares = np.asarray(conductances, dtype=float)[order] / np.asarray(tails, dtype=float)[order]

    def covers(self, currents):
        """True when every current lies within the measured tails."""
        where = np.log(np.asarray(currents, dtype=float))
        return bool(np.all(where >= self.log_tails[0] - 1e-9) and np.all(where <= self.log_tails[-1] + 1e-9))

    def __call__(self, tail):
        where = np.log(max(tail, 1e-30))
        slope = float(np.interp(where, self.log_tails, self.slopes))
        return slope, float(np.interp(where, self.log_tails, self.shares)) * tail


def loop_gmt(point, comparator, replicas_n, replicas_p, ut):
    """gmT at one common mode from the loop's balance.

    point: Tables against the tails' control current at this common mode: tail_n, tail_p (2In, 2Ip),
    conv_n, conv_p (converter tails through the sense ratios), bias_t1 (current of MP26 and of MP27),
    slope_n, slope_p (the pairs' slope factors). comparator: dv, gmf2, gm_t1_over_t2 (small-signal gm
    of MP26/27 over MP28/29 at equal current), bias_t2, rref, offset_ratio and optionally the summing
    stage's offset_current.
    Returns (gmT, gm_n, gm_p, control, V_AB).
    """
    def drive(control):
        gmf1 = (comparator["gmf2"] * comparator["gm_t1_over_t2"]
                * point["bias_t1"](control) / comparator["bias_t2"])
        v_ab, current = balance(comparator["dv"], gmf1, comparator["gmf2"], comparator["rref"],
                                comparator["offset_ratio"], comparator.get("offset_current", 0.0))
        return v_ab, current

    def excess(log_control):
        control = np.exp(log_control)
        v_ab, current = drive(control)
        chord = 0.0
        for kind, replicas in (("conv_n", replicas_n), ("conv_p", replicas_p)):
            tail = point[kind](control)
            slope, conductance = replicas(tail)
            chord += replica_chord(v_ab, tail, slope, ut, conductance)
        return chord - current

    # find the control current at balance, within 30 times either way of the measured span
    low = point["tail_n"].log_controls[0] - np.log(30.0)
    high = point["tail_n"].log_controls[-1] + np.log(30.0)
    if excess(low) * excess(high) > 0:
        raise ValueError("no balance of the loop within the control span")
    control = float(np.exp(brentq(excess, low, high, xtol=1e-12)))
    v_ab, _ = drive(control)

    # each pair's gm from its tail current and slope factor there
    gm_n = pair_gm(point["tail_n"](control), point["slope_n"](control, logarithmic=False), ut)
    gm_p = pair_gm(point["tail_p"](control), point["slope_p"](control, logarithmic=False), ut)
    return gm_n + gm_p, gm_n, gm_p, control, v_ab


def scaled(table, factor):
    """A copy of a Table with every value times factor."""
    return Table(np.exp(table.log_controls), table.values * factor)


def log_slope(gmt_of, step):
    """d ln gmT/d u by a central difference of step, gmt_of(u) being gmT with u added at u = 0."""
    high, low = gmt_of(step), gmt_of(-step)
    if not (high > 0 and low > 0):
        raise ValueError(f"no gmT at a step of {step:.3g} either way")
    return float(np.log(high / low) / (2.0 * step))


def input_noise(gmt, groups, temp_c, source_ohms=0.0):
    """Input-referred noise density in V/rtHz from each group's drain-current noise density.

    groups: (count, density in A^2/Hz, thermal and flicker at the frequency) of devices whose noise current
    reaches the fold's output as the pairs' signal current does, so each is referred to the input through
    gmT; source_ohms adds its own 4kTR.
    """
    total = sum(count * density for count, density in groups)
    return float(np.sqrt(total / gmt ** 2 + 4.0 * BOLTZMANN * (temp_c + 273.15) * source_ohms))

