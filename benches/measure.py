"""Measurements on simulated waveforms."""
import numpy as np


class MeasureError(ValueError):
    """The waveform does not hold what the measure needs."""


def read_wrdata(path):
    """Columns of an ngspice `wrdata` file written with `set wr_singlescale` and `set wr_vecnames`.

    Returns a dict from vector name to array; the first column is 'time' (or the sweep's name).
    """
    with open(path) as stream:
        names = stream.readline().split()
        rows = [line.split() for line in stream if line.strip()]
    if not names or not rows:
        raise MeasureError(f"{path}: no header or no data")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed line ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise MeasureError(f"{path}: {data.shape[1] if data.ndim == 2 else 0} columns under {len(names)} names")
    return {name: data[:, i] for i, name in enumerate(names)}


def _finite(name, x):
    """x as a 1-D float array with no NaN or infinity."""
    x = np.asarray(x, dtype=float)
    if x.ndim != 1:
        raise MeasureError(f"{name} must be a 1-D array")
    if not np.all(np.isfinite(x)):
        raise MeasureError(f"{name} holds {np.count_nonzero(~np.isfinite(x))} NaN or infinite values")
    return x


def _waveform(t, *values):
    """Checked time and value arrays: 1-D, one length, finite, at least two samples, time rising."""
    t = _finite("time", t)
    values = [_finite("value", v) for v in values]
    if any(v.shape != t.shape for v in values):
        raise MeasureError("time and value must be 1-D arrays of one length")
    if len(t) < 2:
        raise MeasureError(f"{len(t)} samples; at least 2 are needed")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time goes backwards")
    return (t, *values)


def crossings(t, v, level, edge="rise"):
    """Times at which v crosses level, linearly interpolated between the two samples around each.

    edge is 'rise', 'fall' or 'both'. A sample exactly at the level counts as being above it.
    """
    t, v = _waveform(t, v)
    v = v - level
    above = v >= 0
    i = np.nonzero(above[1:] != above[:-1])[0]
    rising = above[i + 1]
    if edge == "rise":
        i = i[rising]
    elif edge == "fall":
        i = i[~rising]
    elif edge != "both":
        raise MeasureError(f"edge is rise, fall or both, not {edge!r}")
    t0, t1, v0, v1 = t[i], t[i + 1], v[i], v[i + 1]
    return t0 + (t1 - t0) * (-v0) / (v1 - v0)


def window(times, t0=None, t1=None):
    """The times within [t0, t1]."""
    times = np.asarray(times, dtype=float)
    if t0 is not None and t1 is not None and t1 < t0:
        raise MeasureError(f"window [{t0:g}, {t1:g}] ends before it starts")
    keep = np.ones(times.shape, bool)
    if t0 is not None:
        keep &= times >= t0
    if t1 is not None:
        keep &= times <= t1
    return times[keep]


def frequency(t, v, level, t0=None, t1=None, least=3):
    """Mean frequency from the first to the last rising crossing within [t0, t1]."""
    edges = window(crossings(t, v, level, "rise"), t0, t1)
    if len(edges) < least:
        raise MeasureError(f"{len(edges)} rising edges in the window; at least {least} are needed")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def cycles_between(t, v, level, t0, t1):
    """Whole cycles of v between two instants: its rising crossings of level within [t0, t1).

    The count is an integer, so a divider that drops or adds an input cycle between two of its
    output edges shows as a wrong count. Both instants must lie within the record, t1 after t0.
    """
    t, v = _waveform(t, v)
    if not t1 > t0:
        raise MeasureError(f"the count's window [{t0:g}, {t1:g}] is empty")
    if t0 < t[0] or t1 > t[-1]:
        raise MeasureError(f"the count's window [{t0:g}, {t1:g}] s reaches outside the record "
                           f"[{t[0]:g}, {t[-1]:g}] s")
    edges = crossings(t, v, level, "rise")
    return int(np.count_nonzero((edges >= t0) & (edges < t1)))


def edge_counts(in_edges, out_edges):
    """Input cycles in each whole output period, and how far the periods stray from whole cycles.

    Each output edge is placed on the input's cycle scale: the index of the last input edge before
    it plus the fraction of that input period it lies into. The count of a period is the
    difference between its two ends on that scale, rounded to the nearest whole number, so an
    output edge that falls within a few ps of an input edge is not counted against the wrong
    cycle. Returns (counts as an integer array, the largest |difference - count|). Raises
    MeasureError with fewer than two output edges, or with input edges that do not span them.
    """
    inputs = _finite("input edges", in_edges)
    outputs = _finite("output edges", out_edges)
    if len(outputs) < 2:
        raise MeasureError(f"{len(outputs)} output edges; a whole output period needs 2")
    if np.any(np.diff(inputs) <= 0) or np.any(np.diff(outputs) <= 0):
        raise MeasureError("edge times must rise")
    if len(inputs) < 2 or inputs[0] > outputs[0] or inputs[-1] <= outputs[-1]:
        raise MeasureError("the input edges do not span the output periods")
    j = np.searchsorted(inputs, outputs, side="right") - 1
    position = j + (outputs - inputs[j]) / (inputs[j + 1] - inputs[j])
    cycles = np.diff(position)
    counts = np.rint(cycles).astype(int)
    return counts, float(np.max(np.abs(cycles - counts)))


# ---- Phase error at the PFD ----

def pair_edges(ref_edges, fb_edges, span=None):
    """Phase error t_fb - t_ref (seconds) for each rising ref edge, with the ref edge times.

    Each ref edge is paired with the nearest fb edge if that lies within half a reference period
    (the mean period of all ref edges given). A ref edge with no such fb edge gets NaN, so that a
    window holding it cannot be measured, except where the half-period around it reaches outside
    span = (first, last) time of the record: there the fb edge may lie beyond the record, and the
    ref edge is left out. Raises MeasureError with fewer than two ref edges, no fb edge, or no
    pair at all.
    """
    ref = _finite("ref edges", ref_edges)
    fb = _finite("fb edges", fb_edges)
    if len(ref) < 2:
        raise MeasureError(f"{len(ref)} ref edges; at least 2 are needed for the reference period")
    if len(fb) == 0:
        raise MeasureError("no fb edge to pair with the ref edges")
    if np.any(np.diff(ref) <= 0) or np.any(np.diff(fb) <= 0):
        raise MeasureError("edge times must rise")
    half = 0.5 * (ref[-1] - ref[0]) / (len(ref) - 1)
    padded = np.concatenate(([-np.inf], fb, [np.inf]))
    j = np.searchsorted(fb, ref)
    before, after = padded[j], padded[j + 1]
    nearest = np.where(ref - before <= after - ref, before, after)
    error = nearest - ref
    paired = np.abs(error) < half
    if not np.any(paired):
        raise MeasureError("no ref edge has an fb edge within half a reference period")
    error = np.where(paired, error, np.nan)
    keep = np.ones(len(ref), bool)
    if span is not None:
        at_ends = (ref - half < span[0]) | (ref + half > span[1])
        keep = paired | ~at_ends
    return ref[keep], error[keep]


def phase_error(t, ref, fb, level):
    """Phase error at the PFD from the ref and fb waveforms: (ref edge times, t_fb - t_ref).

    Rising crossings of level (vdd/2 for CMOS) on both; pairing as in pair_edges.
    """
    t, ref, fb = _waveform(t, ref, fb)
    return pair_edges(crossings(t, ref, level), crossings(t, fb, level), span=(t[0], t[-1]))


def count_edges(t, count, least=2):
    """Times at which a rising cycle count passes each whole number, linearly interpolated.

    count is a phase in cycles (a phase integrator's node, one unit a feedback cycle), so each
    whole number it passes is a feedback edge. The count must never fall.
    """
    t, count = _waveform(t, count)
    if np.any(np.diff(count) < 0):
        raise MeasureError("the count falls: its whole-number crossings are ambiguous")
    whole = np.arange(np.ceil(count[0]), np.floor(count[-1]) + 1)
    if len(whole) < least:
        raise MeasureError(f"the count passes {len(whole)} whole numbers; at least {least} are needed")
    return np.interp(whole, count, t)


def _errors_in(t_ref, error, t0, t1, least):
    t_ref = _finite("ref edge times", t_ref)
    error = np.asarray(error, dtype=float)
    if error.shape != t_ref.shape:
        raise MeasureError("ref edge times and phase errors differ in length")
    if t0 is not None and t1 is not None and t1 < t0:
        raise MeasureError(f"window [{t0:g}, {t1:g}] ends before it starts")
    keep = np.ones(t_ref.shape, bool)
    if t0 is not None:
        keep &= t_ref >= t0
    if t1 is not None:
        keep &= t_ref <= t1
    error = error[keep]
    if len(error) < least:
        raise MeasureError(f"{len(error)} ref edges in the window; at least {least} are needed")
    if np.any(np.isnan(error)):
        raise MeasureError(f"{np.count_nonzero(np.isnan(error))} ref edges in the window have no fb edge"
                           " within half a reference period")
    return error


def phase_pp(t_ref, error, t0=None, t1=None, least=2):
    """Peak-to-peak phase error (seconds) over the ref edges within [t0, t1]."""
    error = _errors_in(t_ref, error, t0, t1, least)
    return float(error.max() - error.min())


def phase_offset(t_ref, error, t0=None, t1=None, least=2):
    """Static phase offset: the mean phase error (seconds) over the ref edges within [t0, t1]."""
    return float(_errors_in(t_ref, error, t0, t1, least).mean())


def phase_excursion(t_ref, error, t0, t1, mean_from):
    """The largest |phase error - its final mean| (seconds) over the ref edges within [t0, t1],
    the final mean taken over [mean_from, t1]."""
    if not t0 <= mean_from <= t1:
        raise MeasureError(f"the mean's window from {mean_from:g} s lies outside [{t0:g}, {t1:g}] s")
    mean = _errors_in(t_ref, error, mean_from, t1, 2).mean()
    return float(np.max(np.abs(_errors_in(t_ref, error, t0, t1, 2) - mean)))


def lock_time(t_ref, error, bound, t0=None):
    """The time of the last ref edge at or after t0 whose |phase error| is above bound (seconds).

    A ref edge without an fb edge (NaN) counts as above the bound. If no edge is above the bound,
    the loop was within it from the start: the result is t0 (the first edge if t0 is None).
    Raises MeasureError when no edge lies after t0, or when the record's last edge is still above
    the bound (the loop has not locked within the record).
    """
    t_ref = _finite("ref edge times", t_ref)
    error = np.asarray(error, dtype=float)
    if error.shape != t_ref.shape:
        raise MeasureError("ref edge times and phase errors differ in length")
    if not bound > 0:
        raise MeasureError(f"the bound must be positive, not {bound}")
    keep = t_ref >= t0 if t0 is not None else np.ones(t_ref.shape, bool)
    t_ref, error = t_ref[keep], error[keep]
    if len(t_ref) == 0:
        raise MeasureError("no ref edge after the start of the lock-time window")
    above = np.isnan(error) | (np.abs(np.nan_to_num(error)) > bound)
    if not np.any(above):
        return float(t0) if t0 is not None else float(t_ref[0])
    last = np.nonzero(above)[0][-1]
    if last == len(t_ref) - 1:
        raise MeasureError(f"|phase error| is still above {bound:g} s at the record's last ref edge")
    return float(t_ref[last])


def step_response(t_ref, error, t_step, before, grid):
    """The phase-error response to a step, from its own pre-step mean, read on a time grid.

    The mean error over the ref edges within [t_step - before, t_step) is taken away, and what is
    left is read at t_step + grid (seconds, rising, from 0) by straight lines between the ref edges.
    Returns (response, pre-step mean). Every ref edge in both spans must have its fb edge, and the
    edges must reach the grid's end.
    """
    t_ref = _finite("ref edge times", t_ref)
    grid = _finite("grid", grid)
    if len(grid) < 2 or grid[0] < 0 or np.any(np.diff(grid) <= 0):
        raise MeasureError("the grid must rise from 0 or later, with at least two points")
    mean = float(_errors_in(t_ref, error, t_step - before, np.nextafter(t_step, -np.inf), 2).mean())
    times = t_ref[t_ref >= t_step]
    if len(times) < 2 or times[0] > t_step + grid[0] or times[-1] < t_step + grid[-1]:
        span = f"{times[0] - t_step:g} to {times[-1] - t_step:g} s" if len(times) else "nothing"
        raise MeasureError(f"the ref edges after the step span {span}, not the grid's "
                           f"{grid[0]:g} to {grid[-1]:g} s")
    times = times[:np.searchsorted(times, t_step + grid[-1]) + 1]
    after = _errors_in(t_ref, error, t_step, times[-1], 2)
    return np.interp(t_step + grid, times, after - mean), mean


def rms_difference_pct(response, reference):
    """100 * RMS(response - reference) / RMS(reference), on one grid."""
    response = _finite("response", response)
    reference = _finite("reference", reference)
    if response.shape != reference.shape or len(reference) == 0:
        raise MeasureError("the two responses must hold one grid's points each")
    scale = np.sqrt(np.mean(reference ** 2))
    if not scale > 0:
        raise MeasureError("the reference response is zero")
    return float(100.0 * np.sqrt(np.mean((response - reference) ** 2)) / scale)


# ---- Lock, duty and spur figures ----


def second_order_error(tau, fn, zeta):
    """The phase error of a second-order loop after a unit reference step, s / (s^2 + 2 zeta wn s
    + wn^2) in time, at tau (s) from the step."""
    wn = 2 * np.pi * fn
    root = np.lib.scimath.sqrt(zeta ** 2 - 1 + 0j)
    if abs(root) < 1e-9:                  # critical damping, the limit of the sum below
        return np.exp(-wn * tau) * (1 - wn * tau)
    p1, p2 = wn * (-zeta + root), wn * (-zeta - root)
    return np.real((p1 * np.exp(p1 * tau) - p2 * np.exp(p2 * tau)) / (p1 - p2))


def second_order_fit(tau, response, fn_range=(0.05e6, 20e6), zeta_range=(0.1, 4.0)):
    """(natural frequency Hz, damping, step) of the second-order error response that fits response
    (read at tau, s from the step) best by least squares, the step's size and sign fitted with it.

    A grid over the ranges is narrowed about its best point until the step between points is 1e-4
    of the point. A best point at a range's edge fails.
    """
    tau = _finite("tau", tau)
    response = _finite("response", response)
    if tau.shape != response.shape or len(tau) < 8:
        raise MeasureError("the response needs at least 8 points, one for each tau")
    if not np.any(response != 0):
        raise MeasureError("the response is zero throughout")

    def misfit(fn, zeta):
        shape = second_order_error(tau, fn, zeta)
        scale = np.dot(shape, response) / np.dot(shape, shape)
        return np.sum((response - scale * shape) ** 2), scale

    bounds = [np.log(fn_range), np.log(zeta_range)]
    logs = list(bounds)
    best = None
    for _ in range(40):
        axes = [np.linspace(low, high, 21) for low, high in logs]
        costs = np.array([[misfit(np.exp(a), np.exp(b))[0] for b in axes[1]] for a in axes[0]])
        i, j = np.unravel_index(np.argmin(costs), costs.shape)
        best = (axes[0][i], axes[1][j])
        steps = [axes[0][1] - axes[0][0], axes[1][1] - axes[1][0]]
        if max(steps) < 1e-4:
            break
        logs = [(max(best[k] - 2 * steps[k], bound[0]), min(best[k] + 2 * steps[k], bound[1]))
                for k, bound in enumerate(bounds)]
    fn, zeta = np.exp(best[0]), np.exp(best[1])
    if not (fn_range[0] * 1.001 < fn < fn_range[1] / 1.001 and zeta_range[0] * 1.001 < zeta < zeta_range[1] / 1.001):
        raise MeasureError(f"the best fit ({fn:g} Hz, damping {zeta:g}) lies at the edge of the ranges searched")
    return float(fn), float(zeta), float(misfit(fn, zeta)[1])

def freq_err_ppm(t, p, n, ref, ref_level, t0=None, t1=None, ratio=32):
    """Frequency error of the oscillator against ratio times the reference, in ppm.

    f_osc: frequency of p - n (rising crossings of 0) within [t0, t1]; f_ref: frequency of ref
    (rising crossings of ref_level) within the same window. Returns (f_osc / (ratio f_ref) - 1) 1e6,
    signed (positive when the oscillator runs fast).
    """
    t, p, n, ref = _waveform(t, p, n, ref)
    f_osc = frequency(t, p - n, 0.0, t0, t1)
    f_ref = frequency(t, ref, ref_level, t0, t1)
    return float((f_osc / (ratio * f_ref) - 1.0) * 1e6)


def edge_grid_pp(edges, period=None, least=4, slip=0.25):
    """Peak-to-peak deviation (seconds) of edge times from an ideal periodic grid.

    The grid is t = a + period k over the edges' index k, with a fitted by least squares (the mean
    offset). With no period given, the period is fitted too (a straight line through the edge
    times); a pattern that correlates with the index then tilts the line, so a bench that knows
    its clock should give the period. Every interval between neighbouring edges must lie within
    slip periods of the grid's period, so that a lost or extra edge is refused, not read as error.
    """
    edges = _finite("edge times", edges)
    if len(edges) < least:
        raise MeasureError(f"{len(edges)} edges; at least {least} are needed")
    k = np.arange(len(edges), dtype=float)
    if period is None:
        slope, intercept = np.polyfit(k, edges - edges[0], 1)
        deviation = edges - edges[0] - (intercept + slope * k)
        period = slope
    else:
        if not period > 0:
            raise MeasureError(f"the period must be positive, not {period}")
        deviation = edges - period * k
        deviation = deviation - deviation.mean()
    intervals = np.diff(edges)
    if not period > 0 or np.any(np.abs(intervals - period) > slip * period):
        raise MeasureError(f"edge intervals of {intervals.min():g} to {intervals.max():g} s "
                           f"about a period of {period:g} s: an edge is lost or extra")
    return float(deviation.max() - deviation.min())

def phase_freq_err_ppm(t, phase, ref, ref_level, t0=None, t1=None):
    """Frequency error of a phase integrator against the reference, in ppm.

    phase counts the divided oscillator's cycles (one unit a feedback cycle, so ratio times the
    reference is the target). Between the first and the last rising ref edge within [t0, t1]
    (N edges), phase is read at both edges (interpolated) and the mean error is
    ((phase_last - phase_first) / (N - 1) - 1) 1e6, signed (positive when the oscillator runs fast).
    """
    t, phase, ref = _waveform(t, phase, ref)
    edges = window(crossings(t, ref, ref_level, "rise"), t0, t1)
    if len(edges) < 3:
        raise MeasureError(f"{len(edges)} rising ref edges in the window; at least 3 are needed")
    cycles = np.interp(edges[-1], t, phase) - np.interp(edges[0], t, phase)
    return float((cycles / (len(edges) - 1) - 1.0) * 1e6)


def duty_pct(t, p, n, t0=None, t1=None):
    """Duty cycle of the differential signal p - n, in percent.

    For each whole period within [t0, t1] (from one rising crossing of p - n through 0 to the
    next), the share of it before the falling crossing between them; the mean over those periods.
    """
    t, p, n = _waveform(t, p, n)
    v = p - n
    rise = window(crossings(t, v, 0.0, "rise"), t0, t1)
    fall = window(crossings(t, v, 0.0, "fall"), t0, t1)
    if len(rise) < 2:
        raise MeasureError(f"{len(rise)} rising crossings in the window; a whole period needs 2")
    shares = []
    for start, stop in zip(rise[:-1], rise[1:]):
        inside = fall[(fall > start) & (fall < stop)]
        if len(inside) != 1:
            raise MeasureError(f"{len(inside)} falling crossings in the period from {start:g} s")
        shares.append((inside[0] - start) / (stop - start))
    return float(100.0 * np.mean(shares))


def _g(x):
    """(sin x - x cos x) / x**3, with its series where x is small."""
    x = np.asarray(x, dtype=float)
    small = np.abs(x) < 1e-2
    safe = np.where(small, 1.0, x)
    exact = (np.sin(safe) - safe * np.cos(safe)) / safe**3
    x2 = x * x
    return np.where(small, 1.0 / 3.0 - x2 / 30.0 + x2 * x2 / 840.0, exact)


def ripple_amplitude(t, v, f, t0=None, t1=None, tol=1e-6):
    """Peak amplitude (volts) of the component of v at frequency f, over [t0, t1].

    The window must hold a whole number of periods of f (within tol periods) and lie within the
    record; None means the record's first or last time. v between samples is the straight line
    through them (as the simulator's output is read), the window's ends are interpolated, and
    the Fourier integral 2/T * |integral of v(t) exp(-j 2 pi f t) dt| is taken exactly over each
    straight piece, so uneven time steps need no resampling.
    """
    t, v = _waveform(t, v)
    if not f > 0:
        raise MeasureError(f"the frequency must be positive, not {f}")
    t0 = t[0] if t0 is None else t0
    t1 = t[-1] if t1 is None else t1
    if t0 < t[0] or t1 > t[-1] or not t1 > t0:
        raise MeasureError(f"window [{t0:g}, {t1:g}] s is empty or outside the record [{t[0]:g}, {t[-1]:g}] s")
    periods = (t1 - t0) * f
    if round(periods) < 1 or abs(periods - round(periods)) > tol:
        raise MeasureError(f"the window holds {periods:.6f} periods of {f:g} Hz, not a whole number")
    inner = (t > t0) & (t < t1)
    tw = np.concatenate(([t0], t[inner], [t1]))
    vw = np.concatenate(([np.interp(t0, t, v)], v[inner], [np.interp(t1, t, v)]))
    a, b = tw[:-1], tw[1:]
    h = b - a
    keep = h > 0
    a, h = a[keep], h[keep]
    v0, v1 = vw[:-1][keep], vw[1:][keep]
    w = 2.0 * np.pi * f
    mid = a + 0.5 * h
    c = 0.5 * h
    # Over [mid - c, mid + c]: v = vm + s (t - mid); the integral of (vm + s u) exp(-j w u) over
    # u in [-c, c] is vm 2c sin(w c)/(w c) - 2j s w c**3 g(w c), g(x) = (sin x - x cos x) / x**3.
    vm, s = 0.5 * (v0 + v1), (v1 - v0) / h
    piece = vm * 2.0 * c * np.sinc(w * c / np.pi) - 2j * s * w * c**3 * _g(w * c)
    integral = np.sum(np.exp(-1j * w * mid) * piece)
    return float(2.0 / (t1 - t0) * abs(integral))


def spur_dbc(amplitude, kvco, fref):
    """Sideband (dBc) from a control ripple of peak amplitude (V) at fref (Hz), gain kvco (Hz/V).

    Narrow-band FM: the modulation index is kvco * amplitude / fref, each sideband half of it.
    fref is the ripple's own frequency (the reference's, or half of it for fb's alternation).
    """
    if not (amplitude > 0 and kvco > 0 and fref > 0):
        raise MeasureError(f"amplitude, kvco and fref must be positive ({amplitude}, {kvco}, {fref})")
    return float(20.0 * np.log10(kvco * amplitude / (2.0 * fref)))


def reference_spurs(t, v, fref, kvco, t1=None, periods=None, least=8):
    """Sidebands at fref and fref/2 (dBc) from the control ripple v, and the figures behind them.

    The window ends at t1 (None: the record's end) and holds periods reference periods (None:
    as many as the record holds), rounded down to an even number so that it holds whole periods
    of fref/2 too; it must hold at least least of them. A steady drift of v (a pump whose net
    charge is not quite zero) is removed first: its slope comes from the means over the first
    and last two reference periods, which a ripple of period 2/fref leaves unchanged. Then the
    amplitudes at fref and fref/2 (ripple_amplitude), and each sideband as narrow-band FM at its
    own offset, 20 log10(kvco * A / (2 fm)).

    Returns a dict: spur_dbc (the larger), spur_fref_dbc, spur_half_dbc, ripple_fref, ripple_half
    (volts, peak), drift (volts per second) and window (t0, t1).
    """
    t, v = _waveform(t, v)
    if not (fref > 0 and kvco > 0):
        raise MeasureError(f"fref and kvco must be positive ({fref}, {kvco})")
    t1 = t[-1] if t1 is None else t1
    if t1 > t[-1]:
        raise MeasureError(f"the window ends at {t1:g} s, after the record ({t[-1]:g} s)")
    whole = int(np.floor((t1 - t[0]) * fref * (1 + 1e-12)))
    count = whole if periods is None else min(int(periods), whole)
    count -= count % 2
    if count < max(least, 4):
        raise MeasureError(f"{count} whole reference periods (an even count) fit before {t1:g} s; "
                           f"at least {max(least, 4)} are needed")
    period = 1.0 / fref
    t0 = max(t1 - count * period, t[0])
    ends = cycle_charges(t, v, [t0 + period, t1 - period], period) / (2.0 * period)
    drift = (ends[1] - ends[0]) / (t1 - t0 - 2.0 * period)
    flat = v - drift * (t - t0)
    ripple = ripple_amplitude(t, flat, fref, t0, t1)
    half = ripple_amplitude(t, flat, 0.5 * fref, t0, t1)
    at_fref = spur_dbc(ripple, kvco, fref)
    at_half = spur_dbc(half, kvco, 0.5 * fref)
    return {"spur_dbc": max(at_fref, at_half), "spur_fref_dbc": at_fref, "spur_half_dbc": at_half,
            "ripple_fref": ripple, "ripple_half": half, "drift": float(drift), "window": (t0, t1)}


# ---- PFD and pump: net charge against skew ----

def cycle_charges(t, i, centres, half):
    """Net charge (coulombs) of the current i over [c - half, c + half] for each centre c.

    i between samples is the straight line through them (as the simulator's output is read), and
    each window's ends are interpolated, so the integral is exact for that reading. Every window
    must lie within the record.
    """
    t, i = _waveform(t, i)
    centres = _finite("centres", centres)
    if not half > 0:
        raise MeasureError(f"the half window must be positive, not {half}")
    if len(centres) == 0:
        raise MeasureError("no window to integrate over")
    if centres.min() - half < t[0] or centres.max() + half > t[-1]:
        raise MeasureError(f"a window of +-{half:g} s about the centres {centres.min():g} to "
                           f"{centres.max():g} s reaches outside the record [{t[0]:g}, {t[-1]:g}] s")
    area = np.concatenate(([0.0], np.cumsum(0.5 * (i[1:] + i[:-1]) * np.diff(t))))

    def integral_to(x):
        k = np.clip(np.searchsorted(t, x, side="right") - 1, 0, len(t) - 2)
        h = t[k + 1] - t[k]
        s = np.where(h > 0, (x - t[k]) / np.where(h > 0, h, 1.0), 0.0)
        ix = i[k] + s * (i[k + 1] - i[k])
        return area[k] + 0.5 * (i[k] + ix) * (x - t[k])

    return integral_to(centres + half) - integral_to(centres - half)


def charge_zero(skew, charge, span):
    """The skew at which the net charge crosses zero, and the slope there (coulombs per second).

    skew and charge: one value a reference cycle (t_fb - t_ref, and the charge the pump put on
    the filter in that cycle). A straight line is fitted by least squares to the cycles whose skew
    lies within span of the crossing, found first between neighbouring skews and then refined
    once from the fitted line. The slope must be positive (a late fb edge charges the filter,
    which speeds the oscillator); at least three cycles must fall within span on the two sides of
    the crossing together, with one on each side.
    """
    skew = _finite("skews", skew)
    charge = _finite("charges", charge)
    if skew.shape != charge.shape:
        raise MeasureError("skews and charges differ in length")
    if not span > 0:
        raise MeasureError(f"the span must be positive, not {span}")
    order = np.argsort(skew)
    skew, charge = skew[order], charge[order]
    if not (np.any(charge < 0) and np.any(charge > 0)):
        raise MeasureError("the charge does not change sign over the skews given")
    change = np.nonzero((charge[:-1] < 0) & (charge[1:] >= 0))[0]
    if len(change) == 0:
        raise MeasureError("the charge falls as the skew grows: the pump's sign is reversed")
    k = change[len(change) // 2]
    guess = skew[k] - charge[k] * (skew[k + 1] - skew[k]) / (charge[k + 1] - charge[k])
    for _ in range(2):
        near = np.abs(skew - guess) <= span
        if np.count_nonzero(near) < 3 or not (np.any(skew[near] < guess) and np.any(skew[near] > guess)):
            raise MeasureError(f"{np.count_nonzero(near)} cycles within {span:g} s of the crossing at "
                               f"{guess:g} s; at least 3, on both sides, are needed")
        slope, intercept = np.polyfit(skew[near], charge[near], 1)
        if not slope > 0:
            raise MeasureError(f"the charge falls as the skew grows near {guess:g} s: the pump's sign is reversed")
        guess = -intercept / slope
    return float(guess), float(slope)



def charge_line(skew, charge):
    """The zero and slope (coulombs per second) of a straight line fitted by least squares to every
    cycle given, so that the same cycles enter the fit whatever the zero.

    The slope must be positive, and the zero must lie within the skews, with cycles on both sides.
    """
    skew = _finite("skews", skew)
    charge = _finite("charges", charge)
    if skew.shape != charge.shape:
        raise MeasureError("skews and charges differ in length")
    if len(np.unique(skew)) < 3:
        raise MeasureError(f"{len(np.unique(skew))} distinct skews, and a line through the zero needs 3")
    slope, intercept = np.polyfit(skew, charge, 1)
    if not slope > 0:
        raise MeasureError("the charge falls as the skew grows: the pump's sign is reversed")
    zero = -intercept / slope
    if not (np.any(skew < zero) and np.any(skew > zero)):
        raise MeasureError(f"the zero at {zero:g} s lies outside the skews {skew.min():g} to {skew.max():g} s")
    return float(zero), float(slope)

# ---- Fitting the loop model ----

def trap_corrected(f_sim, steps):
    """The oscillator frequency (Hz) that trapezoidal integration read as f_sim over the time steps.

    Trap turns a harmonic oscillator of angular frequency w by 2 atan(w h / 2) in a step h, less
    than w h, so a simulated oscillator runs slow by about (w h)^2 / 12. The w whose turns over the
    steps add up to 2 pi f_sim times their sum is found by Newton's method.
    """
    steps = _finite("steps", steps)
    if len(steps) == 0 or np.any(steps <= 0):
        raise MeasureError("the time steps must be positive, and at least one")
    if not f_sim > 0:
        raise MeasureError(f"the frequency must be positive, not {f_sim}")
    target = 2 * np.pi * f_sim * steps.sum()
    w = 2 * np.pi * f_sim
    for _ in range(50):
        turn = np.sum(2 * np.arctan(w * steps / 2))
        slope = np.sum(steps / (1 + (w * steps / 2) ** 2))
        change = (turn - target) / slope
        w -= change
        if abs(change) < 1e-15 * w:
            break
    if not np.isfinite(w) or np.max(w * steps) >= np.pi:
        raise MeasureError(f"steps up to {steps.max():g} s are too long for {f_sim:g} Hz")
    return float(w / (2 * np.pi))


def filter_from_impedance(f_mid, z_mid, f_high, z_high):
    """R, C1 and C2 of the loop filter (R in series with C1, C2 across both) from its impedance.

    z_high at a frequency where C1 is a short against R gives C2 first (less the R-C1 branch's
    small share, by two passes); z_mid, near the zero, then gives R and C1 from what is left
    once C2 is taken away: 1 / (Y - j w C2) = R + 1 / (j w C1).
    """
    w_mid, w_high = 2 * np.pi * f_mid, 2 * np.pi * f_high
    y_mid, y_high = 1 / complex(z_mid), 1 / complex(z_high)
    c2, branch = y_high.imag / w_high, 0.0
    for _ in range(3):
        c2 = (y_high.imag - branch) / w_high
        rest = 1 / (y_mid - 1j * w_mid * c2)
        if not rest.imag < 0:
            raise MeasureError(f"no series capacitance left at {f_mid:g} Hz once C2 ({c2:g} F) is taken away")
        r, c1 = rest.real, -1 / (w_mid * rest.imag)
        branch = (1 / (r + 1 / (1j * w_high * c1))).imag
    if not (r > 0 and c1 > 0 and c2 > 0):
        raise MeasureError(f"the impedance gives R {r:g}, C1 {c1:g}, C2 {c2:g}: not the filter's shape")
    return float(r), float(c1), float(c2)
