"""gmT error budget"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import budget  # noqa: E402
import gmt  # noqa: E402
import model  # noqa: E402


def test_vt_sigma_scales_with_area():
    print("sigma(Vt): 10.9 mV um over 960 um2 and over a quarter of it")
    assert budget.vt_sigma(10.9e-3, 960, 1) == pytest.approx(10.9e-3 / math.sqrt(960))
    assert budget.vt_sigma(10.9e-3, 240, 1) == pytest.approx(2 * budget.vt_sigma(10.9e-3, 960, 1))
    with pytest.raises(ValueError):
        budget.vt_sigma(10.9e-3, 0, 1)


def test_replica_and_comparator_terms_worked_by_hand():
    # 0.7 mV replicas, 0.35 mV inputs: sqrt(2 * 0.49 + 2 * 0.1225) = 1.1068 mV over 55 mV
    print("mismatch terms against hand-worked values")
    assert budget.replica_mismatch_pct(0.7e-3, 0.35e-3, 55e-3) == pytest.approx(100 * 1.10680e-3 / 55e-3, rel=1e-4)
    # T1 0.5 mV over 50 mV and T2 0.5 mV over 40 mV, each pair sqrt(2) of a device
    expected = 100 * math.hypot(math.sqrt(2) * 0.5 / 50, math.sqrt(2) * 0.5 / 40)
    assert budget.comparator_mismatch_pct(0.5e-3, 0.5e-3, 50e-3, 40e-3) == pytest.approx(expected)


def test_budget_counts_the_larger_replica_once():
    print("budget: 3 sigma terms, the replicas at opposite rails, and the totals")
    terms = budget.error_budget(2.0, -10.0, 17.0, {"replica_n": 2.0, "replica_p": 1.0, "comparator": 1.5},
                                0.1, -3.0, 2.5)
    assert terms["corner_mos"] == pytest.approx(12.0)
    assert terms["mismatch_replica_n"] == pytest.approx(6.0)
    assert terms["mismatch"] == pytest.approx(3 * math.hypot(2.0, 1.5))
    # the same with the replicas given in the other order
    swapped = budget.error_budget(2.0, -10.0, 17.0, {"replica_p": 2.0, "replica_n": 1.0, "comparator": 1.5},
                                  0.1, -3.0, 2.5)
    assert swapped["mismatch"] == pytest.approx(terms["mismatch"])
    assert terms["before_trim"] == pytest.approx(17.0 + 12.0 + 7.5)
    assert terms["quantisation"] == pytest.approx(1.25)
    assert terms["after_trim"] == pytest.approx(0.1 + 3.0 + 1.25)


def test_mirror_term_worked_by_hand():
    # two stages: 25 /V with 0.5 mV each side, 10 /V with 0.3 mV each side, half of the copy reaching gmT
    # sqrt(625 * 5e-7 + 100 * 1.8e-7) = 18.180 mV/V, times 0.5
    print("sense-mirror term against a hand-worked value, either sign of slope")
    stages = [(25.0, 0.5e-3, 0.5e-3), (10.0, 0.3e-3, 0.3e-3)]
    assert budget.mirror_mismatch_pct(-0.5, stages) == pytest.approx(0.90898, rel=1e-4)
    assert budget.mirror_mismatch_pct(0.5, stages) == pytest.approx(0.90898, rel=1e-4)
    assert budget.mirror_mismatch_pct(-1.0, stages) == pytest.approx(2 * 0.90898, rel=1e-4)


def test_mirror_term_refuses_missing_or_garbled_input():
    print("sense-mirror term: no stage, a negative gm/Id, a nan sigma, a short stage, a nan slope")
    for slope, stages in ((-0.5, []), (-0.5, [(-25.0, 0.5e-3, 0.5e-3)]), (-0.5, [(25.0, math.nan, 0.5e-3)]),
                          (-0.5, [(25.0, 0.5e-3)]), (math.nan, [(25.0, 0.5e-3, 0.5e-3)])):
        with pytest.raises(ValueError):
            budget.mirror_mismatch_pct(slope, stages)


def test_output_current_term_worked_by_hand():
    # sinks 200 uS at 0.09 mV, load 17 uS at 0.96 mV, each of two devices; 6e5 /A of gmT per ampere
    # sqrt(2 * (18 nA)^2 + 2 * (16.32 nA)^2) = 34.361 nA, times 6e5 = 2.0617 %
    print("summing-stage term against a hand-worked value")
    devices = [(200e-6, 0.09e-3), (200e-6, 0.09e-3), (17e-6, 0.96e-3), (17e-6, 0.96e-3)]
    assert budget.output_current_mismatch_pct(6e5, devices) == pytest.approx(2.0617, rel=1e-4)
    assert budget.output_current_mismatch_pct(-6e5, devices) == pytest.approx(2.0617, rel=1e-4)
    assert budget.output_current_mismatch_pct(6e5, devices[:1]) == pytest.approx(100 * 6e5 * 18e-9)


def test_output_current_term_refuses_missing_or_garbled_input():
    print("summing-stage term: no device, zero gm, a missing sigma, an infinite slope")
    for slope, devices in ((6e5, []), (6e5, [(0.0, 0.09e-3)]), (6e5, [(200e-6,)]), (math.inf, [(200e-6, 0.09e-3)])):
        with pytest.raises(ValueError):
            budget.output_current_mismatch_pct(slope, devices)


def test_budget_sums_each_rail_then_takes_the_larger():
    print("budget: replica and sense terms of one rail add, the larger rail joins the others")
    terms = budget.error_budget(2.0, -10.0, 17.0, {"replica_n": 2.0, "sense_n": 1.0, "replica_p": 2.2,
                                                   "sense_p": 0.0, "comparator": 1.5, "comp_sum": 2.0}, 0.1, -3.0)
    assert terms["mismatch_sense_n"] == pytest.approx(3.0)
    assert terms["mismatch_comp_sum"] == pytest.approx(6.0)
    assert terms["mismatch"] == pytest.approx(3 * math.sqrt(4.0 + 1.0 + 1.5 ** 2 + 2.0 ** 2))


def one_pair_point():
    """A loop point with the N pair alone: tails, converter tails and T1's bias against the control current."""
    controls = np.array([1e-6, 2e-6, 4e-6, 8e-6])
    flat = np.ones_like(controls)
    return {"tail_n": gmt.Table(controls, 4 * controls), "tail_p": gmt.Table(controls, 1e-9 * controls),
            "conv_n": gmt.Table(controls, 1.05 * controls), "conv_p": gmt.Table(controls, 1e-9 * controls),
            "bias_t1": gmt.Table(controls, 7.5e-6 * flat), "slope_n": gmt.Table(controls, 1.4 * flat),
            "slope_p": gmt.Table(controls, 1.8 * flat)}


def test_model_slopes_of_one_pair_worked_by_hand():
    # N pair alone: gmT = (4/1.05) I/(2 n Ut tanh x), x = V_AB/(2 n Ut), V_AB = dV - I/gmf1, so gmT falls
    # as 1/conv_n, conv_p does nothing, and d ln gmT/dI = 1/I + 1/(sinh x cosh x gmf1 2 n Ut)
    print("model slopes: converter tails and summing-stage offset with the N pair alone")
    ut = gmt.thermal_voltage(27.0)
    comparator = {"dv": 70e-3, "gmf2": 130e-6, "gm_t1_over_t2": 1.0, "bias_t2": 7.5e-6, "rref": 28e3,
                  "offset_ratio": 0.0}
    replicas = [gmt.Replicas([1e-12, 1e-3], [slope, slope], [0.0, 0.0]) for slope in (1.4, 1.8)]
    slopes = model.mismatch_slopes(one_pair_point(), comparator, replicas, ut)
    v_ab, current = gmt.balance(70e-3, 130e-6, 130e-6, 28e3)
    x = v_ab / (2 * 1.4 * ut)
    assert slopes["conv_n"] == pytest.approx(-1.0, rel=1e-5)
    assert abs(slopes["conv_p"]) < 1e-6
    expected = 1 / current + 1 / (math.sinh(x) * math.cosh(x) * 130e-6 * 2 * 1.4 * ut)
    assert slopes["output"] == pytest.approx(expected, rel=1e-4)


def test_summing_stage_reads_its_devices_at_equal_outputs(monkeypatch):
    print("summing stage: O1 and O2 fed the mean of the comparator's outputs, gm in S; P off X1 or a gm missing fails")
    values = {"p_x1_mv": 0.004, "gm_s1_us": 210.0, "gm_s2_us": 209.0, "gm_l1_us": 17.0, "gm_l2_us": 17.1}
    seen = {}

    def run(name, params, head, label):
        seen.update(params)
        return dict(values), Path(".")

    monkeypatch.setattr(model.spicerun, "run", run)
    gms = model.summing_stage("head", {"outputs": (16e-6, 14e-6)})
    assert seen["io"] == pytest.approx(15e-6)
    assert gms["gm_s1_us"] == pytest.approx(210e-6)
    assert gms["gm_l2_us"] == pytest.approx(17.1e-6)
    values["p_x1_mv"] = 5.0
    with pytest.raises(ValueError):
        model.summing_stage("head", {"outputs": (16e-6, 14e-6)})
    values["p_x1_mv"] = 0.004
    del values["gm_l1_us"]
    with pytest.raises(ValueError):
        model.summing_stage("head", {"outputs": (16e-6, 14e-6)})


def test_model_drift_against_the_trim_temperature(monkeypatch):
    print("model drift: each end's mean gmT against 27 C, all at 1.8 V; the corner's own run reused at 27 C, 1.8 V")
    means = {27.0: 150e-6, -20.0: 154.5e-6, 85.0: 142.5e-6}
    monkeypatch.setattr(model.spicerun, "header", lambda temp, vdd: (temp, vdd))

    def solve_loop(head, ut, label):
        temp, vdd = head
        assert vdd == 1.8 and ut == pytest.approx(gmt.thermal_voltage(temp))
        return None, None, None, [(0.5, means[temp] * 0.99), (1.3, means[temp] * 1.01)]

    monkeypatch.setattr(model, "solve_loop", solve_loop)
    drift = model.model_drift(None, 1.98, 85.0)
    assert drift[-20.0] == pytest.approx(3.0)
    assert drift[85.0] == pytest.approx(-5.0)
    means[27.0] = None
    assert model.model_drift(150e-6, 1.8, 27.0)[85.0] == pytest.approx(-5.0)
    means[27.0] = 150e-6
    means[85.0] = float("nan")
    with pytest.raises(ValueError):
        model.model_drift(None, 1.98, 85.0)
