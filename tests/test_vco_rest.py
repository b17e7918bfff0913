"""benches/vco.py's search for the amplitude loop's rest at each point, and the pair's largest Vce
and Vbc, on made-up runs and waveforms."""
import numpy as np
import pytest


def detector_waves(t, vpd, er):
    return {"time": t, "v(xvco.vpd)": np.full_like(t, vpd), "v(xvco.er)": np.full_like(t, er)}


def test_detector_error_over_the_window(vco):
    t = np.linspace(0, 2e-9, 201)
    data = detector_waves(t, 1.30, 1.20)
    data["v(xvco.vpd)"][t < 1e-9] = 5.0
    assert vco.detector_error(data, 1e-9) == pytest.approx(0.10, abs=1e-12)
    data["v(xvco.er)"][150] = np.nan
    with pytest.raises(vco.measure.MeasureError):
        vco.detector_error(data, 1e-9)
    with pytest.raises(vco.measure.MeasureError):
        vco.detector_error(data, 3e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_next_rest_by_secant(vco, order):
    # error = -0.9 (oo - 1.08): the secant through any two runs lands on 1.08 in either order.
    points = [(1.05, 0.027), (1.10, -0.018)][::order]
    assert vco.next_rest(points, None) == pytest.approx(1.08, abs=1e-9)
    # A single run steps along the given slope.
    assert vco.next_rest([(1.05, 0.027)], -0.9) == pytest.approx(1.08, abs=1e-9)
    assert vco.next_rest([(1.05, 0.027)], -0.45) == pytest.approx(1.11, abs=1e-9)


def test_next_rest_keeps_its_range(vco):
    assert vco.next_rest([(1.0, -0.5), (1.1, -0.6)], None) == vco.REST_RANGE[0]
    assert vco.next_rest([(1.7, 0.5)], -0.9) == vco.REST_RANGE[1]


@pytest.mark.parametrize("points, slope", [
    ([], -0.9),                              # no run
    ([(1.05, np.nan)], -0.9),                # no error
    ([(1.05, 0.01, 3.0)], -0.9),             # not (oo, error)
    ([(1.05, 0.01)], None),                  # one run and no slope
    ([(1.05, 0.01)], 0.9),                   # a rising slope: the loop's sign is wrong
    ([(1.05, 0.01), (1.05, 0.02)], None),    # two runs at one oo
])
def test_next_rest_refuses_garbled_runs(vco, points, slope):
    with pytest.raises(ValueError):
        vco.next_rest(points, slope)


def test_rest_slope(vco):
    assert vco.rest_slope([(1.05, 0.027), (1.10, -0.018)]) == pytest.approx(-0.9)
    assert vco.rest_slope([(1.10, -0.018), (1.05, 0.027)]) == pytest.approx(-0.9)
    assert vco.rest_slope([(1.05, 0.027)]) is None
    assert vco.rest_slope([(1.05, 0.01), (1.10, 0.02)]) is None


def test_rest_guess(vco):
    rests = {(0, 0.60): 1.10, (0, 0.25): 1.06, (0, 0.95): 1.13, (1, 0.60): 1.08}
    assert vco.rest_guess({}, 0, 0.60) is None
    assert vco.rest_guess(rests, 0, 0.25) == pytest.approx(1.10)     # nothing before code 0
    assert vco.rest_guess(rests, 1, 0.25) == pytest.approx(1.08 - 0.04)
    assert vco.rest_guess(rests, 1, 0.95) == pytest.approx(1.08 + 0.03)
    assert vco.rest_guess(rests, 2, 0.60) == pytest.approx(1.06)      # 1.10, 1.08 carried on
    assert vco.rest_guess({(0, 0.60): 1.10}, 1, 0.60) == pytest.approx(1.10)
    assert vco.rest_guess(rests, 2, 0.25) is None
    assert vco.TABLE_ORDER[0] == vco.REST_VCTRL and sorted(vco.TABLE_ORDER) == list(vco.VCTRL)


def test_settle_steps_to_the_rest(vco, monkeypatch):
    # A made-up loop whose error is -0.9 (oo - 1.0837): each run reports its own error.
    tried = []

    def run(name, code, vctrl, temp, stop, window, ratings, rest):
        tried.append((name, rest))
        ratings["error"] = -0.9 * (rest - 1.0837) + 0.02 * (rest - 1.0837) ** 2
        return 8e9, 0.7, 1.6, 0.007

    monkeypatch.setattr(vco, "run", run)
    figures, ratings, points = vco.settle("c08_v060", 8, 0.60, 27.0, [1.05, 1.10], None)
    assert abs(ratings["error"]) <= vco.REST_ERROR_V and points[-1][0] == pytest.approx(1.0837, abs=3e-3)
    assert [name for name, _ in tried][:3] == ["c08_v060", "c08_v060_r1", "c08_v060_r2"]
    assert len(points) == 3
    # A guess within the bound is the only run.
    tried.clear()
    vco.settle("c09_v060", 9, 0.60, 27.0, [1.0840], -0.9)
    assert len(tried) == 1


def test_settle_gives_up(vco, monkeypatch):
    def run(name, code, vctrl, temp, stop, window, ratings, rest):
        ratings["error"] = -0.9 * (rest - 1.0837) + 0.05 * np.sin(rest * 3e3)
        return 8e9, 0.7, 1.6, 0.007

    monkeypatch.setattr(vco, "run", run)
    with pytest.raises((RuntimeError, ValueError)):
        vco.settle("c08_v060", 8, 0.60, 27.0, [1.05, 1.10], None)


def pair_waves(t, tank, base, ep):
    phase = 2 * np.pi * 8e9 * t
    return {"time": t, "v(tankp)": 2.5 + tank * np.sin(phase), "v(tankn)": 2.5 - tank * np.sin(phase),
            "v(xvco.bp)": 2.1 - base * np.sin(phase), "v(xvco.bn)": 2.1 + base * np.sin(phase),
            "v(xvco.ep)": np.full_like(t, ep)}


def test_largest_vce_and_vbc(vco):
    t = np.linspace(0, 1e-9, 4001)
    data = pair_waves(t, 0.8, 0.35, 1.2)
    # Collector peak 3.3 V over the emitters at 1.2 V; a base at 2.45 V over its collector at 1.7 V.
    assert vco.largest_vce(data, 0.0) == pytest.approx(2.1, abs=1e-4)
    assert vco.largest_vbc(data, 0.0) == pytest.approx(0.75, abs=1e-4)
    # One side larger than the other: each pick takes the larger side, in either order.
    for side, other in (("p", "n"), ("n", "p")):
        lopsided = dict(data)
        lopsided[f"v(tank{side})"] = data[f"v(tank{side})"] + 0.1
        assert vco.largest_vce(lopsided, 0.0) == pytest.approx(2.2, abs=1e-4)
        lopsided = dict(data)
        lopsided[f"v(xvco.b{side})"] = data[f"v(xvco.b{side})"] + 0.05
        assert vco.largest_vbc(lopsided, 0.0) == pytest.approx(0.80, abs=1e-4)


def test_largest_vce_and_vbc_need_their_probes(vco):
    t = np.linspace(0, 1e-9, 101)
    data = pair_waves(t, 0.8, 0.35, 1.2)
    del data["v(xvco.bn)"]
    with pytest.raises(vco.measure.MeasureError, match="bn"):
        vco.largest_vbc(data, 0.0)
    data = pair_waves(t, 0.8, 0.35, 1.2)
    data["v(tankn)"][7] = np.inf
    with pytest.raises(vco.measure.MeasureError):
        vco.largest_vce(data, 0.0)
