"""Tests of the pfdcp bench's gain and zero on synthetic charge-against-skew records."""
import numpy as np
import pytest

import make_cases as C
import pfdcp
from measure import MeasureError, charge_line
from simulate import BenchError

ZERO = 3.5e-12                  # near the zero, the law of make_cases moved here
NEAR, FAR = C.PUMP_GAIN_NEAR, C.PUMP_ICP


def law(skew):
    """make_cases' pump law (300 uA within 30 ps of its zero, 200 uA beyond) with the zero at ZERO."""
    return C.pump_charge(np.asarray(skew) - ZERO + C.PUMP_ZERO)


def record(groups, cycles=4):
    skew = np.repeat(np.asarray(groups, float), cycles)
    return skew, law(skew)


# ---- COARSE PASS ----

def test_coarse_zero_and_far_slope():
    skew, charge = record(np.array(pfdcp.COARSE_PS) * 1e-12)
    assert pfdcp.coarse_zero(skew, charge) == pytest.approx(ZERO, abs=0.5e-12)
    # The far groups lie beyond the knees: their slope is Icp less what the knees add.
    expected = (law(300e-12) - law(-300e-12)) / 600e-12
    assert pfdcp.far_slope(skew, charge) == pytest.approx(expected, rel=1e-12)
    assert pfdcp.far_slope(skew[::-1], charge[::-1]) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("zero_ps", [-45, -33, -4, 0, 20, 34, 50])
def test_coarse_zero_anywhere_between_the_groups(zero_ps):
    skew = np.repeat(np.array(pfdcp.COARSE_PS) * 1e-12, 4)
    charge = NEAR * (skew - zero_ps * 1e-12)
    assert pfdcp.coarse_zero(skew, charge) == pytest.approx(zero_ps * 1e-12, abs=1e-15)


def test_coarse_pass_rejects():
    skew, charge = record(np.array(pfdcp.COARSE_PS) * 1e-12)
    with pytest.raises(BenchError):                      # the pump's sign reversed
        pfdcp.far_slope(skew, -charge)
    with pytest.raises(MeasureError):
        pfdcp.coarse_zero(skew, -charge)
    near = np.abs(skew) < 200e-12
    with pytest.raises(BenchError):                      # no far group
        pfdcp.far_slope(skew[near], charge[near])
    with pytest.raises(MeasureError):                    # no crossing
        pfdcp.coarse_zero(skew, charge - charge.min() + 1e-15)
    for k, error in ((3, BenchError), (20, MeasureError)):    # a far cycle, a near one
        bad = charge.copy()
        bad[k] = np.nan
        with pytest.raises(error):
            pfdcp.far_slope(skew, bad) if k == 3 else pfdcp.coarse_zero(skew, bad)


# ---- FINE PASS ----

def test_fine_skews_are_symmetric_about_the_zero():
    skews = pfdcp.fine_skews(ZERO)
    offsets = np.sort(skews - ZERO)
    assert np.allclose(offsets, -offsets[::-1], rtol=0, atol=1e-18)
    assert offsets[-1] == pytest.approx(20e-12, rel=1e-12)


@pytest.mark.parametrize("miss_ps", [-2.0, 0.0, 1.5])
def test_fine_fit_takes_every_cycle(miss_ps):
    # A coarse zero that misses by a little still places every fine skew within the knees.
    skew, charge = record(pfdcp.fine_skews(ZERO + miss_ps * 1e-12), 5)
    zero, slope = charge_line(skew, charge)
    assert zero == pytest.approx(ZERO, abs=1e-16)
    assert slope == pytest.approx(NEAR, rel=1e-9)


def test_fixed_window_sees_the_knee():
    # A law whose slope changes at 12 ps from its zero: the window's skews all enter the fit, so
    # the slope is that of the whole window and not of the two nearest groups.
    skew = np.repeat(pfdcp.fine_skews(0.0), 5)
    charge = np.where(np.abs(skew) <= 12e-12, NEAR * skew, np.sign(skew) * (NEAR * 12e-12 + FAR * (np.abs(skew) - 12e-12)))
    zero, slope = charge_line(skew, charge)
    points = np.array(pfdcp.FINE_PS) * 1e-12
    q = np.where(np.abs(points) <= 12e-12, NEAR * points, np.sign(points) * (NEAR * 12e-12 + FAR * (np.abs(points) - 12e-12)))
    assert slope == pytest.approx(np.polyfit(points, q, 1)[0], rel=1e-9)
    assert FAR < slope < NEAR
    assert zero == pytest.approx(0.0, abs=1e-16)


def test_charge_line_rejects():
    skew, charge = record(pfdcp.fine_skews(ZERO), 5)
    with pytest.raises(MeasureError):                    # sign reversed
        charge_line(skew, -charge)
    with pytest.raises(MeasureError):                    # zero outside the skews
        charge_line(skew, charge + 100e-15)
    with pytest.raises(MeasureError):                    # two skews only
        charge_line(skew[:10], charge[:10])
    with pytest.raises(MeasureError):
        charge_line(skew[:-1], charge)
    bad = charge.copy()
    bad[0] = np.inf
    with pytest.raises(MeasureError):
        charge_line(skew, bad)


# ---- FIGURES ----

def test_gain_figures():
    got = pfdcp.gain_figures(ZERO, 210e-6, 190e-6, 196e-6, 204e-6)
    assert got["gain_ratio"] == pytest.approx(210 / 200, rel=1e-12)     # over the DC mean
    assert got["far_ratio"] == pytest.approx(210 / 190, rel=1e-12)
    assert got["offset_ps"] == pytest.approx(3.5, rel=1e-12)
    assert got["icp_dc_ua"] == pytest.approx(200, rel=1e-12)
    assert (got["icp_up_ua"], got["icp_dn_ua"]) == pytest.approx((196, 204), rel=1e-12)
    # measure_offset's product gives the slope back to its callers (spur, loop).
    assert got["gain_ratio"] * got["icp_dc_ua"] == pytest.approx(got["slope_ua"], rel=1e-12)
