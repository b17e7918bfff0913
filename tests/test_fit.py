"""Tests of model/fit.py on synthetic oscillator and pump laws, with no simulation."""
import importlib
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# Synthetic oscillator: each code 60 MHz below the last, a quadratic in vctrl.
F_CODE0, CODE_STEP, KVCO, CURVE = 8.78e9, 60e6, 210e6, -40e6


def law(code, v):
    return F_CODE0 - CODE_STEP * code + KVCO * (v - 0.6) + CURVE * (v - 0.6) ** 2


@pytest.fixture
def fit(monkeypatch, tmp_path):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(name, str(tmp_path / "unused.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.syspath_prepend(os.path.join(ROOT, "model"))
    module = importlib.import_module("fit")

    def run(name, code, vctrl, stop=None, steps=None, **_):
        steps.extend([1e-16] * 4)         # trap's correction is 1e-9 ppm at these steps
        return (law(code, vctrl),)
    monkeypatch.setattr(module.vco, "run", run)
    return module


# ---- OSCILLATOR ----

def test_band_search_picks_the_nearest_code(fit):
    cache = {}
    # Code 13 runs at 8.0 GHz at vset, code 12 at 8.06 GHz.
    assert fit.band_for(cache, 8.0e9) == 13
    assert fit.band_for(cache, 8.03e9 - 1e6) == 13       # 29 MHz from 13, 31 from 12
    assert fit.band_for(cache, 8.03e9 + 1e6) == 12
    assert fit.band_for(cache, 9.5e9) == 0                # past the table's ends
    assert fit.band_for(cache, 7.0e9) == 15


def test_lock_voltage_on_a_quadratic(fit):
    points = [(v, law(13, v)) for v in (0.45, 0.6, 0.75)]
    target = law(13, 0.52)
    assert fit.lock_voltage(points, target) == pytest.approx(0.52, abs=1e-9)
    with pytest.raises(fit.FitError):                     # beyond the control range
        fit.lock_voltage(points, law(13, 1.2))


def test_oscillator_bands(fit):
    bands = fit.oscillator({})
    assert [band["code"] for band in bands] == [15, 13, 10]
    for band in bands:
        v = band["vlock_v"]
        assert law(band["code"], v) == pytest.approx(band["target_hz"], abs=1.0)
        assert band["kvco_hz_per_v"] == pytest.approx(KVCO + 2 * CURVE * (v - 0.6), rel=1e-6)


# ---- PUMP ----

def test_pump_gains(fit):
    sweep = fit.SWEEP
    iup = 200e-6 + 20e-6 * (sweep - 0.6)
    idn = 190e-6 - 10e-6 * (sweep - 0.6)
    bands = [{"vlock_v": v} for v in (0.42, 0.6, 0.81)]
    fit.pump_gains(bands, sweep, iup, idn, 1.1)
    for band in bands:
        v = band["vlock_v"]
        assert band["iup_a"] == pytest.approx(200e-6 + 20e-6 * (v - 0.6), rel=1e-12)
        assert band["idn_a"] == pytest.approx(190e-6 - 10e-6 * (v - 0.6), rel=1e-12)
        assert band["gain_a"] == pytest.approx(1.1 * 0.5 * (band["iup_a"] + band["idn_a"]), rel=1e-12)
    assert bands[0]["gain_a"] != pytest.approx(bands[2]["gain_a"], rel=1e-3)


# ---- WORST PICKS ----

def test_worst_relock(fit):
    runs = [(-50e-12, 0.21e-12, 0.6), (50e-12, 0.35e-12, 0.6)]
    assert fit.worst_relock(runs) == 0.35e-12
    assert fit.worst_relock(runs[::-1]) == 0.35e-12


def test_slowest_start(fit):
    runs = [{"fref_hz": 245e6, "coldstart_s": 14.1e-6}, {"fref_hz": 250e6, "coldstart_s": 15.3e-6},
            {"fref_hz": 255e6, "coldstart_s": 13.2e-6}]
    assert fit.slowest_start(runs) == 15.3e-6
    assert fit.slowest_start(runs[::-1]) == 15.3e-6


@pytest.mark.parametrize("flip", [False, True])
def test_largest_leak(fit, flip):
    on = np.array([0.1e-9, -0.3e-9, 0.2e-9])
    off = np.array([0.4e-9, -0.9e-9, 0.05e-9])
    if flip:
        on, off = -off[::-1], -on[::-1]
    signed, largest_on, largest_off = fit.largest_leak(on, off)
    assert signed == (0.9e-9 if flip else -0.9e-9)        # the sign of the largest is kept
    assert (largest_on, largest_off) == ((0.9e-9, 0.3e-9) if flip else (0.3e-9, 0.9e-9))


# ---- THE PHASE STEP'S SHARE ----

def stub_runs(fit, monkeypatch):
    """Every transistor run of the fit but the oscillator's, as a constant."""
    sweep = fit.SWEEP
    monkeypatch.setattr(fit, "pump_currents", lambda *_: (200e-6 + 20e-6 * (sweep - 0.6),
                                                          190e-6 - 10e-6 * (sweep - 0.6)))
    monkeypatch.setattr(fit, "filter_values", lambda *_: (6.4e3, 62e-12, 3.9e-12))
    monkeypatch.setattr(fit, "reset_width", lambda rundir, header, netlist, vhold: 150e-12 + 10e-12 * vhold)
    pump = {"offset_ps": 2.1, "gain_ratio": 1.09, "far_ratio": 1.01, "slope_ua": 210.0,
            "icp_far_ua": 195.0, "icp_dc_ua": 197.0}
    monkeypatch.setattr(fit.pfdcp, "measure_pump", lambda *_: dict(pump))
    monkeypatch.setattr(fit, "levels", lambda *_: (0.6, 0.25, 0.95))
    monkeypatch.setattr(fit, "hold_leakage", lambda *_: (-0.6e-9, 0.6e-9, 0.1e-9))
    monkeypatch.setattr(fit, "chain_restart", lambda *_: (-20e-12, 1.3e-9))


def test_middle_fit_is_the_whole_fits_8ghz_band(fit, monkeypatch, tmp_path):
    stub_runs(fit, monkeypatch)
    whole = fit.fit(str(tmp_path), "", "", 1.2)
    part = fit.middle_fit(str(tmp_path), "", "", 1.2)
    assert part["bands"] == [whole["bands"][1]]
    for key, value in part.items():
        if key != "bands":
            assert value == whole[key], key
    assert "wake_skew_s" not in part and "code_hz" not in part


def test_fit_runs_each_point_once_and_keeps_the_bands_order(fit, monkeypatch, tmp_path):
    stub_runs(fit, monkeypatch)
    law_run = fit.vco.run
    names = []

    def run(name, code, vctrl, **settings):
        names.append(name)
        return law_run(name, code, vctrl, **settings)
    monkeypatch.setattr(fit.vco, "run", run)
    whole = fit.fit(str(tmp_path), "", "", 1.2)
    assert len(names) == len(set(names))
    serial = fit.oscillator({})
    assert [band["target_hz"] for band in whole["bands"]] == list(fit.TARGETS)
    for band, alone in zip(whole["bands"], serial):
        assert {key: band[key] for key in alone} == alone
    assert {0, 15} <= set(whole["code_hz"])


@pytest.mark.parametrize("failing", ["pump_currents", "reset_width", "chain_restart"])
def test_a_failed_run_fails_the_fit(fit, monkeypatch, tmp_path, failing):
    stub_runs(fit, monkeypatch)

    def fails(*_):
        raise fit.FitError(f"{failing}: ngspice failed")
    monkeypatch.setattr(fit, failing, fails)
    with pytest.raises(fit.FitError, match=failing):
        fit.fit(str(tmp_path), "", "", 1.2)
