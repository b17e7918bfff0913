"""The loop's linear design against figures with known answers."""
import math
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "model"))
import loop_design  # noqa: E402


def test_start_values_give_the_design_reviews_figures():
    # Design review R12, recomputed from the plan's start values: 1.40 MHz, 62.4 deg, 2.11 MHz.
    fu, pm, bw, fz, _ = loop_design.figures(200e-6, 6.4e3, 62e-12, 3.9e-12, 230e6)
    assert fu == pytest.approx(1.40e6, rel=0.01)
    assert pm == pytest.approx(62.4, abs=0.2)
    assert bw == pytest.approx(2.11e6, rel=0.01)
    assert fz == pytest.approx(1 / (2 * math.pi * 6.4e3 * 62e-12), rel=1e-9)


def test_first_order_limit():
    # With R and C2 near 0 the filter is C alone and G(s) = Icp Kvco / (N C s^2) (Kvco in Hz/V,
    # phase in rad): |G(j w)| = 1 at w = sqrt(Icp Kvco / (N C)), with no phase margin.
    icp, c, kvco, n = 100e-6, 100e-12, 100e6, 32
    fu, pm, _, _, _ = loop_design.figures(icp, 1e-3, c, 1e-18, kvco, n)
    assert fu == pytest.approx(math.sqrt(icp * kvco / (n * c)) / (2 * math.pi), rel=0.001)
    assert abs(pm) < 1.0


def test_no_crossing_is_refused():
    with pytest.raises(ValueError):
        loop_design.figures(1e-15, 6.4e3, 62e-12, 3.9e-12, 1.0)
