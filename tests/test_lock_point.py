"""benches/vco.py's find_lock on a synthetic tuning law: the band it settles on, the lock voltage
and the gain around it, against their closed forms."""

import pytest


def law(code, vctrl):
    """8.32 GHz at code 0 and 0 V, 60 MHz lower a code, 200 MHz/V rising by 100 MHz/V a volt."""
    return 8.32e9 - 60e6 * code + 200e6 * vctrl + 50e6 * vctrl**2


def test_find_lock_moves_to_the_band_that_holds_8ghz(vco, monkeypatch):
    runs = []

    def run(name, code, vctrl, temp=None):
        runs.append((code, round(vctrl, 6)))
        return law(code, vctrl), 0.5, 1.2, 6e-3

    monkeypatch.setattr(vco, "run", run)
    code, vlock, kvco, _, _ = vco.find_lock("tt")
    # Code 6 reaches 8.0 GHz near 0.19 V (below the range): code 7, at 0.4599 V.
    assert code == 7
    exact = (-200e6 + (200e6**2 + 4 * 50e6 * (8.0e9 - 8.32e9 + 420e6)) ** 0.5) / (2 * 50e6)
    # The secant through vlock +- 0.05 V: the quadratic's error 50e6 * 0.05**2 / 250e6 of a volt.
    assert vlock == pytest.approx(exact, abs=1e-3)
    assert kvco == pytest.approx(200e6 + 100e6 * exact, rel=2e-3)
    assert [c for c, _ in runs] == [6, 6, 7, 7, 7, 7]


def test_find_lock_without_a_band(vco, monkeypatch):
    monkeypatch.setattr(vco, "run", lambda name, code, vctrl, temp=None: (7.0e9 + 1e8 * vctrl, 0, 0, 0))
    with pytest.raises(RuntimeError):
        vco.find_lock("ss")


def table(codes=range(16)):
    return {code: [law(code, v) for v in (0.25, 0.60, 0.95)] for code in codes}


def test_band_for_takes_the_code_nearest_mid_range(vco):
    # 8.0 GHz at code c needs 200 v + 50 v^2 = 60 c - 320 MHz: codes 6, 7 and 8 at 0.191 (below
    # 0.25 V), 0.449 and 0.683 V; 0.683 is 0.083 from 0.6 and 0.449 is 0.151.
    code, v = vco.band_for(table())
    assert code == 8
    assert v == pytest.approx((-200 + (200**2 + 4 * 50 * 160) ** 0.5) / 100, abs=1e-6)


def test_band_for_skips_a_falling_code(vco):
    freq = table()
    freq[8] = freq[8][::-1]                  # falling with vctrl: refused, the next best is 7
    assert vco.band_for(freq)[0] == 7


def test_band_for_without_a_band(vco):
    freq = {code: [f + 1e9 for f in fs] for code, fs in table(range(4)).items()}
    with pytest.raises(RuntimeError):
        vco.band_for(freq)


def test_find_lock_together_gives_the_same_lock(vco, monkeypatch):
    runs = []

    def run(name, code, vctrl, temp=None):
        runs.append(name)
        return law(code, vctrl), 0.5, 1.2, 6e-3

    monkeypatch.setattr(vco, "run", run)
    apart = vco.find_lock("tt")
    names = sorted(runs)
    runs.clear()
    assert vco.find_lock("tt", together=True) == apart
    assert sorted(runs) == names
