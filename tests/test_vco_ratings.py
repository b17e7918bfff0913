"""benches/vco.py's switch voltage, the pair's least Vce and the start-up loop gain on synthetic
waveforms and admittances whose answers are known in closed form."""

import numpy as np
import pytest


def waves(vco, t, tank=1.0, node=0.5, ec=0.9, vdd=1.2, on=(3,)):
    """An 8 GHz tank of tank V amplitude a side about 2.3 V, every off switch node at vdd with node V of
    swing (p and n in antiphase), on switches at 0 V, and the tail node at ec with a 2 f ripple."""
    phase = 2 * np.pi * 8e9 * t
    data = {"time": t, "v(tankp)": 2.3 + tank * np.sin(phase), "v(tankn)": 2.3 - tank * np.sin(phase),
            "v(xvco.ec)": ec - 0.05 * np.cos(2 * phase)}
    for bit in range(4):
        level, swing = (0.0, 0.0) if bit in on else (vdd, node)
        data[f"v(xvco.s{bit}p)"] = level + swing * np.sin(phase)
        data[f"v(xvco.s{bit}n)"] = level - swing * np.sin(phase)
        data[f"v(b{bit})"] = np.full_like(t, vdd if bit in on else 0.0)
    return data


def test_off_switch_drain_to_source(vco):
    t = np.linspace(0, 1e-9, 4001)
    volts, bit, pair = vco.switch_voltage(waves(vco, t), 0.0)
    # Drain and source swing 0.5 V in antiphase: 1.0 V between them; gate (0 V) to either node
    # reaches vdd + 0.5 V, the largest of all pairs.
    assert volts == pytest.approx(1.7, abs=1e-6)
    assert bit in (0, 1, 2)
    assert pair in ("vdg", "vdb", "vgs", "vsb")


def test_on_switch_gate_only(vco):
    t = np.linspace(0, 1e-9, 4001)
    volts, bit, pair = vco.switch_voltage(waves(vco, t, on=(0, 1, 2, 3)), 0.0)
    # Every switch on: its nodes sit at 0 V, so the gate to any other terminal gives vdd.
    assert volts == pytest.approx(1.2)
    assert pair in ("vdg", "vgs", "vgb")


def test_window_leaves_out_the_start(vco):
    t = np.linspace(0, 2e-9, 8001)
    data = waves(vco, t)
    data["v(xvco.s2p)"] = np.where(t < 1e-9, 3.0, data["v(xvco.s2p)"])
    assert vco.switch_voltage(data, 1e-9)[0] == pytest.approx(1.7, abs=1e-6)
    assert vco.switch_voltage(data, 0.0)[0] == pytest.approx(3.0)


def test_least_vce(vco):
    t = np.linspace(0, 1e-9, 4001)
    # Collector trough 2.3 - 1.0 V against a tail node that peaks at 0.95 V in the same instant.
    assert vco.least_vce(waves(vco, t), 0.0) == pytest.approx(1.3 - 0.95, abs=1e-4)


def test_missing_probe_fails(vco):
    t = np.linspace(0, 1e-9, 101)
    data = waves(vco, t)
    data["v(xvco.ec)"][5] = np.nan
    with pytest.raises(vco.measure.MeasureError):
        vco.least_vce(data, 0.0)


def tank(freq, loss=1 / 150.0, gm=0.06, k=0.4, inductance=0.7e-9, capacitance=0.5e-12):
    """A parallel tank's admittance with the pair's -gm k / 2 across it."""
    w = 2 * np.pi * freq
    y = loss - gm * k / 2 + 1j * (w * capacitance - 1 / (w * inductance))
    return y, np.full(freq.shape, k + 0.02j)


def test_loop_gain_of_a_known_tank(vco):
    freq = np.linspace(6e9, 10e9, 301)
    y, k = tank(freq)
    gain, f0, loss, pair, coupling = vco.loop_gain(freq, y, k, 0.06, 8e9)
    assert f0 == pytest.approx(1 / (2 * np.pi * np.sqrt(0.7e-9 * 0.5e-12)), rel=1e-4)
    assert coupling == pytest.approx(abs(0.4 + 0.02j))
    assert pair == pytest.approx(0.06 * coupling / 2)
    assert loss == pytest.approx(1 / 150.0 + 0.06 * (coupling - 0.4) / 2)
    assert gain == pytest.approx(pair / loss)


def test_loop_gain_needs_a_resonance(vco):
    freq = np.linspace(6e9, 7e9, 101)
    y, k = tank(freq)
    with pytest.raises(vco.measure.MeasureError):
        vco.loop_gain(freq, y, k, 0.06, 8e9)


def test_loop_gain_refuses_a_gain_tank(vco):
    freq = np.linspace(6e9, 10e9, 301)
    # A tank that gains on its own leaves no positive loss beside the pair.
    y, k = tank(freq, loss=-0.001)
    with pytest.raises(vco.measure.MeasureError):
        vco.loop_gain(freq, y, k, 0.06, 8e9)


def test_probes_only_where_asked(vco, monkeypatch):
    monkeypatch.setattr(vco, "load_lines", lambda temp: [])
    monkeypatch.setattr(vco, "oo_rest", lambda temp: 1.0)
    plain = vco.deck("c00_v025", 0, 0.25, 27.0).splitlines()
    assert "wrdata c00_v025.dat v(tankp) v(tankn) v(outp) v(outn)" in plain
    assert not any(line.startswith(".save") for line in plain)
    probed = vco.deck("c00_v025", 0, 0.25, 27.0, probes=True).splitlines()
    assert [line for line in probed if not line.startswith((".save", "wrdata"))] == \
        [line for line in plain if not line.startswith("wrdata")]
    gain = vco.gain_deck("startup", 15, 0.25, 27.0, 7e9)
    assert "Ikick" not in gain and ".tran" not in gain and "Iac tankn tankp dc 0 ac 1" in gain


def test_missing_vector_fails_plainly(vco):
    t = np.linspace(0, 1e-9, 101)
    data = waves(vco, t)
    del data["v(xvco.s2n)"]
    with pytest.raises(vco.measure.MeasureError, match="s2n"):
        vco.switch_voltage(data, 0.0)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_picks(vco, order):
    # Unequal values at every point, read in both orders: each pick must find its own extreme.
    keys = [(0, 0.25), (0, 0.95), (15, 0.25), (15, 0.95)][::order]
    swings = {(0, 0.25): 0.61, (0, 0.95): 0.47, (15, 0.25): 0.92, (15, 0.95): 0.55}
    switch = {(0, 0.25): 1.41, (0, 0.95): 1.93, (15, 0.25): 1.22, (15, 0.95): 1.57}
    vce = {(0, 0.25): 0.31, (0, 0.95): 0.18, (15, 0.25): 0.52, (15, 0.95): 0.27}
    table = {key: (8e9, swings[key], 1.0, 0.01) for key in keys}
    ratings = {key: {"switch": (switch[key], 3, "vdg"), "vce": vce[key]} for key in keys}
    overlaps, steps = [0.71, 0.56, 0.78][::order], [0.41, 0.54, 0.38][::order]
    worst = vco.worst_picks(table, ratings, overlaps, steps)
    assert worst["overlap_steps"] == 0.56
    assert worst["swing"] == 0.47
    assert worst["band_step_v_max"] == 0.54
    assert worst["switch_at"] == (0, 0.95)
    assert worst["vce_at"] == (0, 0.95)
    # The largest switch voltage and the least Vce at different points.
    vce[(15, 0.95)] = 0.11
    ratings = {key: {"switch": (switch[key], 3, "vdg"), "vce": vce[key]} for key in keys}
    assert vco.worst_picks(table, ratings, overlaps, steps)["vce_at"] == (15, 0.95)
