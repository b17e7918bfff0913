import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import div3_range  # noqa: E402

F = 10e9


def waves(ratio, swing=0.3, slip_at=None):
    t = np.arange(0, div3_range.SETTLE + div3_range.CYCLES / F, 1 / (50 * F))
    clock = 0.15 * np.sin(2 * np.pi * F * t)
    phase = F * t / ratio
    if slip_at is not None:
        phase = np.where(t > slip_at, phase + 1 / ratio, phase)
    out = swing / 2 * np.sign(np.sin(2 * np.pi * phase + 0.3))
    return t, clock, out


def test_divide_by_three_passes():
    passed, note = div3_range.judge(*waves(3), F)
    assert passed, note


def test_divide_by_two_and_four_fail():
    assert not div3_range.judge(*waves(2), F)[0]
    assert not div3_range.judge(*waves(4), F)[0]


def test_one_slipped_cycle_fails():
    passed, note = div3_range.judge(*waves(3, slip_at=div3_range.SETTLE + 15 / F), F)
    assert not passed and "counts" in note


def test_no_swing_fails():
    passed, note = div3_range.judge(*waves(3, swing=0.05), F)
    assert not passed and note == "no swing"
