"""Tests of the duty measure of the duty bench (measure.duty_pct), on piecewise-linear clocks,
and of the duty run's held start."""
import re

import numpy as np
import pytest

import duty
import measure as M
import simulate
from measure import MeasureError
from simulate import BenchError

PERIOD_PS = 375.0                   # div3's output at 8 GHz
EDGE_PS = 20.0


def clock(high_ps, periods=8, step_ps=0.5, swing=0.3):
    """(t in s, p, n) of a differential clock that crosses zero at k * PERIOD_PS (rising) and
    k * PERIOD_PS + high_ps (falling), with straight edges of EDGE_PS."""
    t_ps = np.arange(0.0, periods * PERIOD_PS + step_ps / 2, step_ps)
    phase = np.mod(t_ps + EDGE_PS / 2, PERIOD_PS)
    level = np.interp(phase, [0, EDGE_PS, high_ps, high_ps + EDGE_PS, PERIOD_PS], [-1, 1, 1, -1, -1])
    v = swing / 2 * level
    return t_ps * 1e-12, 1.2 + v / 2, 1.2 - v / 2


def falls_ps(t, p, n):
    return M.crossings(t, p - n, 0.0, "fall") * 1e12


@pytest.mark.parametrize("high_ps", [187.5, 181.875, 193.125])
def test_known_duty(high_ps):
    t, p, n = clock(high_ps)
    duty = M.duty_pct(t, p, n, 0.1e-9, 2.9e-9)
    assert abs(duty - 100 * high_ps / PERIOD_PS) < 1e-6
    assert abs(falls_ps(t, p, n)[1] - (PERIOD_PS + high_ps)) < 1e-6


def test_both_orders():
    t, p, n = clock(181.875)
    assert abs(M.duty_pct(t, p, n) - 48.5) < 1e-6
    assert abs(M.duty_pct(t, n, p) - 51.5) < 1e-6


def test_window_counts_whole_periods_only():
    t, p, n = clock(181.875)
    for t0, t1 in ((0.05e-9, 1.2e-9), (0.3e-9, 2.0e-9), (0.0, 3.0e-9)):
        assert abs(M.duty_pct(t, p, n, t0, t1) - 48.5) < 1e-6


def test_swapped_edge_fails():
    t, p, n = clock(187.5)
    q = p.copy()
    third = (t > 2 * PERIOD_PS * 1e-12) & (t < 3 * PERIOD_PS * 1e-12)
    p_swapped, n_swapped = np.where(third, n, p), np.where(third, q, n)
    with pytest.raises(MeasureError):
        M.duty_pct(t, p_swapped, n_swapped)


def bench_wave(t, p, n, drop=None):
    """The columns that the duty bench writes: an 8 GHz clock of 600 mVppd and p, n at div3 and
    at the pins; drop leaves one column out."""
    clock_v = 0.3 * np.sin(2 * np.pi * 3 / (PERIOD_PS * 1e-12) * t)
    wave = {"time": t, "v(ckp)": 1.5 + clock_v / 2, "v(ckn)": 1.5 - clock_v / 2,
            "v(d3p)": p, "v(d3n)": n, "v(outp)": p, "v(outn)": n}
    wave.pop(drop, None)
    return wave


def test_bench_reads_both_duties():
    t, p, n = clock(181.875)
    div3, pins, swing = duty.duties(bench_wave(t, p, n), 8e9, 0.1e-9, 2.9e-9)
    assert abs(div3 - 48.5) < 1e-6 and abs(pins - 48.5) < 1e-6
    assert abs(swing - 0.6) < 1e-3
    assert duty.farthest([49.6, 50.3, 50.5]) == 50.5
    assert duty.farthest([49.4, 50.3, 50.5]) == 49.4


def test_bench_rejects_a_missing_cycle_or_column():
    t, p, n = clock(187.5)
    stuck = (t > 2.4 * PERIOD_PS * 1e-12) & (t < 3.05 * PERIOD_PS * 1e-12)
    merged = bench_wave(t, np.where(stuck, p.max(), p), np.where(stuck, n.min(), n))
    with pytest.raises(BenchError):
        duty.duties(merged, 8e9, 0.1e-9, 2.9e-9)
    with pytest.raises(BenchError):
        duty.duties(bench_wave(t, p, n), 7.84e9, 0.1e-9, 2.9e-9)
    with pytest.raises(KeyError):
        duty.duties(bench_wave(t, p, n, drop="v(outn)"), 8e9, 0.1e-9, 2.9e-9)


def test_garbled_input_fails(tmp_path):
    t, p, n = clock(187.5)
    p[100] = np.nan
    with pytest.raises(MeasureError):
        M.duty_pct(t, p, n)
    with pytest.raises(MeasureError):
        M.duty_pct(t, p[:-1], n)
    with pytest.raises(MeasureError):
        M.duty_pct(t[::-1], p, n)
    with pytest.raises(MeasureError):
        M.duty_pct(t, p, n, 2.9e-9, 0.1e-9)
    flat = np.full_like(t, 1.2)
    with pytest.raises(MeasureError):
        M.duty_pct(t, flat, flat)
    garbled = tmp_path / "duty.txt"
    garbled.write_text("time v(d3p) v(d3n)\n0 1.2 1.1\n1e-12 1.2 x\n")
    with pytest.raises(MeasureError):
        M.read_wrdata(str(garbled))
    with pytest.raises(OSError):
        M.read_wrdata(str(tmp_path / "absent.txt"))


def test_clock_steps_are_phase_continuous():
    frequencies = (7.84e9, 8.0e9, 8.16e9)
    spans = duty.windows(frequencies)
    expression = duty.clock_phase(frequencies, spans)

    def cycles(t):
        return eval(expression, {"min": min, "max": max, "time": t})

    ends = [stop for _, stop in spans[:-1]]
    for end in ends:
        assert abs(cycles(end + 1e-15) - cycles(end - 1e-15)) < 1e-4
    for (start, stop), frequency in zip(spans, frequencies):
        assert abs((cycles(stop) - cycles(start)) / (stop - start) / frequency - 1) < 1e-12
    for (_, stop), (start, _) in zip(spans[:-1], spans[1:]):
        assert abs((start - stop - duty.SETTLE) * 1e12) < 1e-6


def test_duty_deck_holds_every_thermal_node_in_its_operating_point():
    frequencies = (7.84e9, 8.0e9, 8.16e9)
    rises = {"xout.xqdt.t": 11.25841, "xd1.xqr.t": 2.5, "xdiv6.xqr.t": 0.0}
    text = duty.deck("h.spice", "n.spice", frequencies, duty.windows(frequencies), 0.86, 0.77,
                     rises=rises)
    assert ".ic" not in text and ".nodeset" not in text
    held = re.findall(r"^bhold\d+ (\S+) 0 i=\(time>0\)\?0:1e\+06\*\(v\((\S+)\)-(\S+)\)$", text, re.M)
    assert len(held) == len(rises)
    for node, probed, rise in held:
        assert probed == node and float(rise) == pytest.approx(rises[node], abs=1e-5)
    assert text.index("bhold") < text.index(".control")


HEATER = """* hold test
.subckt heater
rth t 0 1k
cth t 0 1p
ipower 0 t 1m
.ends
x1 heater
{holds}
.control
tran 5p 1n 0 5p
meas tran start find v(x1.t) at=0
meas tran later find v(x1.t) at=1n
.endc
.end
"""


def test_hold_sets_the_start_and_lets_go(tmp_path):
    """In ngspice: the node inside a subcircuit starts at the held rise of 3 K and relaxes to the
    1 K that its own power and resistance give, with their 1 ns time constant."""
    log = simulate.ngspice(str(tmp_path), "hold", HEATER.format(holds=duty.holds({"x1.t": 3.0})))
    assert simulate.value(log, "start", "hold") == pytest.approx(3.0, abs=1e-5)
    assert simulate.value(log, "later", "hold") == pytest.approx(1 + 2 / np.e, abs=1e-3)


def test_failed_starts_run_again_with_gmin_then_without_klu(monkeypatch, tmp_path):
    failed = "Using KLU as Direct Linear Solver\nError: Transient op failed, timestep too small\n"
    logs = [failed, failed, "icc3 = 5e-3\n"]
    seen = []

    def run(command, cwd, stdout, stderr):
        seen.append(open(tmp_path / command[-1]).read())
        stdout.write(logs[len(seen) - 1])
        return simulate.subprocess.CompletedProcess(command, 0)
    monkeypatch.setattr(simulate.subprocess, "run", run)
    text = f".options rshunt=1e9{duty.GMIN_MARK}\n.control\n{simulate.KLU}tran 2p 5n\n.endc\n"
    assert "icc3 = 5e-3" in duty.start(str(tmp_path), "duty", text)
    assert [duty.GMIN in deck for deck in seen] == [False, True, False]
    assert [simulate.KLU in deck for deck in seen] == [True, True, False]
    assert (tmp_path / "duty_0.log").exists() and (tmp_path / "duty_1.log").exists()
