"""The cold start's arithmetic: the band table between measured codes and the phase error read
from the excess phase."""
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "model"))
import coldstart  # noqa: E402


def tank(code):
    """An LC tank with a bank of 10 fF per code step on 600 fF: 1/f^2 linear in the code."""
    inductance = 0.65e-9
    return 1 / (2 * np.pi * np.sqrt(inductance * (600e-15 + 10e-15 * code)))


def test_code_table_follows_the_tank():
    params = {"code_hz": {str(c): tank(c) for c in (0, 5, 6, 9, 15)}}
    table = coldstart.code_table(params)
    assert len(table) == 16
    for code in range(16):
        assert table[code] == pytest.approx(tank(code), rel=1e-12)


def test_code_table_needs_both_ends():
    with pytest.raises(coldstart.ColdStartError):
        coldstart.code_table({"code_hz": {"0": 8.1e9, "8": 8.0e9}})


def test_error_from_excess_phase():
    # fb lags ref by 30 ps at first, then by 0.7 cycles, which is the nearer fb edge 0.3 cycles early.
    fref = 250e6
    t = np.arange(0, 200e-9, 0.5e-9)
    lag = np.where(t < 100e-9, 30e-12, 0.7 / fref)
    xph = -fref * coldstart.T_FIRST - fref * lag
    t_ref, error = coldstart.edges_and_errors({"time": t, "xph": xph}, fref)
    assert t_ref[0] >= coldstart.T_RESET
    assert np.allclose(np.diff(t_ref), 1 / fref)
    early = t_ref < 99e-9
    assert np.allclose(error[early], 30e-12, atol=1e-15)
    assert np.allclose(error[t_ref > 101e-9], -0.3 / fref, atol=1e-15)


@pytest.mark.parametrize("order", [1, -1])
def test_slowest_takes_the_largest_in_either_order(order):
    runs = [{"lock_s": 21.5e-6, "coldstart_s": 15.0e-6}, {"lock_s": 9.0e-6, "coldstart_s": 16.0e-6}][::order]
    assert coldstart.slowest_us(runs, "lock_s") == pytest.approx(21.5)
    assert coldstart.slowest_us(runs, "coldstart_s") == pytest.approx(16.0)


def test_slowest_needs_runs_and_the_time():
    with pytest.raises(coldstart.ColdStartError):
        coldstart.slowest_us([], "lock_s")
    with pytest.raises(KeyError):
        coldstart.slowest_us([{"coldstart_s": 15.0e-6}], "lock_s")
