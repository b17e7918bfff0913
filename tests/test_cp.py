"""Tests of the cp bench's enable kick and replica overshoot on synthetic records."""
import numpy as np
import pytest

import cp
import make_cases as C
from measure import MeasureError
from simulate import BenchError

STEADY = -3.4e-15


# ---- ENABLE KICK ----

def pump_after_en(kicks):
    """The pump's current: STEADY a cycle on every reference edge after en, plus kicks[k] on the
    k-th of them."""
    edges = np.arange(1e-9, cp.T_EN + cp.T_WATCH - 0.5 / cp.FREF, 1 / cp.FREF)
    edges = edges[edges > cp.T_EN]
    charges = np.full(len(edges), STEADY)
    for k, extra in kicks.items():
        charges[k] += extra
    t, i = C.pump_pulses(edges, charges)
    return np.append(t, edges[-1] + 1 / cp.FREF), np.append(i, 0.0)


@pytest.mark.parametrize("kicks", [{1: 1.0e-15, 3: -2.5e-15}, {1: -1.0e-15, 3: 2.5e-15},
                                   {3: -1.0e-15, 1: 2.5e-15}])
def test_enable_kick(kicks):
    t, i = pump_after_en(kicks)
    steady, kick = cp.enable_kick(t, i)
    assert steady == pytest.approx(STEADY, abs=1e-21)
    assert kick == pytest.approx(2.5e-15, abs=1e-21)


def test_enable_kick_rejects_a_short_record():
    t, i = pump_after_en({})
    keep = t < cp.T_EN + cp.T_WATCH / 2
    with pytest.raises(MeasureError):
        cp.enable_kick(t[keep], i[keep])
    bad = i.copy()
    bad[len(bad) // 2] = np.nan
    with pytest.raises(MeasureError):
        cp.enable_kick(t, bad)


# ---- REPLICA OVERSHOOT ----

def replica(moves, overshoots):
    """nr at each level: flat, then a step of moves[k] at the level's middle with an overshoot of
    overshoots[k] (a share of the move) that decays with 5 ns."""
    t = np.arange(0.05e-9, len(cp.LEVELS) * cp.T_LEVEL, 0.1e-9)
    nr = np.zeros_like(t)
    for k, (move, share) in enumerate(zip(moves, overshoots)):
        start = k * cp.T_LEVEL
        mid = start + cp.T_LEVEL / 2
        level = 0.3 + 0.1 * k
        inside = (t >= start) & (t < start + cp.T_LEVEL)
        after = inside & (t > mid)
        nr[inside] = level
        nr[after] = level + move + share * move * np.exp(-(t[after] - mid) / 5e-9)
    return {"time": t, "xcp.nr": nr}


def test_overshoots():
    shares = (0.03, 0.0, 0.08)
    got = cp.overshoots(replica((10e-3, 10e-3, 10e-3), shares))
    # The first sample after the step lies 0.05 ns in, where the overshoot has decayed by 1%.
    assert got == pytest.approx([100 * s * np.exp(-0.05 / 5) for s in shares], abs=1e-9)


def test_overshoots_of_a_falling_step():
    got = cp.overshoots(replica((10e-3, -12e-3, 10e-3), (0.05, 0.11, 0.02)))
    assert got[1] == pytest.approx(11 * np.exp(-0.05 / 5), abs=1e-9)
    # An undershoot (no overshoot at all) reads zero, not a negative share.
    assert cp.overshoots(replica((10e-3,) * 3, (-0.04, 0.01, 0.0)))[0] == 0.0


def test_overshoots_rejects():
    with pytest.raises(BenchError):                      # nr did not follow at the middle level
        cp.overshoots(replica((10e-3, 1e-3, 10e-3), (0.0, 0.0, 0.0)))
    wave = replica((10e-3,) * 3, (0.0,) * 3)
    with pytest.raises(BenchError):                      # the record ends at the first level
        keep = wave["time"] < cp.T_LEVEL
        cp.overshoots({name: values[keep] for name, values in wave.items()})
