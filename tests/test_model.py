"""The fitted loop model's arithmetic against answers in closed form."""
import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "model"))
import loop_design  # noqa: E402
import measure  # noqa: E402
import relock  # noqa: E402


def second_order(icp, r, c1, kvco, n):
    """Unity gain (Hz), phase margin (deg) and -3 dB bandwidth (Hz) of G = K (1 + s tau) / s^2."""
    k, tau = icp * kvco / (n * c1), r * c1
    wu = math.sqrt((k**2 * tau**2 + math.sqrt(k**4 * tau**4 + 4 * k**2)) / 2)
    wn, zeta = math.sqrt(k), k * tau / (2 * math.sqrt(k))
    a = 1 + 2 * zeta**2
    w3 = wn * math.sqrt(a + math.sqrt(a**2 + 1))
    return wu / (2 * math.pi), math.degrees(math.atan(wu * tau)), w3 / (2 * math.pi)


def test_second_order_loop():
    # C2 negligible: the type-II loop of the textbook, bandwidth and margin in closed form.
    icp, r, c1, kvco, n = 200e-6, 6.4e3, 62e-12, 205e6, 32
    fu, pm, bw = second_order(icp, r, c1, kvco, n)
    got = loop_design.figures(icp, r, c1, 1e-18, kvco, n)
    assert got[0] == pytest.approx(fu, rel=2e-3)
    assert got[1] == pytest.approx(pm, abs=0.1)
    assert got[2] == pytest.approx(bw, rel=2e-3)


def params(gain):
    band = {"target_hz": 8e9, "gain_a": gain, "kvco_hz_per_v": 205e6}
    return {"bands": [band], "r_ohm": 6.4e3, "c1_f": 62e-12, "c2_f": 1e-18, "ratio": 32,
            "leak_a": 1e-9, "hold_s": 1e-3}


def test_model_uses_the_measured_gain_not_icp():
    # A PFD and pump whose charge grows twice as fast as Icp alone gives the loop of 2 Icp.
    _, fu, pm, bw = relock.linear(params(2 * 200e-6))[0]
    fu2, pm2, bw2 = second_order(2 * 200e-6, 6.4e3, 62e-12, 205e6, 32)
    assert bw == pytest.approx(bw2, rel=2e-3)
    assert pm == pytest.approx(pm2, abs=0.1)
    assert bw / relock.linear(params(200e-6))[0][3] > 1.4


def test_droop():
    # 1 nA for 1 ms on 62 pF: 16.1 mV.
    assert relock.droop(params(200e-6)) == pytest.approx(1e-9 * 1e-3 / 62e-12, rel=1e-6)
    assert loop_design.droop(-2e-9, 1e-3, 62e-12, 4e-12) == pytest.approx(-2e-12 / 66e-12)


def test_band_table():
    # The quadratic through three points of f = 7.9 GHz + 200 MHz/V v + 50 MHz/V^2 v^2.
    def f(v):
        return 7.9e9 + 200e6 * v + 50e6 * v * v
    points = [(v, f(v)) for v in (0.3, 0.6, 0.9)]
    assert loop_design.band_frequency(points, 0.45) == pytest.approx(f(0.45), rel=1e-12)
    assert loop_design.band_gain(points, 0.45) == pytest.approx(200e6 + 100e6 * 0.45, rel=1e-9)


def test_trap_correction():
    # An oscillator of 8 GHz read through trap at uneven steps near 2.5 ps.
    f = 8e9
    steps = 2.5e-12 * (1 + 0.2 * np.sin(np.arange(400)))
    f_sim = np.sum(2 * np.arctan(np.pi * f * steps)) / (2 * np.pi * steps.sum())
    slow = (2 * np.pi * f) ** 2 * np.sum(steps**3) / np.sum(steps) / 12
    assert f_sim / f - 1 == pytest.approx(-slow, rel=0.01)
    assert measure.trap_corrected(f_sim, steps) == pytest.approx(f, rel=1e-12)


def test_trap_correction_refuses_long_steps():
    with pytest.raises(measure.MeasureError):
        measure.trap_corrected(8e9, [1e-10])


def test_filter_from_impedance():
    r, c1, c2 = 6.4e3, 62e-12, 3.9e-12

    def z(f):
        s = 2j * math.pi * f
        return 1 / (s * c2 + 1 / (r + 1 / (s * c1)))
    got = measure.filter_from_impedance(0.4e6, z(0.4e6), 100e6, z(100e6))
    assert got == pytest.approx((r, c1, c2), rel=1e-6)


def test_filter_of_wrong_shape_is_refused():
    with pytest.raises(measure.MeasureError):
        measure.filter_from_impedance(0.4e6, 1000 + 0j, 100e6, 1000 + 0j)


def test_relock_runs_pair_with_their_cases(monkeypatch):
    # Each case's run gives its own skew back, and the figures keep the cases' order.
    def run(params, rundir, skew, name):
        return skew * 1e-3, 0.5, {"lock_s": 1e-6, "vlow_v": 0.4, "vhigh_v": 0.6, "name": name}
    monkeypatch.setattr(relock, "relock", run)
    case = dict(params(200e-6), wake_skew_s=-40e-12, fref_hz=250e6)
    results = relock.simulate.concurrently(relock.runs(case, "unused"))
    out = relock.figures(case, results)
    skews = [skew for _, skew in relock.cases(case)]
    assert [skew for skew, _, _ in out["relock"]] == skews
    assert [worst for _, worst, _ in out["relock"]] == [skew * 1e-3 for skew in skews]
    assert [wake["name"] for wake in out["wake"]] == ["relock_own", "relock_worst"]
