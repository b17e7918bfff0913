"""Writes the synthetic waveform cases in ngspice wrdata format."""
import os
import sys

import numpy as np

VDD = 1.2                      # CMOS level of ref and fb (threshold VDD / 2)
FREF = 250e6                   # reference, Hz
RATIO = 32                     # oscillator / reference

# sine.txt: v = SINE_MID + SINE_AMP sin(2 pi SINE_F t + SINE_PHASE), 16 GS/s, 0 to 80 ns
SINE_F, SINE_MID, SINE_AMP, SINE_PHASE, SINE_DT, SINE_STOP = 251.3e6, 0.6, 0.4, 0.7, 62.5e-12, 80e-9

# square.txt: p - n of duty SQUARE_DUTY at SQUARE_F, straight edges of SQUARE_RAMP (the whole
# swing), first rising crossing at SQUARE_T0
SQUARE_F, SQUARE_DUTY, SQUARE_RAMP, SQUARE_T0, SQUARE_PERIODS = 8.04e9 / 3, 0.473, 30e-12, 0.2e-9, 20

# wobble.txt: fb edge k = ref edge k + WOB_OFFSET + WOB_AMP sin(2 pi k / WOB_EDGES)
WOB_OFFSET, WOB_AMP, WOB_EDGES, WOB_PERIODS, REF_T0, CMOS_RAMP = 7.5e-12, 3e-12, 8, 40, 1e-9, 40e-12

# osc_5ppm.txt: ref at FREF and p - n at RATIO FREF (1 + OSC_PPM 1e-6), 0 to OSC_STOP
OSC_PPM, OSC_STOP, OSC_RAMP = 5.0, 40e-9, 30e-12

# lock.txt: fb edge k = ref edge k + LOCK_E0 until LOCK_T0, then LOCK_E0 exp(-(t - LOCK_T0) / LOCK_TAU)
LOCK_E0, LOCK_TAU, LOCK_T0, LOCK_BOUND, LOCK_PERIODS = 60e-12, 50e-9, 10e-9, 10e-12, 50

# ripple.txt: vctrl = RIP_DC + RIP_AMP sin(2 pi FREF t + RIP_PHASE) + RIP_AMP2 sin(4 pi FREF t),
# uneven steps of 5 to 35 ps from seed RIP_SEED, 0 to RIP_STOP; the spur for gain RIP_KVCO
RIP_DC, RIP_AMP, RIP_PHASE, RIP_AMP2, RIP_STOP, RIP_SEED, RIP_KVCO = 0.6, 4e-3, 0.3, 2.5e-3, 40e-9, 1, 230e6

# loop/: the loop bench's two files. Phase error at ref edge t (s):
# LOOP_OFFSET + LOOP_E0 exp(-(t - LOOP_CLOSE) / LOOP_TAU) after LOOP_CLOSE (LOOP_OFFSET + LOOP_E0
# before), plus LOOP_WOB sin(2 pi k / 8); oscillator at RATIO FREF (1 + LOOP_PPM 1e-6), a triangle.
LOOP_CLOSE, LOOP_STOP, LOOP_OFFSET, LOOP_E0, LOOP_TAU, LOOP_WOB, LOOP_PPM = 10e-9, 100e-9, 2e-12, 30e-12, 10e-9, 1.5e-12, -3.0
LOOP_FREQ_WINDOW, LOOP_PHASE_WINDOW = 60e-9, 40e-9     # the test's windows (the bench's: 0.5 us, 100 ns)
LOOP_KVCO, LOOP_RIPPLE = 230e6, 0.003                   # the oscillator gain stated, vctrl's ripple at fref (V)
# loop_drift/: the same run with the oscillator at LOOP_DRIFT_PPM until LOOP_DRIFT_END, before the
# test's frequency window, and at LOOP_PPM after it.
LOOP_DRIFT_PPM, LOOP_DRIFT_END = 40.0, 35e-9

# pump.txt: one pump current pulse a reference cycle, centred on ref edge k, net charge
# pump_charge(skew k): PUMP_GAIN_NEAR (s - PUMP_ZERO) within PUMP_KNEE of PUMP_ZERO, PUMP_ICP beyond
# (continuous at the knees); each cycle also holds a reset pair (+ then -) of no net charge.
# The skews run in groups as the pump bench's do.
PUMP_ZERO, PUMP_ICP, PUMP_GAIN_NEAR, PUMP_KNEE = -33e-12, 200e-6, 300e-6, 30e-12
PUMP_SKEWS = [s * 1e-12 for s in (-300, 300, -75, -55, -40, -25, -10, 5) for _ in range(4)]
PUMP_WIDTH, PUMP_RAMP, PUMP_RESET, PUMP_T0 = 60e-12, 10e-12, 150e-12, 3e-9


def write_wrdata(path, columns):
    """columns: list of (name, array); time first, as `wrdata` with wr_singlescale and wr_vecnames."""
    names = [name for name, _ in columns]
    data = np.column_stack([values for _, values in columns])
    with open(path, "w") as stream:
        stream.write(" ".join(names) + "\n")
        for row in data:
            stream.write(" %.12e" % row[0] + "".join(" %.10g" % value for value in row[1:]) + "\n")


def train(rises, falls, ramp, lo, hi):
    """Corners (times, values) of a pulse train with straight edges of length ramp centred on the
    given crossing times (rises and falls alternate, a rise first)."""
    times, values = [], []
    for edges, first, second in ((rises, lo, hi), (falls, hi, lo)):
        for edge in edges:
            times += [edge - ramp / 2, edge + ramp / 2]
            values += [first, second]
    order = np.argsort(times, kind="stable")
    return np.asarray(times)[order], np.asarray(values)[order]


def on_grid(grid, corners):
    return np.interp(grid, corners[0], corners[1])


def grid_of(stop, *corner_sets):
    return np.unique(np.concatenate([[0.0, stop]] + [c[0] for c in corner_sets]))


def ref_edges(periods, period=1 / FREF, t0=REF_T0):
    return t0 + period * np.arange(periods)


def cmos(rises, period=1 / FREF):
    return train(rises, rises + period / 2, CMOS_RAMP, 0.0, VDD)


def differential(rises, period, duty, ramp):
    """(p, n) corners of a 300 mV-a-side pair about 1.5 V: p - n = +-0.3 V with straight edges."""
    x = train(rises, rises + duty * period, ramp, -1.0, 1.0)
    return (x[0], 1.5 + 0.15 * x[1]), (x[0], 1.5 - 0.15 * x[1])


def triangle(rises, period):
    """(p, n) corners of a triangle pair whose p - n rises through 0 at the given times."""
    times = np.concatenate([rises - period / 4, rises + period / 4])
    x = np.concatenate([-np.ones(len(rises)), np.ones(len(rises))])
    order = np.argsort(times, kind="stable")
    times, x = times[order], x[order]
    return (times, 1.5 + 0.15 * x), (times, 1.5 - 0.15 * x)


def wobble_error(k):
    return WOB_OFFSET + WOB_AMP * np.sin(2 * np.pi * k / WOB_EDGES)


def lock_error(t):
    return np.where(t < LOCK_T0, LOCK_E0, LOCK_E0 * np.exp(-(t - LOCK_T0) / LOCK_TAU))


def loop_error(t, k):
    settle = np.where(t < LOOP_CLOSE, 1.0, np.exp(-(t - LOOP_CLOSE) / LOOP_TAU))
    return LOOP_OFFSET + LOOP_E0 * settle + LOOP_WOB * np.sin(2 * np.pi * k / 8)


def pump_charge(skew):
    """Net charge a cycle at skew (s): the near slope within the knees, Icp beyond."""
    s = np.asarray(skew, dtype=float) - PUMP_ZERO
    knee = PUMP_GAIN_NEAR * PUMP_KNEE
    return np.where(np.abs(s) <= PUMP_KNEE, PUMP_GAIN_NEAR * s,
                    np.sign(s) * (knee + PUMP_ICP * (np.abs(s) - PUMP_KNEE)))


def pump_pulses(centres, charges):
    """Corners of the pump current: for each cycle a trapezoid of area charge (PUMP_WIDTH between
    the ramps' midpoints) and a reset pair of +-100 uA, PUMP_RESET each, after it."""
    times, values = [0.0], [0.0]
    for c, q in zip(centres, charges):
        a = q / PUMP_WIDTH
        start = c - PUMP_WIDTH / 2 - PUMP_RAMP / 2
        for dt, v in ((0, 0), (PUMP_RAMP, a), (PUMP_WIDTH, a), (PUMP_WIDTH + PUMP_RAMP, 0)):
            times.append(start + dt)
            values.append(v)
        r0 = c + PUMP_WIDTH
        for dt, v in ((0, 0), (PUMP_RAMP, 100e-6), (PUMP_RESET, 100e-6), (PUMP_RESET + 2 * PUMP_RAMP, -100e-6),
                      (2 * PUMP_RESET + PUMP_RAMP, -100e-6), (2 * PUMP_RESET + 2 * PUMP_RAMP, 0)):
            times.append(r0 + dt)
            values.append(v)
    return np.array(times), np.array(values)


def loop_ref_edges():
    return ref_edges(int((LOOP_STOP - REF_T0) * FREF))   # every edge's half period inside the run


def oscillator_edges(ppm_before, ppm):
    """Rising crossings of the loop case's oscillator: ppm_before until LOOP_DRIFT_END, ppm after."""
    f_before, f_after = (RATIO * FREF * (1 + x * 1e-6) for x in (ppm_before, ppm))
    if ppm_before == ppm:
        return 0.05e-9 + np.arange(int((LOOP_STOP - 0.1e-9) * f_after)) / f_after
    before = 0.05e-9 + np.arange(int((LOOP_DRIFT_END - 0.05e-9) * f_before)) / f_before
    after = before[-1] + np.arange(1, int((LOOP_STOP - 0.05e-9 - before[-1]) * f_after)) / f_after
    return np.concatenate((before, after))


def loop_files(folder, ppm_before, ppm):
    os.makedirs(folder, exist_ok=True)
    ref = loop_ref_edges()
    k = np.arange(len(ref))
    r, f = cmos(ref), cmos(ref + loop_error(ref, k))
    osc = oscillator_edges(ppm_before, ppm)
    p, n = triangle(osc, 1 / (RATIO * FREF * (1 + ppm * 1e-6)))
    grid = grid_of(LOOP_STOP, r, f, p)
    settle = np.exp(-np.clip(grid - LOOP_CLOSE, 0, None) / LOOP_TAU)
    vctrl = 0.6 + 0.02 * settle + LOOP_RIPPLE * np.sin(2 * np.pi * FREF * grid)
    write_wrdata(os.path.join(folder, "loop_wave.txt"),
                 [("time", grid), ("ref", on_grid(grid, r)), ("fb", on_grid(grid, f)), ("vctrl", vctrl),
                  ("vcop", on_grid(grid, p)), ("vcon", on_grid(grid, n))])
    with open(os.path.join(folder, "loop_times.txt"), "w") as stream:
        stream.write(f"t_close = {LOOP_CLOSE:.6e}\nt_stop = {LOOP_STOP:.6e}\nkvco_hz_per_v = {LOOP_KVCO:.6e}\n")


def make(out):
    path = lambda name: os.path.join(out, name)

    t = np.arange(int(round(SINE_STOP / SINE_DT)) + 1) * SINE_DT
    sine = SINE_MID + SINE_AMP * np.sin(2 * np.pi * SINE_F * t + SINE_PHASE)
    write_wrdata(path("sine.txt"), [("time", t), ("v", sine)])

    rises = SQUARE_T0 + np.arange(SQUARE_PERIODS + 1) / SQUARE_F
    p, n = differential(rises, 1 / SQUARE_F, SQUARE_DUTY, SQUARE_RAMP)
    grid = grid_of(rises[-1] + 0.5 / SQUARE_F, p)
    write_wrdata(path("square.txt"), [("time", grid), ("p", on_grid(grid, p)), ("n", on_grid(grid, n))])

    ref = ref_edges(WOB_PERIODS)
    fb = ref + wobble_error(np.arange(WOB_PERIODS))
    r, f = cmos(ref), cmos(fb)
    grid = grid_of(REF_T0 + WOB_PERIODS / FREF, r, f)
    write_wrdata(path("wobble.txt"), [("time", grid), ("ref", on_grid(grid, r)), ("fb", on_grid(grid, f))])

    fosc = RATIO * FREF * (1 + OSC_PPM * 1e-6)
    r = cmos(ref_edges(int(OSC_STOP * FREF) - 1))
    osc = 0.1e-9 + np.arange(int((OSC_STOP - 0.2e-9) * fosc)) / fosc
    p, n = differential(osc, 1 / fosc, 0.5, OSC_RAMP)
    grid = grid_of(OSC_STOP, r, p)
    write_wrdata(path("osc_5ppm.txt"), [("time", grid), ("ref", on_grid(grid, r)),
                                        ("vcop", on_grid(grid, p)), ("vcon", on_grid(grid, n))])

    ref = ref_edges(LOCK_PERIODS)
    r, f = cmos(ref), cmos(ref + lock_error(ref))
    grid = grid_of(REF_T0 + LOCK_PERIODS / FREF, r, f)
    write_wrdata(path("lock.txt"), [("time", grid), ("ref", on_grid(grid, r)), ("fb", on_grid(grid, f))])

    steps = np.random.default_rng(RIP_SEED).uniform(5e-12, 35e-12, int(RIP_STOP / 5e-12))
    t = np.concatenate([[0.0], np.cumsum(steps)])
    t = np.append(t[t < RIP_STOP], RIP_STOP)
    vctrl = RIP_DC + RIP_AMP * np.sin(2 * np.pi * FREF * t + RIP_PHASE) + RIP_AMP2 * np.sin(4 * np.pi * FREF * t)
    write_wrdata(path("ripple.txt"), [("time", t), ("vctrl", vctrl)])

    ref = ref_edges(len(PUMP_SKEWS), t0=PUMP_T0)
    t, i = pump_pulses(ref, pump_charge(PUMP_SKEWS))
    t, i = np.append(t, ref[-1] + 0.6 / FREF), np.append(i, 0.0)
    write_wrdata(path("pump.txt"), [("time", t), ("i", i)])

    # Cases that must be rejected.
    t = np.arange(0, 10e-9 + 1e-15, 62.5e-12)
    write_wrdata(path("two_edges.txt"), [("time", t), ("v", 0.6 + 0.4 * np.sin(2 * np.pi * 230e6 * t))])
    ref = ref_edges(8)
    r = cmos(ref)
    grid = grid_of(REF_T0 + 8 / FREF, r)
    write_wrdata(path("fb_missing.txt"), [("time", grid), ("ref", on_grid(grid, r)), ("fb", np.zeros(len(grid)))])
    write_wrdata(path("flat.txt"), [("time", grid), ("v", np.full(len(grid), 0.6))])
    t = np.arange(0, 4e-9 + 1e-15, 62.5e-12)
    v = 0.6 + 0.4 * np.sin(2 * np.pi * 1e9 * t)
    v[30] = np.nan
    write_wrdata(path("nan.txt"), [("time", t), ("v", v)])

    # The loop bench's files.
    loop_files(path("loop"), LOOP_PPM, LOOP_PPM)
    loop_files(path("loop_drift"), LOOP_DRIFT_PPM, LOOP_PPM)


if __name__ == "__main__":
    make(sys.argv[1] if len(sys.argv) > 1 else os.path.dirname(os.path.abspath(__file__)))
