"""Tests of benches/measure.py, benches/loop_post.py and doc/plots/plot_lock.py on the synthetic
cases of tests/cases/ (written by tests/cases/make_cases.py), each against its closed-form answer.

    python3 -m pytest -q tests        (from the project's root)
"""
import os
import subprocess
import sys

import numpy as np
import pytest

import make_cases as C
import measure as M
from measure import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")


def case(name):
    return M.read_wrdata(os.path.join(CASES, name))


def data_files(folder):
    found = set()
    for base, _, names in os.walk(folder):
        found |= {os.path.relpath(os.path.join(base, n), folder) for n in names if n.endswith(".txt")}
    return found


# ---- The committed cases are what the generator writes now ----

def test_cases_are_current(tmp_path):
    C.make(str(tmp_path))
    assert data_files(CASES) == data_files(str(tmp_path))
    for name in sorted(data_files(CASES)):
        with open(os.path.join(CASES, name)) as a, open(tmp_path / name) as b:
            committed, fresh = a.read().splitlines(), b.read().splitlines()
        assert committed[0] == fresh[0], name
        assert len(committed) == len(fresh), name
        if committed != fresh:
            # A last-digit difference from another NumPy's sin or exp is not a change of the case:
            # compare the numbers to 1e-9 (they are printed to 10 or 13 significant digits).
            x = np.array([line.split() if "=" not in line else [line.split("=")[1]] for line in committed[1:]], float)
            y = np.array([line.split() if "=" not in line else [line.split("=")[1]] for line in fresh[1:]], float)
            np.testing.assert_allclose(x, y, rtol=1e-9, atol=0, equal_nan=True, err_msg=name)


def test_cases_are_small():
    total = sum(os.path.getsize(os.path.join(CASES, name)) for name in data_files(CASES))
    assert total < 400e3


# ---- Crossings and frequency: a sine ----
# Linear interpolation between samples h = 2 pi f dt apart puts a sine's crossing off by at most
# a b (b - a) / 6 rad, a + b = h: about h**3 / 62 = 10 fs here. Tolerances: 20 fs and 1 ppm.

def test_sine_crossings():
    d = case("sine.txt")
    w = 2 * np.pi * C.SINE_F
    rise = M.crossings(d["time"], d["v"], C.SINE_MID, "rise")
    k = np.arange(1, len(rise) + 1)
    np.testing.assert_allclose(rise, (2 * np.pi * k - C.SINE_PHASE) / w, rtol=0, atol=20e-15)
    fall = M.crossings(d["time"], d["v"], C.SINE_MID, "fall")
    k = np.arange(len(fall))
    np.testing.assert_allclose(fall, (np.pi * (2 * k + 1) - C.SINE_PHASE) / w, rtol=0, atol=20e-15)
    both = M.crossings(d["time"], d["v"], C.SINE_MID, "both")
    assert len(both) == len(rise) + len(fall) and np.all(np.diff(both) > 0)


def test_sine_frequency():
    d = case("sine.txt")
    f = M.frequency(d["time"], d["v"], C.SINE_MID)
    assert abs(f / C.SINE_F - 1) < 1e-6
    f = M.frequency(d["time"], d["v"], C.SINE_MID, 20e-9, 60e-9)
    assert abs(f / C.SINE_F - 1) < 1e-6


# ---- Edge counts of a divider: a 10 GHz sine against a square of its own rising crossings ----
# The sine's rising crossings fall at (k + 0.5 / 2 pi) input periods. The square rises LAG input
# periods after every 32nd of them (one period holds 33 in the slip case); with LAG near a whole
# period, alternately a little early and late, the square's edges straddle the input's.

SINE_AT = 0.5 / (2 * np.pi)


def divided(n_in, periods, lags):
    f = 10e9
    t = np.linspace(0, n_in / f, n_in * 50 + 1)
    v = np.sin(2 * np.pi * f * t - 0.5)
    starts = np.cumsum(periods) - periods[0] + 2
    out = np.zeros_like(t)
    for k, start in enumerate(starts):
        rise = start + SINE_AT + lags[k % len(lags)]
        out[(t >= rise / f) & (t < (rise + periods[k] / 2) / f)] = 1.2
    return t, v, out


def counted(t, v, out):
    return M.edge_counts(M.crossings(t, v, 0.0), M.crossings(t, out, 0.6))


def test_edge_counts_divide_by_32():
    counts, stray = counted(*divided(140, [32, 32, 32, 32], [0.3]))
    assert counts.tolist() == [32, 32, 32] and stray < 1e-3


def test_edge_counts_straddling_edges():
    counts, stray = counted(*divided(140, [32, 32, 32, 32], [0.98, 1.02]))
    assert counts.tolist() == [32, 32, 32] and abs(stray - 0.04) < 1e-3


def test_edge_counts_see_a_slip():
    counts, stray = counted(*divided(140, [32, 33, 32, 32], [0.3]))
    assert counts.tolist() == [33, 32, 32] and stray < 1e-3


def test_edge_counts_reject():
    with pytest.raises(MeasureError):
        counted(*divided(40, [32], [0.3]))
    t, v, out = divided(140, [32, 32, 32, 32], [0.3])
    inputs, outputs = M.crossings(t, v, 0.0), M.crossings(t, out, 0.6)
    with pytest.raises(MeasureError):
        M.edge_counts(inputs[inputs > outputs[0]], outputs)
    with pytest.raises(MeasureError):
        M.edge_counts(inputs[::-1], outputs)


# ---- Duty cycle: straight edges, so exact but for rounding (tolerance 1e-6 %) ----

def test_square_duty():
    d = case("square.txt")
    assert M.duty_pct(d["time"], d["p"], d["n"]) == pytest.approx(100 * C.SQUARE_DUTY, abs=1e-6)
    assert M.duty_pct(d["time"], d["p"], d["n"], 1e-9, 5e-9) == pytest.approx(100 * C.SQUARE_DUTY, abs=1e-6)
    assert M.duty_pct(d["time"], d["n"], d["p"]) == pytest.approx(100 * (1 - C.SQUARE_DUTY), abs=1e-6)
    assert M.frequency(d["time"], d["p"] - d["n"], 0.0) == pytest.approx(C.SQUARE_F, rel=1e-9)


# ---- Phase error at the PFD: constant offset plus a sinusoidal wobble ----
# The wobble is sampled at its peaks (8 edges a cycle) and 40 edges hold 5 cycles, so
# peak-to-peak = 2 WOB_AMP and the mean = WOB_OFFSET. Tolerance 1e-3 ps.

def test_wobble_phase_error():
    d = case("wobble.txt")
    t_ref, err = M.phase_error(d["time"], d["ref"], d["fb"], C.VDD / 2)
    assert len(t_ref) == C.WOB_PERIODS
    np.testing.assert_allclose(t_ref, M.crossings(d["time"], d["ref"], C.VDD / 2), rtol=0, atol=0)
    np.testing.assert_allclose(err, C.wobble_error(np.arange(C.WOB_PERIODS)), rtol=0, atol=1e-16)
    assert M.phase_pp(t_ref, err) == pytest.approx(2 * C.WOB_AMP, abs=1e-15)
    assert M.phase_offset(t_ref, err) == pytest.approx(C.WOB_OFFSET, abs=1e-15)


def test_pairing_at_record_ends_and_missing_fb():
    ref = np.array([0.0, 4.0, 8.0, 12.0]) * 1e-9
    fb = np.array([0.01, 4.01, 8.01]) * 1e-9
    t_ref, err = M.pair_edges(ref, fb, span=(-1e-9, 12.5e-9))
    assert len(t_ref) == 3 and np.allclose(err, 10e-12)        # last edge's fb may lie beyond the record
    t_ref, err = M.pair_edges(ref, fb, span=(-1e-9, 20e-9))
    assert len(t_ref) == 4 and np.isnan(err[-1])                # the record holds its half period: missing
    with pytest.raises(MeasureError):
        M.phase_pp(t_ref, err)
    assert M.phase_pp(t_ref, err, t1=9e-9) == pytest.approx(0, abs=1e-18)
    t_ref, err = M.pair_edges(ref, np.array([0.01, 8.01, 12.01]) * 1e-9)
    assert np.isnan(err[1])                                     # an inner fb edge missing
    with pytest.raises(MeasureError):
        M.phase_offset(t_ref, err)
    assert M.lock_time(t_ref, err, 20e-12) == pytest.approx(4e-9)  # counts as above the bound
    t_ref, err = M.pair_edges(ref, ref + 2.5e-9)                 # beyond half a period: nearest is -1.5 ns
    assert np.isnan(err[0]) and np.allclose(err[1:], -1.5e-9)   # the first has none before it


# ---- Lock figures ----

def test_freq_err_5ppm():
    d = case("osc_5ppm.txt")
    ppm = M.freq_err_ppm(d["time"], d["vcop"], d["vcon"], d["ref"], C.VDD / 2)
    assert ppm == pytest.approx(C.OSC_PPM, abs=1e-3)
    ppm = M.freq_err_ppm(d["time"], d["vcon"], d["vcop"], d["ref"], C.VDD / 2, 5e-9, 35e-9)
    assert ppm == pytest.approx(C.OSC_PPM, abs=1e-3)           # either polarity, a window


def integrator_record(ppm_early, ppm_late, t_change, t_stop=2e-6):
    """A 250 MHz reference square wave with 20 ps edges, sampled unevenly (and at the edges'
    corners, so its crossings are exact), and a phase integrator
    that counts feedback cycles at (1 + ppm_early 1e-6) fref before t_change and (1 + ppm_late
    1e-6) fref after it."""
    fref = 250e6
    rng = np.random.default_rng(7)
    t = np.cumsum(rng.uniform(5e-12, 25e-12, int(t_stop / 15e-12)))
    corners = (np.arange(int(t_stop * fref))[:, None] + [0.0, 0.005, 0.5, 0.505]).ravel() / fref
    t = np.unique(np.concatenate((t[t < t_stop], corners[corners < t_stop])))   # edges drawn exactly
    frac = (t * fref) % 1.0
    ref = np.interp(frac, [0, 0.005, 0.5, 0.505, 1.0], [0, 1.2, 1.2, 0, 0])
    phase = 0.3 + np.minimum(t, t_change) * (1 + ppm_early * 1e-6) * fref
    phase += np.maximum(t - t_change, 0.0) * (1 + ppm_late * 1e-6) * fref
    return t, phase, ref


def test_phase_freq_err_window_and_sign():
    t, phase, ref = integrator_record(40.0, -7.0, 1.0e-6)
    late = M.phase_freq_err_ppm(t, phase, ref, 0.6, 1.5e-6, 2.0e-6)
    assert late == pytest.approx(-7.0, abs=0.01)
    early = M.phase_freq_err_ppm(t, phase, ref, 0.6, 0.1e-6, 0.9e-6)
    assert early == pytest.approx(40.0, abs=0.01)
    whole = M.phase_freq_err_ppm(t, phase, ref, 0.6)
    assert 10.0 < whole < 25.0                                  # the whole record mixes both


def test_phase_freq_err_rejects():
    t, phase, ref = integrator_record(0.0, 0.0, 1.0e-6, t_stop=0.1e-6)
    with pytest.raises(MeasureError):
        M.phase_freq_err_ppm(t, phase, ref, 0.6, 0.050e-6, 0.0055e-6 + 0.050e-6)
    with pytest.raises(MeasureError):
        M.phase_freq_err_ppm(t, phase, np.zeros_like(t), 0.6)
    bad = phase.copy()
    bad[10] = np.nan
    with pytest.raises(MeasureError):
        M.phase_freq_err_ppm(t, bad, ref, 0.6)


def test_freq_err_window_and_sign():
    # The oscillator runs 40 ppm fast until T_STEP, 6 ppm slow after: a window on the last part
    # must read -6 (signed), the whole record about +17, so a window or sign slip shows.
    fref, ratio, t_step, t_stop = 250e6, 32, 60e-9, 120e-9
    t = np.arange(0.0, t_stop, 0.5e-12)
    f_fast, f_slow = ratio * fref * (1 + 40e-6), ratio * fref * (1 - 6e-6)
    phase = np.where(t < t_step, f_fast * t, f_fast * t_step + f_slow * (t - t_step))
    p = 0.2 * np.sin(2 * np.pi * phase)
    ref = 0.6 + 0.6 * np.sin(2 * np.pi * fref * t)
    late = M.freq_err_ppm(t, p, -p, ref, 0.6, t_step + 2e-9, t_stop)
    whole = M.freq_err_ppm(t, p, -p, ref, 0.6)
    assert late == pytest.approx(-6.0, abs=0.05)
    assert whole == pytest.approx((40 * t_step - 6 * (t_stop - t_step)) / t_stop, abs=1.0)
    assert M.freq_err_ppm(t, -p, p, ref, 0.6, t_step + 2e-9, t_stop) == pytest.approx(late, abs=0.05)


def test_lock_time():
    d = case("lock.txt")
    t_ref, err = M.phase_error(d["time"], d["ref"], d["fb"], C.VDD / 2)
    # Closed form: |error| > bound until LOCK_T0 + tau ln(E0 / bound); the last edge before that.
    cross = C.LOCK_T0 + C.LOCK_TAU * np.log(C.LOCK_E0 / C.LOCK_BOUND)
    edges = C.ref_edges(C.LOCK_PERIODS)
    expected = edges[edges < cross][-1]
    assert abs(edges[edges >= cross][0] - cross) > 1e-9 and abs(expected - cross) > 1e-9   # not a near tie
    assert M.lock_time(t_ref, err, C.LOCK_BOUND) == pytest.approx(expected, abs=1e-15)
    assert M.lock_time(t_ref, err, C.LOCK_BOUND, t0=150e-9) == 150e-9          # within the bound throughout
    with pytest.raises(MeasureError):
        M.lock_time(t_ref, err, 1e-12)                        # still above at the last edge
    with pytest.raises(MeasureError):
        M.lock_time(t_ref, err, C.LOCK_BOUND, t0=1e-6)        # no edge after t0
    with pytest.raises(MeasureError):
        M.lock_time(t_ref, err, 0.0)


def test_phase_excursion():
    # -2 ps at the close, a dip to -11 ps, back to a final mean of -3 ps over the last three edges
    t_ref = np.arange(10) * 4e-9
    error_ps = np.array([0.0, 0.0, -2.0, -6.0, -11.0, -7.0, -4.0, -3.5, -3.0, -2.5])
    got = M.phase_excursion(t_ref, error_ps * 1e-12, 7e-9, 37e-9, 27e-9)
    assert got * 1e12 == pytest.approx(8.0, abs=1e-9)
    # the same excursion above the mean reads the same; edges before the close are left out
    mirrored = M.phase_excursion(t_ref, -error_ps * 1e-12, 7e-9, 37e-9, 27e-9)
    assert mirrored * 1e12 == pytest.approx(8.0, abs=1e-9)
    error_ps[0] = 40.0
    assert M.phase_excursion(t_ref, error_ps * 1e-12, 7e-9, 37e-9, 27e-9) * 1e12 == pytest.approx(8.0, abs=1e-9)


def test_phase_excursion_refuses():
    t_ref = np.arange(10) * 4e-9
    error = np.full(10, -3e-12)
    error[5] = np.nan                                  # a ref edge without its fb edge
    with pytest.raises(MeasureError):
        M.phase_excursion(t_ref, error, 7e-9, 37e-9, 27e-9)
    with pytest.raises(MeasureError):                  # the mean's window after the end
        M.phase_excursion(t_ref, np.zeros(10), 7e-9, 37e-9, 40e-9)
    with pytest.raises(MeasureError):                  # one edge is no mean
        M.phase_excursion(t_ref, np.zeros(10), 7e-9, 37e-9, 37e-9)


# ---- Spur from the vctrl ripple ----
# Linear interpolation between uneven 5-35 ps steps lowers a 250 MHz sine's amplitude by about
# (w h)**2 / 12 ~ 1.3e-4 here: tolerance 5e-4 relative, 0.005 dB.

def test_ripple_spur():
    d = case("ripple.txt")
    a = M.ripple_amplitude(d["time"], d["vctrl"], C.FREF, 3e-9, 3e-9 + 8 / C.FREF)
    assert a == pytest.approx(C.RIP_AMP, rel=5e-4)
    a2 = M.ripple_amplitude(d["time"], d["vctrl"], 2 * C.FREF, 3e-9, 3e-9 + 8 / C.FREF)
    assert a2 == pytest.approx(C.RIP_AMP2, rel=2e-3)
    expected = 20 * np.log10(C.RIP_KVCO * C.RIP_AMP / (2 * C.FREF))
    assert M.spur_dbc(a, C.RIP_KVCO, C.FREF) == pytest.approx(expected, abs=0.005)
    assert M.ripple_amplitude(d["time"], d["vctrl"], C.FREF) == pytest.approx(C.RIP_AMP, rel=5e-4)  # 10 periods


def test_ripple_exact_on_straight_pieces():
    # Few straight pieces: against a dense trapezoid sum of the same straight-line waveform.
    t = np.array([0.0, 1.0, 1.3, 2.9, 4.0]) * 1e-9
    v = np.array([0.0, 1.0, -0.5, 0.2, 0.0])
    dense = np.linspace(0, 4e-9, 400001)
    z = np.exp(-2j * np.pi * 250e6 * dense) * np.interp(dense, t, v)
    reference = 2 / 4e-9 * abs(np.sum((z[1:] + z[:-1]) / 2 * np.diff(dense)))
    assert M.ripple_amplitude(t, v, 250e6) == pytest.approx(reference, rel=1e-9)


def test_spur_formula():
    # The architecture's budget: 4 mV at 250 MHz with 230 MHz/V is -54.7 dBc.
    assert M.spur_dbc(4e-3, 230e6, 250e6) == pytest.approx(-54.70, abs=0.01)


# ---- Sidebands at fref and fref/2 ----
# A sine of known amplitude at fref beside one at fref/2, with a drift and a DC level, on uneven
# 2-12 ps steps (interpolation loss under 2e-5): the larger sideband must be picked whichever of
# the two leads. Tolerances 1e-3 relative and 0.01 dB.

def two_tones(a_fref, a_half, fref=250e6, stop=120e-9, drift=2e3):
    rng = np.random.default_rng(7)
    t = np.concatenate(([0.0], np.cumsum(rng.uniform(2e-12, 12e-12, int(stop / 7e-12)))))
    t = t[t < stop]
    t = np.append(t, stop)
    v = (0.6 + drift * t + a_fref * np.sin(2 * np.pi * fref * t + 0.4)
         + a_half * np.cos(np.pi * fref * t - 1.1))
    return t, v


@pytest.mark.parametrize("a_fref, a_half, larger", [(4e-3, 0.5e-3, "fref"), (0.5e-3, 1.5e-3, "half")])
def test_reference_spurs_picks_the_larger(a_fref, a_half, larger):
    kvco, fref = 230e6, 250e6
    t, v = two_tones(a_fref, a_half)
    got = M.reference_spurs(t, v, fref, kvco)
    assert got["ripple_fref"] == pytest.approx(a_fref, rel=1e-3)
    assert got["ripple_half"] == pytest.approx(a_half, rel=1e-3)
    assert got["drift"] == pytest.approx(2e3, rel=1e-3)
    at_fref = 20 * np.log10(kvco * a_fref / (2 * fref))
    at_half = 20 * np.log10(kvco * a_half / fref)
    assert got["spur_fref_dbc"] == pytest.approx(at_fref, abs=0.01)
    assert got["spur_half_dbc"] == pytest.approx(at_half, abs=0.01)
    assert got["spur_dbc"] == pytest.approx(at_fref if larger == "fref" else at_half, abs=0.01)
    assert got["spur_dbc"] == max(got["spur_fref_dbc"], got["spur_half_dbc"])


def test_reference_spurs_window():
    t, v = two_tones(1e-3, 1e-3)
    got = M.reference_spurs(t, v, 250e6, 230e6, t1=100e-9, periods=13)
    assert got["window"] == pytest.approx((52e-9, 100e-9), abs=1e-18)      # 12 periods, even
    assert got["ripple_half"] == pytest.approx(1e-3, rel=1e-3)


def test_reference_spurs_rejects_a_short_record():
    t, v = two_tones(1e-3, 1e-3, stop=30e-9)                 # 7.5 periods: 6 usable
    with pytest.raises(MeasureError):
        M.reference_spurs(t, v, 250e6, 230e6)
    with pytest.raises(MeasureError):
        M.reference_spurs(*two_tones(1e-3, 1e-3), 250e6, 230e6, periods=6)
    with pytest.raises(MeasureError):
        M.reference_spurs(*two_tones(1e-3, 1e-3), 250e6, 230e6, t1=130e-9)


# ---- PFD and pump: charge against skew ----

def pump_case():
    d = case("pump.txt")
    ref = C.ref_edges(len(C.PUMP_SKEWS), t0=C.PUMP_T0)
    return d, ref, np.array(C.PUMP_SKEWS)


def test_cycle_charges():
    d, ref, skews = pump_case()
    q = M.cycle_charges(d["time"], d["i"], ref, 0.5 / C.FREF)
    np.testing.assert_allclose(q, C.pump_charge(skews), rtol=0, atol=1e-21)
    # A window that holds only the reset pair's first half is no longer neutral.
    part = M.cycle_charges(d["time"], d["i"], ref[:1] + C.PUMP_WIDTH + C.PUMP_RESET / 2, C.PUMP_RESET / 2 + 5e-12)
    assert part[0] > 0


def test_charge_over_whole_cycles():
    # Ten windows end to end, as the cycles bench sums them, hold the ten cycles' known charges.
    d, ref, skews = pump_case()
    period = 1 / C.FREF
    start = ref[0] - period / 2
    q = M.cycle_charges(d["time"], d["i"], start + period / 2 + period * np.arange(10), period / 2)
    assert q.sum() == pytest.approx(C.pump_charge(skews[:10]).sum(), rel=0, abs=1e-20)


# ---- Oscillator cycles between two feedback edges ----

def oscillator(f=8e9, stop=50e-9, points=40, dropped=None):
    """A sine at f sampled points times a cycle; with dropped = k, cycle k stays low (one lost
    edge)."""
    t = np.arange(int(stop * f * points) + 1) / (f * points)
    v = np.sin(2 * np.pi * f * t + 0.1)
    if dropped is not None:
        v[(t >= (dropped - 0.3) / f) & (t < (dropped + 0.6) / f)] = -1.0
    return t, v


def test_cycles_between_whole_count():
    t, v = oscillator()
    f = 8e9
    assert M.cycles_between(t, v, 0.0, 3.3 / f, 35.3 / f) == 32
    assert M.cycles_between(t, v, 0.0, 3.3 / f, 323.3 / f) == 320
    # A lost input cycle shows as 319, so the ratio over ten reads 31.9.
    t, v = oscillator(dropped=100)
    assert M.cycles_between(t, v, 0.0, 3.3 / f, 323.3 / f) == 319


def test_cycles_between_rejects():
    t, v = oscillator()
    with pytest.raises(MeasureError):        # an empty window
        M.cycles_between(t, v, 0.0, 10e-9, 10e-9)
    with pytest.raises(MeasureError):        # ends before it starts
        M.cycles_between(t, v, 0.0, 20e-9, 10e-9)
    with pytest.raises(MeasureError):        # past the record's end
        M.cycles_between(t, v, 0.0, 10e-9, 60e-9)
    with pytest.raises(MeasureError):        # before its start
        M.cycles_between(t, v, 0.0, -1e-9, 10e-9)
    bad = v.copy()
    bad[5] = np.nan
    with pytest.raises(MeasureError):
        M.cycles_between(t, bad, 0.0, 1e-9, 10e-9)


def test_charge_zero_near_slope():
    _, _, skews = pump_case()
    q = C.pump_charge(skews)
    zero, slope = M.charge_zero(skews, q, 25e-12)
    assert zero == pytest.approx(C.PUMP_ZERO, abs=1e-15)
    assert slope == pytest.approx(C.PUMP_GAIN_NEAR, rel=1e-9)
    # The order of the cycles does not matter; a slope of Icp alone would be 1.5 times off.
    zero2, slope2 = M.charge_zero(skews[::-1], q[::-1], 25e-12)
    assert (zero2, slope2) == pytest.approx((zero, slope), rel=1e-12)
    assert abs(slope / C.PUMP_ICP - 1.5) < 1e-9


def test_charge_zero_rejects():
    _, _, skews = pump_case()
    q = C.pump_charge(skews)
    with pytest.raises(MeasureError):        # the pump's sign reversed
        M.charge_zero(skews, -q, 25e-12)
    with pytest.raises(MeasureError):        # no crossing among the skews
        M.charge_zero(skews, q - q.min() + 1e-15, 25e-12)
    with pytest.raises(MeasureError):        # too few cycles near the crossing
        M.charge_zero(skews, q, 2e-12)
    with pytest.raises(MeasureError):
        M.charge_zero(skews[:-1], q, 25e-12)
    d, ref, _ = pump_case()
    with pytest.raises(MeasureError):        # a window past the record's end
        M.cycle_charges(d["time"], d["i"], ref + 1e-9, 0.5 / C.FREF)


# ---- Edge error against a periodic grid ----

def grid_pattern(a, cycles):
    """Edge offsets +a -a -a +a repeated: sum 0 and orthogonal to the index over whole repeats,
    so the fitted line is the ideal grid and the peak-to-peak is exactly 2a."""
    return a * np.tile([1.0, -1.0, -1.0, 1.0], cycles)


def test_edge_grid_known_pattern():
    period = 1 / 2.72e9
    k = np.arange(16)
    edges = 3.1e-9 + period * 1.0004 * k + grid_pattern(0.35e-12, 4)
    assert M.edge_grid_pp(edges) == pytest.approx(0.70e-12, rel=1e-6)
    assert M.edge_grid_pp(edges, period * 1.0004) == pytest.approx(0.70e-12, rel=1e-6)
    assert M.edge_grid_pp(3.1e-9 + period * k) < 1e-20


def test_edge_grid_alternating_with_known_period():
    # Edges alternating by +-a over an even count: the fitted line tilts towards the pattern,
    # the known period does not.
    period, a = 1 / 2.72e9, 1.85e-12
    k = np.arange(16)
    edges = 4e-9 + period * k + a * (-1.0) ** k
    assert M.edge_grid_pp(edges, period) == pytest.approx(2 * a, rel=1e-6)
    assert M.edge_grid_pp(edges) > 2.2 * a


def test_edge_grid_from_a_waveform():
    # A 2.72 GHz sine whose rising edges are moved by the pattern, sampled at 0.5 ps.
    period, a = 1 / 2.72e9, 0.4e-12
    shifts = np.concatenate(([0.0], grid_pattern(a, 6), [0.0]))       # the ends left out below
    t = np.arange(0.0, len(shifts) * period, 0.5e-12)
    k = np.clip(np.floor(t / period + 0.25).astype(int), 0, len(shifts) - 1)
    v = np.sin(2 * np.pi * (t - shifts[k]) / period)
    edges = M.window(M.crossings(t, v, 0.0, "rise"), period / 2, (len(shifts) - 1.5) * period)
    assert len(edges) == 24
    assert M.edge_grid_pp(edges, period) == pytest.approx(2 * a, abs=0.01e-12)


def test_edge_grid_rejects():
    period = 1 / 4.08e9
    with pytest.raises(MeasureError):
        M.edge_grid_pp(period * np.arange(3))                         # too short
    with pytest.raises(MeasureError):
        M.edge_grid_pp(np.delete(period * np.arange(12), 6))          # a lost edge
    with pytest.raises(MeasureError):
        M.edge_grid_pp(np.sort(np.append(period * np.arange(12), 2.5 * period)))  # an extra edge
    with pytest.raises(MeasureError):
        M.edge_grid_pp(np.append(period * np.arange(8), np.nan))
    with pytest.raises(MeasureError):
        M.edge_grid_pp(period * np.arange(12), 1.5 * period)         # not the clock's period
    with pytest.raises(MeasureError):
        M.edge_grid_pp(period * np.arange(12), -period)


# ---- Cases that must be rejected ----

def test_reject_two_edges():
    d = case("two_edges.txt")
    assert len(M.crossings(d["time"], d["v"], 0.6)) == 2
    with pytest.raises(MeasureError):
        M.frequency(d["time"], d["v"], 0.6)


def test_reject_fb_missing():
    d = case("fb_missing.txt")
    with pytest.raises(MeasureError):
        M.phase_error(d["time"], d["ref"], d["fb"], C.VDD / 2)


def test_reject_flat():
    d = case("flat.txt")
    assert len(M.crossings(d["time"], d["v"], 0.3)) == 0
    with pytest.raises(MeasureError):
        M.frequency(d["time"], d["v"], 0.3)
    with pytest.raises(MeasureError):
        M.duty_pct(d["time"], d["v"], np.zeros_like(d["v"]))
    with pytest.raises(MeasureError):
        M.phase_error(d["time"], d["v"], d["v"], 0.3)
    with pytest.raises(MeasureError):
        M.freq_err_ppm(d["time"], d["v"], d["v"], d["v"], 0.3)


def test_reject_window_without_edges():
    d = case("sine.txt")
    edges = M.crossings(d["time"], d["v"], C.SINE_MID)
    gap = (edges[3] + 1e-12, edges[4] - 1e-12)
    with pytest.raises(MeasureError):
        M.frequency(d["time"], d["v"], C.SINE_MID, *gap)
    with pytest.raises(MeasureError):
        M.frequency(d["time"], d["v"], C.SINE_MID, 60e-9, 20e-9)   # ends before it starts
    w = case("wobble.txt")
    t_ref, err = M.phase_error(w["time"], w["ref"], w["fb"], C.VDD / 2)
    with pytest.raises(MeasureError):
        M.phase_pp(t_ref, err, 200e-9, 300e-9)
    with pytest.raises(MeasureError):
        M.phase_offset(t_ref, err, 2e-9, 4.5e-9)                  # one edge only
    s = case("square.txt")
    with pytest.raises(MeasureError):
        M.duty_pct(s["time"], s["p"], s["n"], 1e-9, 1.2e-9)


def test_reject_nan():
    d = case("nan.txt")
    assert np.isnan(d["v"]).sum() == 1
    for call in (lambda: M.crossings(d["time"], d["v"], 0.6),
                 lambda: M.frequency(d["time"], d["v"], 0.6),
                 lambda: M.duty_pct(d["time"], d["v"], np.full_like(d["v"], 0.6)),
                 lambda: M.ripple_amplitude(d["time"], d["v"], 1e9, 0, 4e-9)):
        with pytest.raises(MeasureError):
            call()


def test_reject_mismatched_and_bad_windows():
    d = case("ripple.txt")
    t, v = d["time"], d["vctrl"]
    with pytest.raises(MeasureError):
        M.crossings(t[:-1], v, 0.6)
    with pytest.raises(MeasureError):
        M.freq_err_ppm(t, v, v[:-1], v, 0.6)
    with pytest.raises(MeasureError):
        M.ripple_amplitude(t, v, C.FREF, 3e-9, 3e-9 + 7.5 / C.FREF)   # not whole periods
    with pytest.raises(MeasureError):
        M.ripple_amplitude(t, v, C.FREF, -4e-9, 4e-9)                 # outside the record
    with pytest.raises(MeasureError):
        M.phase_pp(np.arange(3.0), np.zeros(2))
    with pytest.raises(MeasureError):
        M.spur_dbc(0.0, C.RIP_KVCO, C.FREF)


def test_reject_bad_wrdata(tmp_path):
    (tmp_path / "bad.txt").write_text("time v\n0 1\n1e-9 x\n")
    (tmp_path / "short.txt").write_text("time v w\n0 1\n")
    (tmp_path / "empty.txt").write_text("time v\n")
    for name in ("bad.txt", "short.txt", "empty.txt"):
        with pytest.raises(MeasureError):
            M.read_wrdata(str(tmp_path / name))


# ---- The loop bench's post script on the synthetic loop run ----

def run_post(run_dir, *args, vdd="1.2"):
    env = dict(os.environ, SIGNOFF_DIR=str(run_dir))
    env.pop("SIGNOFF_VDD", None)
    if vdd is not None:
        env["SIGNOFF_VDD"] = vdd
    return subprocess.run([sys.executable, "benches/loop_post.py", *args], cwd=ROOT, env=env,
                          capture_output=True, text=True)


def printed(stdout):
    return {k.strip(): float(v) for k, v in (line.split("=") for line in stdout.splitlines() if "=" in line)}


def test_loop_post_figures():
    run = run_post(os.path.join(CASES, "loop"), "--freq-window", str(C.LOOP_FREQ_WINDOW),
                   "--phase-window", str(C.LOOP_PHASE_WINDOW), "--spur-window", "40e-9")
    assert run.returncode == 0, run.stderr
    got = printed(run.stdout)
    assert set(got) == {"freq_err_ppm", "phase_pp_ps", "phase_offset_ps", "lock_time_ns", "phase_excursion_ps",
                        "ripple_mv", "spur_dbc"}
    edges = C.loop_ref_edges()
    err = C.loop_error(edges, np.arange(len(edges)))
    last = edges >= C.LOOP_STOP - C.LOOP_PHASE_WINDOW
    assert got["freq_err_ppm"] == pytest.approx(abs(C.LOOP_PPM), abs=1e-3)   # the magnitude
    assert got["phase_pp_ps"] == pytest.approx(np.ptp(err[last]) * 1e12, abs=1e-3)
    assert got["phase_offset_ps"] == pytest.approx(err[last].mean() * 1e12, abs=1e-3)
    above = (edges >= C.LOOP_CLOSE) & (np.abs(err - err[last].mean()) > 10e-12)
    assert got["lock_time_ns"] == pytest.approx((edges[above][-1] - C.LOOP_CLOSE) * 1e9, abs=1e-3)
    after = edges >= C.LOOP_CLOSE
    assert got["phase_excursion_ps"] == pytest.approx(np.abs(err[after] - err[last].mean()).max() * 1e12, abs=1e-3)
    # The ripple over the last 10 reference periods: the fref term, plus what the settling tail
    # (0.02 exp(-5) at the window's start) leaks into the DFT, well under 1%.
    assert got["ripple_mv"] == pytest.approx(C.LOOP_RIPPLE * 1e3, rel=0.01)
    assert got["spur_dbc"] == pytest.approx(20 * np.log10(C.LOOP_KVCO * C.LOOP_RIPPLE / (2 * C.FREF)), abs=0.1)


def test_loop_post_frequency_window():
    # The oscillator runs 40 ppm fast until before the window and 3 ppm slow in it: the figure is
    # the window's, and a window over the whole run would read otherwise.
    args = ("--freq-window", str(C.LOOP_FREQ_WINDOW), "--phase-window", str(C.LOOP_PHASE_WINDOW),
            "--spur-window", "40e-9")
    assert C.LOOP_STOP - C.LOOP_FREQ_WINDOW > C.LOOP_DRIFT_END
    run = run_post(os.path.join(CASES, "loop_drift"), *args)
    assert run.returncode == 0, run.stderr
    assert printed(run.stdout)["freq_err_ppm"] == pytest.approx(abs(C.LOOP_PPM), abs=1e-3)
    whole = run_post(os.path.join(CASES, "loop_drift"), "--freq-window", "95e-9", *args[2:])
    assert whole.returncode == 0, whole.stderr
    assert printed(whole.stdout)["freq_err_ppm"] > abs(C.LOOP_PPM) + 5


def test_loop_post_reads_node_names(tmp_path):
    # wrdata writes v(ref) for a node's voltage unless the deck names the vector.
    lines = open(os.path.join(CASES, "loop", "loop_wave.txt")).read().splitlines(True)
    (tmp_path / "loop_wave.txt").write_text(" time  v(ref)  v(fb)  v(vctrl)  v(vcop)  v(vcon)\n" + "".join(lines[1:]))
    (tmp_path / "loop_times.txt").write_text(open(os.path.join(CASES, "loop", "loop_times.txt")).read())
    args = ("--freq-window", str(C.LOOP_FREQ_WINDOW), "--phase-window", str(C.LOOP_PHASE_WINDOW), "--spur-window", "40e-9")
    named = run_post(tmp_path, *args)
    assert named.returncode == 0, named.stderr
    assert printed(named.stdout) == printed(run_post(os.path.join(CASES, "loop"), *args).stdout)
    (tmp_path / "loop_wave.txt").write_text(" time  v(ref)  v(fb)  v(vcop)  v(vcon)\n 0 0 0 1.35 1.65\n 1e-9 0 0 1.65 1.35\n")
    run = run_post(tmp_path, *args)
    assert run.returncode != 0 and "vctrl" in run.stderr


def test_loop_post_refuses(tmp_path):
    run = run_post(os.path.join(CASES, "loop"))           # a 100 ns record cannot give the 0.5 us figure
    assert run.returncode != 0 and "cannot measure" in run.stderr and "=" not in run.stdout
    assert run_post(os.path.join(CASES, "loop"), vdd=None).returncode != 0
    (tmp_path / "loop_wave.txt").write_text(open(os.path.join(CASES, "loop", "loop_wave.txt")).read())
    run = run_post(tmp_path, "--freq-window", "60e-9", "--phase-window", "40e-9")
    assert run.returncode != 0 and "loop_times.txt" in run.stderr      # no times file
    (tmp_path / "loop_times.txt").write_text("t_close = 1e-8\nt_stop = 2e-7\n")
    run = run_post(tmp_path, "--freq-window", "60e-9", "--phase-window", "40e-9")
    assert run.returncode != 0 and "before t_stop" in run.stderr       # the run ended early
    (tmp_path / "loop_times.txt").write_text("t_close = 1e-8\nt_stop = 1e-7\n")
    run = run_post(tmp_path, "--freq-window", "60e-9", "--phase-window", "40e-9", "--bound", "0.5e-12")
    assert run.returncode != 0 and "still above" in run.stderr         # not within 0.5 ps at the end


# ---- The lock plot draws from the same files ----

def test_plot_lock(tmp_path):
    # matplotlib is installed by .ci/run; without it this test fails, it is not skipped.
    out = tmp_path / "lock.png"
    run = subprocess.run([sys.executable, "doc/plots/plot_lock.py", os.path.join(CASES, "loop"), str(out),
                          "--vdd", "1.2", "--title", "synthetic case"], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    width, height = int.from_bytes(out.read_bytes()[16:20], "big"), int.from_bytes(out.read_bytes()[20:24], "big")
    assert (width, height) == (800, 500)


def test_plot_settle(tmp_path):
    t, phase, ref = integrator_record(0.0, 0.0, 1.0e-6, t_stop=1.0e-6)
    fb = np.interp((phase - 0.01) % 1.0, [0, 0.005, 0.5, 0.505, 1.0], [0, 1.2, 1.2, 0, 0])
    with open(tmp_path / "settle_wave.txt", "w") as stream:
        stream.write("time ref fb vctrl\n")
        for row in zip(t, ref, fb, 0.6 + 0 * t):
            stream.write(" ".join(f"{x:.15e}" for x in row) + "\n")
    out = tmp_path / "settle.png"
    run = subprocess.run([sys.executable, "doc/plots/plot_lock.py", str(tmp_path), str(out),
                          "--vdd", "1.2", "--title", "synthetic case"], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
