"""benches/vco.py's band figures on tuning tables whose overlaps and steps are known in closed form."""

import numpy as np
import pytest


def table(vco, step=100e6, gain=200e6, codes=16, bend=0.0):
    """A code step of step Hz, gain Hz/V at 0.60 V and a bend of bend Hz/V^2 about 0.60 V."""
    v = np.array(vco.VCTRL)
    return {code: 8.8e9 - step * code + gain * (v - 0.6) + bend * (v - 0.6) ** 2 for code in range(codes)}


def test_linear_law(vco):
    f_low, f_high, overlaps, steps = vco.band_figures(table(vco))
    # Neighbours share 0.7 V of gain less one step: (0.7 * 200 - 100) / 100.
    assert overlaps == pytest.approx([0.4] * 15)
    # The lower code reaches its neighbour's 0.60 V frequency 100 / 200 V lower.
    assert steps == pytest.approx([0.5] * 15)
    assert f_low == pytest.approx(8.8e9 - 1.5e9 - 0.35 * 200e6)
    assert f_high == pytest.approx(8.8e9 + 0.35 * 200e6)


def test_smallest_overlap_and_largest_step_are_kept(vco):
    freq = table(vco)
    freq[9] = freq[9] - 40e6
    _, _, overlaps, steps = vco.band_figures(freq)
    # Codes 8-9: step 140 MHz, overlap (140 - 140) / 140 = 0; codes 9-10: step 60 MHz.
    assert min(overlaps) == pytest.approx(0.0, abs=1e-9)
    assert overlaps[9] == pytest.approx((140e6 - 60e6) / 60e6)
    assert max(steps) == pytest.approx(0.7)


def test_bent_law_step(vco):
    # f = 8.8 GHz - 100 MHz code + 200 MHz/V (v - 0.6) + 50 MHz/V^2 (v - 0.6)^2: the quadratic through
    # the three points is exact, and the step solves 50 dv^2 + 200 dv + 100 = 0, dv = sqrt(2) - 2.
    _, _, _, steps = vco.band_figures(table(vco, bend=50e6))
    assert steps == pytest.approx([2 - 2**0.5] * 15, abs=1e-6)


def test_falling_point_is_refused(vco):
    freq = table(vco)
    freq[4] = freq[4][[0, 2, 1]]
    with pytest.raises(RuntimeError, match="code 4: frequency not rising"):
        vco.band_figures(freq)


def test_missing_step_is_refused(vco):
    freq = table(vco)
    freq[7] = freq[6].copy() - np.array([1e6, 0.0, -1e6])
    with pytest.raises(RuntimeError, match="codes 6 and 7: no step"):
        vco.band_figures(freq)


def test_stopping_oscillator_is_refused(vco):
    # An 8 GHz tank dying with 0.3 ns from 0.4 V onto a 1 mV offset stops crossing zero near
    # 1.8 ns, so a table run's window (2.5-4.5 ns) holds no edge.
    t = np.arange(0, 4.5e-9, 0.5e-12)
    tank = 1e-3 + 0.4 * np.exp(-t / 0.3e-9) * np.sin(2 * np.pi * 8e9 * t)
    start = vco.TABLE_STOP - vco.TABLE_WINDOW
    with pytest.raises(vco.measure.MeasureError, match="rising edges"):
        vco.measure.frequency(t, tank, 0.0, start, vco.TABLE_STOP, least=vco.TABLE_LEAST)
