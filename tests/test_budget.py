"""gmT error budget"""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import budget  # noqa: E402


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
