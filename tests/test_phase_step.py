"""Tests of the phase_step bench's measures in benches/measure.py, against closed-form answers."""
import numpy as np
import pytest

import measure as M
from measure import MeasureError

FREF = 250e6


def test_count_edges_of_a_steady_count():
    rng = np.random.default_rng(3)
    t = np.sort(rng.uniform(0, 40e-9, 3000))
    count = 0.3 + FREF * t
    edges = M.count_edges(t, count)
    whole = np.arange(1, int(np.floor(count[-1])) + 1)
    np.testing.assert_allclose(edges, (whole - 0.3) / FREF, rtol=0, atol=1e-20)


def test_count_edges_rejects():
    t = np.linspace(0, 40e-9, 400)
    count = FREF * t
    falling = count.copy()
    falling[200] -= 0.5
    with pytest.raises(MeasureError):
        M.count_edges(t, falling)
    with pytest.raises(MeasureError):
        M.count_edges(t[:10], count[:10])                      # passes only 0


def decaying(k, offset, step, decay):
    """Phase error at ref edge k: offset before edge 0, offset + step e^(-k/decay) cos(k/decay) on."""
    return offset + np.where(k >= 0, step * np.exp(-k / decay) * np.cos(k / decay), 0.0)


def test_step_response_from_its_own_mean():
    k = np.arange(-100, 600)
    t_ref = 1e-6 + k / FREF
    error = decaying(k, 7e-12, -100e-12, 60.0)
    grid = np.arange(500) / FREF
    shape, mean = M.step_response(t_ref, error, 1e-6, 100e-9, grid)
    assert mean == pytest.approx(7e-12, abs=1e-20)
    np.testing.assert_allclose(shape, decaying(np.arange(500), 0.0, -100e-12, 60.0), rtol=0, atol=1e-20)
    # Halfway between edges the response is read on the straight line between them.
    half = M.step_response(t_ref, error, 1e-6, 100e-9, grid[:-1] + 0.5 / FREF)[0]
    exact = decaying(np.arange(500), 0.0, -100e-12, 60.0)
    np.testing.assert_allclose(half, 0.5 * (exact[:-1] + exact[1:]), rtol=0, atol=1e-20)


def test_step_response_rejects():
    k = np.arange(-100, 600)
    t_ref = 1e-6 + k / FREF
    error = decaying(k, 7e-12, -100e-12, 60.0)
    grid = np.arange(500) / FREF
    missing = error.copy()
    missing[90] = np.nan                                       # before the step, inside the mean
    with pytest.raises(MeasureError):
        M.step_response(t_ref, missing, 1e-6, 100e-9, grid)
    missing = error.copy()
    missing[400] = np.nan                                      # after it
    with pytest.raises(MeasureError):
        M.step_response(t_ref, missing, 1e-6, 100e-9, grid)
    missing = error.copy()
    missing[650] = np.nan                                      # beyond the grid: not read
    M.step_response(t_ref, missing, 1e-6, 100e-9, grid)
    with pytest.raises(MeasureError):
        M.step_response(t_ref[:400], error[:400], 1e-6, 100e-9, grid)   # record too short


def test_rms_difference():
    grid = np.arange(500)
    reference = decaying(grid, 0.0, -100e-12, 60.0)
    assert M.rms_difference_pct(1.1 * reference, reference) == pytest.approx(10.0, abs=1e-9)
    assert M.rms_difference_pct(reference, reference) == 0.0
    with pytest.raises(MeasureError):
        M.rms_difference_pct(reference[:-1], reference)
    with pytest.raises(MeasureError):
        M.rms_difference_pct(reference, 0 * reference)


# ---- Natural frequency and damping from a step response ----

@pytest.mark.parametrize("fn, zeta, step", [(1.2e6, 0.7, -100e-12), (0.8e6, 1.3, -100e-12),
                                            (2.0e6, 0.45, 60e-12), (1.0e6, 1.0, -100e-12)])
def test_second_order_fit(fn, zeta, step):
    tau = np.arange(500) / FREF
    response = step * M.second_order_error(tau, fn, zeta)
    got = M.second_order_fit(tau, response)
    assert got[0] == pytest.approx(fn, rel=1e-3)
    assert got[1] == pytest.approx(zeta, rel=1e-3)
    assert got[2] == pytest.approx(step, rel=1e-3)


def test_second_order_error_starts_at_the_step():
    tau = np.arange(500) / FREF
    for zeta in (0.5, 1.0, 2.0):
        shape = M.second_order_error(tau, 1e6, zeta)
        assert shape[0] == pytest.approx(1.0, abs=1e-12)
        # The slope at the step is -2 zeta wn: the damping's factor of 2 shows here.
        early = M.second_order_error(np.array([0.0, 1e-12]), 1e6, zeta)
        assert (early[1] - early[0]) / 1e-12 == pytest.approx(-2 * zeta * 2 * np.pi * 1e6, rel=1e-4)


def test_second_order_fit_rejects():
    tau = np.arange(500) / FREF
    response = -100e-12 * M.second_order_error(tau, 1.2e6, 0.7)
    with pytest.raises(MeasureError):                      # beyond the frequencies searched
        M.second_order_fit(tau, -100e-12 * M.second_order_error(tau, 40e6, 0.7))
    with pytest.raises(MeasureError):
        M.second_order_fit(tau, np.zeros(500))
    bad = response.copy()
    bad[7] = np.nan
    with pytest.raises(MeasureError):
        M.second_order_fit(tau, bad)
    with pytest.raises(MeasureError):
        M.second_order_fit(tau[:-1], response)
