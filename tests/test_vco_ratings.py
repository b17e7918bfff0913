"""benches/vco.py's switch voltage, the pair's least Vce and the start-up loop gain on synthetic
waveforms and admittances whose answers are known in closed form."""

import os

import numpy as np
import pytest


def waves(vco, t, tank=1.0, node=0.5, ec=0.9, ep=1.1, vdd=1.2, on=(3,)):
    """An 8 GHz tank of tank V amplitude a side about 2.3 V, every off switch node at vdd with node V of
    swing (p and n in antiphase), on switches at 0 V, and the pair's emitters at ep and the tail node
    at ec, both with a 2 f ripple."""
    phase = 2 * np.pi * 8e9 * t
    data = {"time": t, "v(tankp)": 2.3 + tank * np.sin(phase), "v(tankn)": 2.3 - tank * np.sin(phase),
            "v(xvco.ep)": ep - 0.05 * np.cos(2 * phase), "v(xvco.ec)": ec - 0.05 * np.cos(2 * phase)}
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
    # Collector trough 2.3 - 1.0 V against emitters that peak at 1.15 V in the same instant; the
    # tail node below rce does not count.
    assert vco.least_vce(waves(vco, t), 0.0) == pytest.approx(1.3 - 1.15, abs=1e-4)


def test_missing_probe_fails(vco):
    t = np.linspace(0, 1e-9, 101)
    data = waves(vco, t)
    data["v(xvco.ep)"][5] = np.nan
    with pytest.raises(vco.measure.MeasureError):
        vco.least_vce(data, 0.0)


# A coil of 0.7 nH with 3.518 ohm in series, across C and, with the core in, a further capacitance
# and -g. Im Y = 0 where r^2 + (w L)^2 = L / C_total, and there the coil's own conductance
# r / (r^2 + (w L)^2) is exactly r C_total / L, so the gain g / G_tank is g L / (r C_total).
COIL_L, COIL_R = 0.7e-9, 3.518


def admittance(freq, capacitance, negative=0.0):
    w = 2 * np.pi * freq
    return 1 / (COIL_R + 1j * w * COIL_L) + 1j * w * capacitance - negative


def test_loop_gain_of_a_known_tank(vco):
    freq = np.linspace(6e9, 10e9, 2001)
    total, g = 0.6e-12, 1 / 200.0
    y = admittance(freq, total, g)
    y_tank = admittance(freq, total - 0.08e-12)
    gain, f0, loss, conductance = vco.loop_gain(freq, y, y_tank, 8e9)
    assert f0 == pytest.approx(np.sqrt(1 / (COIL_L * total) - (COIL_R / COIL_L) ** 2) / (2 * np.pi),
                               rel=1e-5)
    assert loss == pytest.approx(COIL_R * total / COIL_L, rel=1e-4)
    assert conductance == pytest.approx(COIL_R * total / COIL_L - g, rel=1e-4)
    assert gain == pytest.approx(g * COIL_L / (COIL_R * total), rel=1e-4)
    assert gain == pytest.approx(1.6582, abs=1e-3)


def test_loop_gain_is_one_at_the_threshold(vco):
    freq = np.linspace(6e9, 10e9, 2001)
    g = COIL_R * 0.6e-12 / COIL_L
    gain = vco.loop_gain(freq, admittance(freq, 0.6e-12, g), admittance(freq, 0.5e-12), 8e9)[0]
    assert gain == pytest.approx(1.0, abs=1e-4)


def test_loop_gain_needs_a_resonance(vco):
    freq = np.linspace(6e9, 7e9, 101)
    with pytest.raises(vco.measure.MeasureError):
        vco.loop_gain(freq, admittance(freq, 0.6e-12, 0.005), admittance(freq, 0.5e-12), 8e9)


def test_loop_gain_refuses_a_gain_tank(vco):
    freq = np.linspace(6e9, 10e9, 301)
    # A tank that gains on its own has no loss to hold the core against.
    with pytest.raises(vco.measure.MeasureError):
        vco.loop_gain(freq, admittance(freq, 0.6e-12, 0.005), admittance(freq, 0.5e-12, 0.01), 8e9)


CELL = """* oscillator
.subckt vco vcc vdd gnd vctrl b0 b1 b2 b3 en tankp tankn outp outn vbn_cml
XQ1 tankp bp ec gnd npn13G2 nx=4
XQ2 tankn bn ec gnd npn13G2
+ nx=4
Xcc1 tankn bp cap_cmim w=5u l=5u
Ccc2 tankp bn 45f
Xrb1 bp vbb gnd rppd w=1u l=19u
XQt1 ec vbt et1 gnd npn13G2 nx=5
XQe1 vcc bn outp gnd npn13G2 nx=1
XCfix tankp tankn cap_cmim w=15.7u l=15.7u
.ends vco
.subckt other a b
XQ9 tankp bp ec gnd npn13G2
.ends other
"""


def test_tank_alone_drops_the_pair_and_its_coupling(vco):
    lines = vco.tank_alone(CELL)
    assert lines[0] == ".subckt vco_tank vcc vdd gnd vctrl b0 b1 b2 b3 en tankp tankn outp outn vbn_cml"
    assert lines[-1] == ".ends vco_tank"
    assert [line.split()[0] for line in lines[1:-1]] == ["Xrb1", "XQt1", "XQe1", "XCfix"]


def test_tank_alone_needs_a_pair(vco):
    with pytest.raises(RuntimeError):
        vco.tank_alone(CELL.replace("XQ1 tankp", "XQ1 vcc"))
    with pytest.raises(RuntimeError):
        vco.tank_alone(CELL, cell="vco2")


def test_tank_deck_swaps_the_cell(vco, monkeypatch):
    monkeypatch.setattr(vco, "load_lines", lambda temp: [])
    monkeypatch.setattr(vco, "netlist_text", lambda path: CELL)
    lines = vco.gain_deck("startup_tank", 15, 0.25, 27.0, 7e9, core=False).splitlines()
    assert any(line.startswith("Xvco ") and line.endswith(" vco_tank") for line in lines)
    assert ".ends vco_tank" in lines and not any("xvco.bp" in line for line in lines)
    assert "wrdata startup_tank.dat f_hz y_re y_im" in lines


def test_largest_tail_vce(vco):
    t = np.linspace(0, 1e-9, 4001)
    data = waves(vco, t)
    data["v(xvco.et1)"] = 0.1 + 0.02 * np.cos(2 * 2 * np.pi * 8e9 * t)
    # ec = 0.9 - 0.05 cos(2 wt) peaks at 0.95 V where et1 is at its trough of 0.08 V.
    assert vco.largest_tail_vce(data, 0.0) == pytest.approx(0.87, abs=1e-4)
    del data["v(xvco.et1)"]
    with pytest.raises(vco.measure.MeasureError, match="et1"):
        vco.largest_tail_vce(data, 0.0)


def test_band_slope_and_drift(vco):
    # f = 7.9 GHz + 0.25 GHz/V (v - 0.6) - 0.1 GHz/V^2 (v - 0.6)^2 through the three points.
    law = lambda v: 7.9e9 + 0.25e9 * (v - 0.6) - 0.1e9 * (v - 0.6) ** 2
    fs = [law(v) for v in vco.VCTRL]
    assert vco.frequency_at(fs, 0.43) == pytest.approx(law(0.43), rel=1e-12)
    assert vco.kvco_at(fs, 0.30) == pytest.approx(0.25e9 + 0.2e9 * 0.3, rel=1e-9)
    assert vco.kvco_at(fs, 0.90) == pytest.approx(0.25e9 - 0.2e9 * 0.3, rel=1e-9)
    # 8.0 GHz cold and 7.976 GHz hot over 165 K: -24 MHz on a mean of 7.988 GHz.
    drift = vco.drift_ppm_per_k(8.0e9, 7.976e9, -40.0, 125.0)
    assert drift == pytest.approx(-24e6 / 165 / 7.988e9 * 1e6, rel=1e-12)
    assert vco.drift_ppm_per_k(7.976e9, 8.0e9, 125.0, -40.0) == pytest.approx(drift, rel=1e-12)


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
    assert "wrdata startup.dat f_hz y_re y_im k_re k_im" in gain.splitlines()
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
    tail = {(0, 0.25): 1.52, (0, 0.95): 1.38, (15, 0.25): 1.21, (15, 0.95): 1.66}
    vce_max = {(0, 0.25): 1.41, (0, 0.95): 1.52, (15, 0.25): 1.33, (15, 0.95): 1.47}
    vbc = {(0, 0.25): 0.21, (0, 0.95): 0.18, (15, 0.25): 0.29, (15, 0.95): 0.24}
    error = {(0, 0.25): 0.4e-3, (0, 0.95): -1.7e-3, (15, 0.25): 1.1e-3, (15, 0.95): -0.2e-3}
    table = {key: (8e9, swings[key], 1.0, 0.01) for key in keys}

    def rated():
        return {key: {"switch": (switch[key], 3, "vdg"), "vce": vce[key], "tail_vce": tail[key],
                      "vce_max": vce_max[key], "vbc_max": vbc[key], "error": error[key]}
                for key in keys}

    overlaps, steps = [0.71, 0.56, 0.78][::order], [0.41, 0.54, 0.38][::order]
    worst = vco.worst_picks(table, rated(), overlaps, steps)
    assert worst["overlap_steps"] == 0.56
    assert worst["swing"] == 0.47
    assert worst["band_step_v_max"] == 0.54
    assert worst["switch_at"] == (0, 0.95)
    assert worst["vce_at"] == (0, 0.95)
    assert worst["tail_vce_at"] == (15, 0.95)
    assert worst["vce_max_at"] == (0, 0.95)
    assert worst["vbc_max_at"] == (15, 0.25)
    assert worst["error_at"] == (0, 0.95)        # by size, whatever its sign
    # The largest switch voltage and the least Vce at different points.
    vce[(15, 0.95)] = 0.11
    tail[(0, 0.25)] = 1.71
    vce_max[(15, 0.25)] = 1.58
    vbc[(0, 0.25)] = 0.35
    error[(15, 0.25)] = -2.4e-3
    worst = vco.worst_picks(table, rated(), overlaps, steps)
    assert worst["vce_at"] == (15, 0.95)
    assert worst["tail_vce_at"] == (0, 0.25)
    assert worst["vce_max_at"] == (15, 0.25)
    assert worst["vbc_max_at"] == (0, 0.25)
    assert worst["error_at"] == (15, 0.25)


def start_stub(vco, tmp_path, monkeypatch, runs_that_stop):
    """simulate.ngspice_start stubbed: the first runs_that_stop runs stop at their first steps, the
    rest end with the run's temperature in the log. Returns the texts it was given."""
    given = []

    def start(rundir, name, text):
        given.append(text)
        if len(given) <= runs_that_stop:
            open(os.path.join(vco.RUNDIR, f"{name}.log"), "w").write("doAnalyses: TRAN:  Timestep too small; time = 6.3e-12\n")
            raise vco.simulate.BenchError(f"{name}: ngspice failed")
        return "temp = 27\n"

    monkeypatch.setattr(vco.simulate, "ngspice_start", start)
    monkeypatch.setattr(vco, "check_temp", lambda name, log, temp: None)
    return given


def test_start_retried_without_klu_then_off_rest(vco, tmp_path, monkeypatch):
    text = f"* deck\n.ic v(xvco.oo)=1.07101\n.control\n{vco.simulate.KLU}run\n.endc\n"
    given = start_stub(vco, tmp_path, monkeypatch, 2)
    vco.ngspice("deck", text, 27.0)
    assert vco.simulate.KLU not in given[1] and ".ic v(xvco.oo)=1.07101" in given[1]
    assert vco.simulate.KLU in given[2] and ".ic v(xvco.oo)=1.07601" in given[2]


def test_start_that_never_runs_fails(vco, tmp_path, monkeypatch):
    text = f"* deck\n.ic v(xvco.oo)=1.07101\n.control\n{vco.simulate.KLU}run\n.endc\n"
    given = start_stub(vco, tmp_path, monkeypatch, 99)
    with pytest.raises(RuntimeError, match="no start"):
        vco.ngspice("deck", text, 27.0)
    assert len(given) == 2 + len(vco.START_OFFSETS)


def test_failure_after_the_start_is_not_retried(vco, tmp_path, monkeypatch):
    def start(rundir, name, text):
        open(os.path.join(vco.RUNDIR, f"{name}.log"), "w").write("Error: measurement failed\n")
        raise vco.simulate.BenchError(f"{name}: ngspice failed")

    monkeypatch.setattr(vco.simulate, "ngspice_start", start)
    with pytest.raises(RuntimeError, match="ngspice failed"):
        vco.ngspice("deck", "* deck\n.ic v(xvco.oo)=1.07101\n", 27.0)
