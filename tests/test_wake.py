import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))
import relock  # noqa: E402
import wake  # noqa: E402
from simulate import BenchError  # noqa: E402

REF = np.arange(6) * 4e-9 + 2e-9


def test_skew_late_and_early():
    assert wake.first_skew(REF, np.array([1e-9, 6.1e-9, 10.1e-9]), 2.12e-9) == pytest.approx((100e-12, 4.1e-9))
    assert wake.first_skew(REF, np.array([9.8e-9, 13.8e-9]), 2.12e-9) == pytest.approx((-200e-12, 7.8e-9))


def test_skew_needs_edges():
    with pytest.raises(BenchError):
        wake.first_skew(REF, np.array([1e-9]), 2.12e-9)
    with pytest.raises(BenchError):
        wake.first_skew(REF, np.array([6.1e-9]), 1e-9)


def test_cases_go_one_period_further_out():
    params = {"ratio": 32, "fref_hz": 250e6}
    assert [s for _, s in relock.cases(dict(params, wake_skew_s=40e-12))] == pytest.approx([40e-12, 165e-12])
    assert [s for _, s in relock.cases(dict(params, wake_skew_s=-40e-12))] == pytest.approx([-40e-12, -165e-12])
    with pytest.raises(KeyError):
        relock.cases(params)


def test_wake_figures_take_the_worst_case():
    params = {"vlo_v": 0.29, "vhi_v": 0.91}
    low = {"lock_s": 1.2e-6, "vhigh_v": 0.70, "vlow_v": 0.31}
    high = {"lock_s": 0.8e-6, "vhigh_v": 0.95, "vlow_v": 0.50}
    for order in ([low, high], [high, low]):
        got = dict(relock.wake_figures(params, {"wake": order}))
        assert got["relock_lock_us"] == pytest.approx(1.2)
        assert got["relock_vctrl_max_v"] == pytest.approx(0.95)
        assert got["relock_vctrl_min_v"] == pytest.approx(0.31)
        assert got["relock_window_mv"] == pytest.approx(-40)
