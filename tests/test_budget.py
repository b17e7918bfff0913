"""The jitter budget's arithmetic against cases with known answers."""
import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "model"))
import budget  # noqa: E402


# ---- CYCLOSTATIONARY PUMP ----

def gated_noise_psd(duty, seed=7):
    """Low-frequency PSD (one-sided) of unit white noise gated by a window at 250 MHz of the given
    duty, from the samples, and that of the ungated noise."""
    rate, period_samples, periods = 80 * 250e6, 80, 4096
    rng = np.random.default_rng(seed)
    noise = rng.standard_normal(period_samples * periods) * math.sqrt(rate / 2)   # 1 unit^2/Hz one-sided
    window = (np.arange(period_samples) < round(duty * period_samples)).astype(float)
    gated = noise * np.tile(window, periods)
    segment = 8 * period_samples
    f = np.fft.rfftfreq(segment, 1 / rate)
    low = (f > 0) & (f < 100e6)

    def psd(x):
        blocks = x.reshape(-1, segment)
        spectra = np.abs(np.fft.rfft(blocks, axis=1)) ** 2 * 2 / (rate * segment)
        return float(spectra.mean(axis=0)[low].mean())

    return psd(gated), psd(noise)


@pytest.mark.parametrize("duty", [0.0375, 0.25])
def test_gated_white_noise_keeps_duty_times_its_power(duty):
    # White noise switched on for d of each period: its spectrum below fref is d times the
    # noise's own (R11's weighting), which the budget's gated() gives.
    gated, ungated = gated_noise_psd(duty)
    assert gated / ungated == pytest.approx(duty, rel=0.05)
    assert budget.gated(ungated, 0.0, duty) == pytest.approx(gated, rel=0.05)


def test_gated_weights_both_states_in_both_orders():
    on, off = np.array([4.0, 1.0]), np.array([1.0, 4.0])
    assert budget.gated(on, off, 0.25) == pytest.approx([1.75, 3.25])
    assert budget.gated(off, on, 0.25) == pytest.approx([1.75, 3.25][::-1])


def test_duty_outside_a_period_is_refused():
    with pytest.raises(budget.BudgetError):
        budget.gated(1.0, 0.0, 1.5)


# ---- LOOP SHAPING ----

def test_first_order_low_pass_integral():
    # White noise S0 through 1/(1 + j f/fc) holds S0 pi fc / 2 in all; up to 100 fc it is
    # S0 fc atan(100).
    fc, s0 = 1e6, 1e-12
    f = np.logspace(0, math.log10(100 * fc), 20001)
    total = budget.integrate(f, s0 / (1 + (f / fc) ** 2))
    assert total == pytest.approx(s0 * fc * math.atan(100), rel=1e-4)


def test_white_phase_noise_gives_its_jitter():
    f = budget.band_grid()
    s = np.full_like(f, 1e-15)
    expected = math.sqrt(1e-15 * (budget.F_HIGH - budget.F_LOW)) / (2 * math.pi * 8e9)
    assert budget.jitter_s(f, s, 8e9) == pytest.approx(expected, rel=1e-6)


def test_loop_shaping_limits():
    # Far inside the loop the pump's current noise reaches the oscillator's phase as N (2 pi / Icp),
    # the filter's and the oscillator's are suppressed; far outside the oscillator's passes.
    icp, r, c1, c2, kvco = 200e-6, 6.4e3, 62e-12, 3.9e-12, 230e6
    h = budget.shaping(np.array([1e2, 1e9]), icp, r, c1, c2, kvco)
    assert h["pump"][0] == pytest.approx((2 * math.pi * 32 / icp) ** 2, rel=1e-3)
    assert h["vco"][0] < 1e-6 and h["vco"][1] == pytest.approx(1.0, rel=1e-3)
    assert h["filter"][1] == pytest.approx((kvco / 1e9) ** 2, rel=1e-3)


# ---- OSCILLATOR ----

def test_tank_figures_of_a_parallel_rlc():
    r, l, c = 300.0, 0.7e-9, 0.5e-12
    f = np.linspace(5e9, 11e9, 6001)
    w = 2 * math.pi * f
    z = 1 / (1 / r + 1 / (1j * w * l) + 1j * w * c)
    f0, q, rp = budget.tank_figures(f, z)
    assert f0 == pytest.approx(1 / (2 * math.pi * math.sqrt(l * c)), rel=1e-3)
    assert q == pytest.approx(r * math.sqrt(c / l), rel=2e-3)
    assert rp == pytest.approx(r, rel=1e-3)


def test_tank_peak_at_the_sweeps_end_is_refused():
    f = np.linspace(5e9, 11e9, 101)
    with pytest.raises(budget.BudgetError):
        budget.tank_figures(f, 1 / (f - 4e9))


def test_leeson_slope_and_level():
    # 20 dB a decade, and 2 (4 F k T R / V0^2) (f0 / (2 Q f))^2 at one offset.
    f = np.array([1e6, 1e7])
    s, factor = budget.oscillator_phase_noise(f, 8e9, 10, 300, 0.5, 27)
    kt = budget.BOLTZMANN * 300.15
    assert 10 * math.log10(s[0] / s[1]) == pytest.approx(20, abs=1e-9)
    assert s[0] == pytest.approx(2 * 4 * factor * kt * 300 / 0.25 * (8e9 / (2 * 10 * 1e6)) ** 2, rel=1e-9)
    assert factor > 1 + budget.GAMMA


# ---- INPUTS ----

def test_a_spectrum_short_of_the_band_is_refused():
    f = budget.band_grid()
    with pytest.raises(budget.BudgetError):
        budget.resample([1e5, 1e9], [1.0, 1.0], f, "short")


def test_a_garbled_spectrum_is_refused():
    f = budget.band_grid()
    with pytest.raises(budget.BudgetError):
        budget.resample([1e3, 1e6, 1e9], [1.0, float("nan"), 1.0], f, "nan")
    with pytest.raises(budget.BudgetError):
        budget.resample([], [], f, "empty")


# ---- IMPULSE SENSITIVITY ----

def test_kicks_recover_a_known_sensitivity():
    # A sine whose phase steps by h(x) q at each kick, h a known function of the cycle's phase.
    f0, q = 8e9, 5e-15
    period = 1 / f0
    times = budget.kick_times(period, count=24)
    known = lambda x: 2e12 * np.sin(x) + 0.3e12                          # noqa: E731
    t = np.arange(0, times[-1] + 12 * period, period / 200)
    phase_ref = 2 * np.pi * f0 * t
    steps = known(2 * np.pi * ((times + budget.KICK_WIDTH / 2) * f0 % 1)) * q
    phase_kick = phase_ref + sum(np.where(t > time, step, 0.0) for time, step in zip(times, steps))
    phases, shifts = budget.kick_sensitivity(t, np.sin(phase_ref), t, np.sin(phase_kick), times, q)
    assert shifts == pytest.approx(known(phases), rel=1e-3, abs=1e9)
    assert budget.cycle_mean_square(phases, shifts) == pytest.approx(2e24 + 0.09e24, rel=0.02)


def test_a_large_kick_is_refused():
    f0 = 8e9
    times = budget.kick_times(1 / f0, count=24)
    t = np.arange(0, times[-1] + 12 / f0, 1 / f0 / 200)
    shifted = np.sin(2 * np.pi * f0 * t + np.where(t > times[3], 2.0, 0.0))
    with pytest.raises(budget.BudgetError):
        budget.kick_sensitivity(t, np.sin(2 * np.pi * f0 * t), t, shifted, times, 5e-15)


def test_sensitivity_form_matches_the_tank_q_form_for_a_sinusoidal_tank():
    # For a tank of R, C with h = sin(x) / (C V0) and its own noise 4kT/R, the impulse-sensitivity
    # spectrum equals 2 (4 F k T R / V0^2) (f0 / (2 Q f))^2 with Q = 2 pi f0 R C.
    r, c, v0, temp = 300.0, 0.57e-12, 0.8, 27.0
    f0 = 8e9
    q = 2 * math.pi * f0 * r * c
    kt = budget.BOLTZMANN * (temp + 273.15)
    x = np.linspace(0, 2 * np.pi, 97)[:-1]
    mean_square = budget.cycle_mean_square(x, np.sin(x) / (c * v0))
    f = np.array([1e5, 1e6])
    factor = budget.noise_factor(v0, temp)
    by_kicks = budget.sensitivity_phase_noise(f, mean_square, 4 * kt / r, factor)
    by_q, _ = budget.oscillator_phase_noise(f, f0, q, r, v0, temp)
    assert by_kicks == pytest.approx(by_q, rel=1e-3)
