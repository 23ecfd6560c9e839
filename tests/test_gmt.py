"""gmT model equations"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import gmt  # noqa: E402


def test_converter_factor_limits():
    print("converter factor at 0, small and large x")
    assert gmt.converter_factor(0.0) == pytest.approx(1.0)
    assert gmt.converter_factor(1e-3) == pytest.approx(1.0 - 1e-6 / 3, rel=1e-9)
    assert gmt.converter_factor(0.5) == pytest.approx(math.tanh(0.5) / 0.5)
    assert gmt.converter_factor(20.0) == pytest.approx(1 / 20.0)
    assert gmt.converter_factor(-0.5) == pytest.approx(gmt.converter_factor(0.5))


def test_balance_matches_the_exact_expression():
    # hand-worked: gmf1 = 200 uS, gmf2 = 100 uS, Rref = 20 kOhm, dV = 60 mV
    # V_CD = 60 m * 2/3 = 40 mV, I = 2 uA, V_AB = 60 m - 2 u/200 u = 50 mV, so 40 uS
    print("balance against (1/gmf2 - 1/gmf1 + Rref)^-1 worked by hand")
    v_ab, current = gmt.balance(60e-3, 200e-6, 100e-6, 20e3)
    assert v_ab == pytest.approx(50e-3)
    assert current == pytest.approx(2e-6)
    assert current / v_ab == pytest.approx(40e-6)
    assert gmt.converter_conductance(200e-6, 100e-6, 20e3) == pytest.approx(40e-6)


def test_balance_equal_gmf_gives_rref():
    print("equal gmf: the converter's chord conductance is 1/Rref")
    v_ab, current = gmt.balance(70e-3, 150e-6, 150e-6, 27e3)
    assert current / v_ab == pytest.approx(1 / 27e3)


def test_offset_moves_v_ab_up():
    print("a positive offset ratio raises V_AB and lowers the chord conductance")
    plain, _ = gmt.balance(70e-3, 150e-6, 150e-6, 27e3)
    moved, _ = gmt.balance(70e-3, 150e-6, 150e-6, 27e3, offset_ratio=0.01)
    assert moved == pytest.approx(plain / 0.99)


def test_gmf2_from_balance_inverts_the_t2_equation():
    print("gmf2 recovered from V_CD")
    dv, gmf2, rref = 70e-3, 130e-6, 27.5e3
    v_cd = dv * gmf2 * rref / (1 + gmf2 * rref)
    assert gmt.gmf2_from_balance(dv, v_cd, rref) == pytest.approx(gmf2)


def test_pair_gm_and_slope_factor_are_inverse():
    print("pair gm and slope factor")
    ut = gmt.thermal_voltage(27.0)
    assert ut == pytest.approx(0.025865, rel=1e-4)
    gm = gmt.pair_gm(6e-6, 1.4, ut)
    assert gm == pytest.approx(3e-6 / (1.4 * ut))
    assert gmt.slope_factor(6e-6, gm, ut) == pytest.approx(1.4)


def test_fit_replica_recovers_slope_and_gds():
    print("replica fit on a tanh pair of known n and gds")
    ut = gmt.thermal_voltage(27.0)
    v_ab = np.array([1e-3, 40e-3, 60e-3])
    chord = gmt.replica_chord(v_ab, 4e-6, 1.6, ut, 2e-6)
    slope, conductance = gmt.fit_replica(v_ab, chord, 4e-6, ut)
    assert slope == pytest.approx(1.6, rel=1e-4)
    assert conductance == pytest.approx(2e-6, rel=1e-3)


def test_table_interpolates_in_log_log():
    print("control table: a power law is exact between and beyond its points")
    controls = np.array([1e-6, 2e-6, 4e-6])
    table = gmt.Table(controls, 3.0 * controls ** 1.2)
    assert table(3e-6) == pytest.approx(3.0 * 3e-6 ** 1.2)
    assert table(8e-6) == pytest.approx(3.0 * 8e-6 ** 1.2)
    assert table(3e-6, logarithmic=False) == pytest.approx(
        3.0 * (2e-6 ** 1.2 + (4e-6 ** 1.2 - 2e-6 ** 1.2) * math.log(1.5) / math.log(2)))


def test_input_noise_of_one_pair():
    print("noise: one pair's drain-current noise over its gm")
    ut = gmt.thermal_voltage(27.0)
    gm = gmt.pair_gm(10e-6, 1.0, ut)
    density = 2 * gmt.CHARGE * 5e-6
    expected = math.sqrt(2 * density) / gm
    assert gmt.input_noise(gm, [(2, density)], 27.0) == pytest.approx(expected)
    assert gmt.input_noise(gm, [(2, density)], 27.0, 1e3) > expected


def test_replicas_follow_a_rising_slope_factor():
    print("replicas: n rising by 8 % a doubling is read between the tails, and the span is checked")
    tails = np.array([0.5e-6, 1e-6, 2e-6, 4e-6])
    slopes = 1.6 * 1.08 ** np.log2(tails / 0.5e-6)
    replicas = gmt.Replicas(tails[::-1], slopes[::-1], 1e-3 * tails[::-1])
    slope, conductance = replicas(np.sqrt(2) * 1e-6)
    assert slope == pytest.approx(1.6 * 1.08 ** 1.5, rel=1e-3)
    assert conductance == pytest.approx(1e-3 * np.sqrt(2) * 1e-6)
    assert replicas.covers([0.5e-6, 3e-6, 4e-6])
    assert not replicas.covers([1e-6, 8e-6])
    assert not replicas.covers([0.2e-6, 1e-6])


def test_balance_carries_the_summing_stage_offset():
    # as above with 0.1 uA more through T1: I = 2.1 uA, V_AB = 60 m - 2.1 u/200 u = 49.5 mV
    print("an output offset current of the summing stage adds to T1's current and lowers V_AB")
    v_ab, current = gmt.balance(60e-3, 200e-6, 100e-6, 20e3, offset_current=0.1e-6)
    assert current == pytest.approx(2.1e-6)
    assert v_ab == pytest.approx(49.5e-3)


def test_scaled_table_and_log_slope():
    print("a table scaled by a factor, and d ln gmT/du of known powers")
    controls = np.array([1e-6, 2e-6, 4e-6])
    table = gmt.scaled(gmt.Table(controls, 3.0 * controls), 1.5)
    assert table(3e-6) == pytest.approx(4.5 * 3e-6)
    assert gmt.log_slope(lambda u: 100.0 * (1.0 + u) ** 0.5, 1e-3) == pytest.approx(0.5, rel=1e-5)
    assert gmt.log_slope(lambda u: 100.0 / (1.0 + u), 1e-3) == pytest.approx(-1.0, rel=1e-5)
    with pytest.raises(ValueError):
        gmt.log_slope(lambda u: 100.0 * u, 1e-3)
