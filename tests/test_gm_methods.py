"""gm method comparison tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import gm_methods  # noqa: E402

CM = np.array([0.1, 0.2, 0.3, 0.4])


def table(gm_n, gm_p, gout, cm=CM, vid=2e-4):
    gm_n, gm_p, gout = (np.asarray(values, dtype=float) for values in (gm_n, gm_p, gout))
    return {"cm": np.asarray(cm, dtype=float), "vid": np.full(len(cm), vid),
            "in": gm_n * vid, "ip": -gm_p * vid, "iout": gout * vid}


def test_equal_tables_differ_by_nothing():
    reference = table([1e-4] * 4, [2e-4] * 4, [3e-4] * 4)
    found = gm_methods.largest_difference(reference, reference)
    assert all(error == 0 for error, _ in found.values())


def test_worst_point_in_both_orders():
    reference = table([1e-4] * 4, [1e-4] * 4, [1e-4] * 4)
    first = gm_methods.largest_difference(table([1.02e-4, 1.01e-4, 1e-4, 1e-4], [1e-4] * 4, [1e-4] * 4), reference)
    last = gm_methods.largest_difference(table([1e-4, 1e-4, 1.01e-4, 0.97e-4], [1e-4] * 4, [1e-4] * 4), reference)
    assert first["gm_n"] == pytest.approx((0.02, 0.1))
    assert last["gm_n"] == pytest.approx((0.03, 0.4))


def test_each_slope_is_its_own_column():
    reference = table([1e-4] * 4, [1e-4] * 4, [1e-4] * 4)
    found = gm_methods.largest_difference(table([1e-4] * 4, [1e-4] * 4, [2e-4] * 4), reference)
    assert found["gout"][0] == pytest.approx(1.0)
    assert found["gm_n"][0] == 0 and found["gm_p"][0] == 0


def test_a_pair_that_is_off_is_not_judged():
    reference = table([1e-4, 1e-4, 1e-4, 1e-9], [1e-4] * 4, [1e-4] * 4)
    found = gm_methods.largest_difference(table([1e-4, 1e-4, 1e-4, 5e-9], [1e-4] * 4, [1e-4] * 4), reference)
    assert found["gm_n"][0] == 0


def test_different_common_modes_raise():
    reference = table([1e-4] * 4, [1e-4] * 4, [1e-4] * 4)
    with pytest.raises(ValueError, match="different common modes"):
        gm_methods.largest_difference(table([1e-4] * 4, [1e-4] * 4, [1e-4] * 4, cm=CM + 0.01), reference)
