"""The fitted loop model's bandwidth, phase margin and standby relock."""
import json
import os
import subprocess
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "benches"))
sys.path.insert(0, HERE)
import loop_design  # noqa: E402
import measure  # noqa: E402
import simulate  # noqa: E402

T_FIRST = 2e-9                   # ref's first rising crossing after the release
T_WAKE = 0.5e-6                  # release and enable this long after wake (the wake target)
WINDOW = (3.0e-6, 3.5e-6)        # after wake
T_STEP = 0.5e-12
T_GATE = 5e-12
GATES = 4                        # and, or, the flop's reset and its output: the pulse's fixed part
PUMP_MARGIN = 0.25               # V beyond the fitted range over which the pump's current falls to zero
BOUND = 10e-12                   # phase error of the time to lock


# Whole runs are not saved, so three nodes keep what the figures need over the run: vctrl's highest
# and lowest values, and the last time (in us) at which the phase error was above the bound. The
# error is read from the oscillator's excess phase, which moves smoothly between the PFD's edges:
# it is the fb edge's distance from the ref edge that a ref edge at that moment would see.
DETECTORS = """berror error 0 v=-1e12*((v(xph)+{phase})-floor(v(xph)+{phase}+0.5))/{fref}
bhigh 0 vhigh i=1m*max(v(vctrl)-v(vhigh),0)
chigh vhigh 0 1p
blow 0 vlow i=1m*min(v(vctrl)-v(vlow),0)
clow vlow 0 1p
babove 0 tabove i=1m*(abs(v(error))>{bound:g} ? 1e6*time-v(tabove) : 0)
cabove tabove 0 1p
.ic v(vhigh)={{vwake}} v(vlow)={{vwake}} v(tabove)=0
"""


class ModelError(RuntimeError):
    """The model did not compile, run or give its figure."""


def linear(params):
    """(f_target, unity gain, phase margin, bandwidth) for each band."""
    rows = []
    for band in params["bands"]:
        fu, pm, bw, _, _ = loop_design.figures(band["gain_a"], params["r_ohm"], params["c1_f"],
                                               params["c2_f"], band["kvco_hz_per_v"], params["ratio"])
        rows.append((band["target_hz"], fu, pm, bw))
    return rows


def droop(params):
    """Change of the held vctrl over the standby (V, signed)."""
    return loop_design.droop(params["leak_a"], params["hold_s"], params["c1_f"], params["c2_f"])


def compile_models(rundir):
    for name in ("vco", "lpf"):
        done = subprocess.run(["openvaf", os.path.join(HERE, name + ".va"), "-o",
                               os.path.join(rundir, name + ".osdi")], capture_output=True, text=True)
        if done.returncode != 0:
            raise ModelError(f"openvaf {name}.va failed: {done.stderr.strip()[-400:]}")


def deck(params, name, skew):
    band = params["bands"][1]
    fref, ratio = params["fref_hz"], params["ratio"]
    fnom = ratio * fref
    vwake = band["vlock_v"] + droop(params)
    # fb's first rising edge at T_FIRST + skew, counting the excess phase gathered until then.
    excess = (loop_design.band_frequency(band["points"], vwake) - fnom) / ratio * (T_FIRST + skew)
    phase0 = 1 - fref * (T_FIRST + skew) - excess
    scale = params["pump_scale"]
    treset = params["reset_width_s"] - GATES * T_GATE
    if not treset > 0:
        raise ModelError(f"the reset pulse ({params['reset_width_s']:g} s) is shorter than the model's gates")
    (v1, f1), (v2, f2), (v3, f3) = band["points"]
    values = dict(fref=fref, tfirst=T_FIRST, tstep=1, dstep=0, ten=T_FIRST - 1e-9, vwake=vwake, phase0=phase0,
                  fnom=fnom, v1=v1, v2=v2, v3=v3, f1=f1, f2=f2, f3=f3, r=params["r_ohm"],
                  c1=params["c1_f"], c2=params["c2_f"], leak=params["leak_a"],
                  iup=scale * band["iup_a"], idn=scale * band["idn_a"], vbottom=min(params["sweep_v"]),
                  vtop=max(params["sweep_v"]), vmargin=PUMP_MARGIN, treset=treset, tgate=T_GATE)
    stop = T_FIRST + WINDOW[1] - T_WAKE + 1e-9
    start = T_FIRST + WINDOW[0] - T_WAKE - 10e-9
    late = T_FIRST + WINDOW[1] - T_WAKE - 0.2e-6
    lines = [f"* fitted loop model: relock after {params['hold_s'] * 1e3:g} ms of standby, "
             f"fb's first edge {skew * 1e12:+.0f} ps"]
    lines += [f".param {key}={value:.9g}" for key, value in values.items()]
    lines += [f".include {os.path.join(HERE, 'pfdcp.sp')}", f".include {os.path.join(HERE, 'loop.sp')}"]
    lines += DETECTORS.format(bound=BOUND * 1e12, fref=fref, phase=phase0 + fref * T_FIRST).splitlines()
    lines += [".control", "pre_osdi vco.osdi", "pre_osdi lpf.osdi", "set num_threads=1",
              "option method=trap reltol=1e-5",
              "save ref fb xph vctrl xpfdcp.upa xpfdcp.dna vhigh vlow tabove",
              f"tran {T_STEP:g} {stop:.6e} {start:.6e} {T_STEP:g} uic",
              f"meas tran wup trig v(xpfdcp.upa) val=0.5 rise=1 td={late:.6e} "
              f"targ v(xpfdcp.upa) val=0.5 fall=1 td={late:.6e}",
              f"meas tran vend avg v(vctrl) from={late:.6e} to={stop:.6e}",
              f"meas tran vhigh find v(vhigh) at={stop:.6e}",
              f"meas tran vlow find v(vlow) at={stop:.6e}",
              f"meas tran tabove find v(tabove) at={stop:.6e}",
              "set wr_singlescale", "set wr_vecnames",
              f"wrdata {name}.txt ref fb xph",
              ".endc", ".end"]
    return "\n".join(lines) + "\n", values


def value(text, name, where):
    found = [line.split("=")[1].split()[0] for line in text.splitlines()
             if line.split("=")[0].strip() == name]
    if not found:
        raise ModelError(f"{where}: no {name} in the log")
    return float(found[-1])


def relock(params, rundir, skew, name):
    """Largest |phase error| (s) in the window after wake, the locked vctrl, and the run's wake
    figures: the time after wake from which |phase error| stays within BOUND, vctrl's extremes."""
    text, _ = deck(params, name, skew)
    path = os.path.join(rundir, name)
    try:
        log_text = simulate.ngspice(rundir, name, text)
    except simulate.BenchError as error:
        raise ModelError(str(error)) from None

    # The PFD's pulse and the locked voltage must be the fitted ones.
    width = value(log_text, "wup", name)
    if abs(width - params["reset_width_s"]) > 2e-12:
        raise ModelError(f"{name}: the model's pulse is {width * 1e12:.1f} ps, the fit's "
                         f"{params['reset_width_s'] * 1e12:.1f} ps")
    band = params["bands"][1]
    vend = value(log_text, "vend", name)
    if abs(vend - band["vlock_v"]) > 2e-3:
        raise ModelError(f"{name}: vctrl ends at {vend:.4f} V, the lock voltage is {band['vlock_v']:.4f} V")

    wave = measure.read_wrdata(path + ".txt")
    t_ref, error = measure.phase_error(wave["time"], wave["ref"], wave["fb"], 0.5)
    t0 = T_FIRST - T_WAKE
    inside = (t_ref >= t0 + WINDOW[0]) & (t_ref <= t0 + WINDOW[1])
    expected = int((WINDOW[1] - WINDOW[0]) * params["fref_hz"])
    if np.count_nonzero(inside) < expected - 1:
        raise ModelError(f"{name}: {np.count_nonzero(inside)} ref edges in the window, not {expected}")
    if np.any(np.isnan(error[inside])):
        raise ModelError(f"{name}: a ref edge in the window has no fb edge within half a period")

    # The detectors' last time above the bound must lie before the window, where the error is read.
    above = value(log_text, "tabove", name) * 1e-6
    if above > t0 + WINDOW[0]:
        raise ModelError(f"{name}: |phase error| is above {BOUND * 1e12:g} ps at {(above - t0) * 1e6:.3f} us after wake")
    wake = {"lock_s": max(above, T_FIRST) - t0, "vhigh_v": value(log_text, "vhigh", name),
            "vlow_v": value(log_text, "vlow", name)}
    return float(np.max(np.abs(error[inside]))), vend, wake


def cases(params):
    """fb's first edge against the nearest ref edge: the chain's own restart at the corner (the
    oscillator at phase 0 when the reset falls), and that less or plus one oscillator period,
    whichever lies further out. Any other phase of the oscillator at the release gives a skew
    between the two."""
    own = params["wake_skew_s"]
    period = 1 / (params["ratio"] * params["fref_hz"])
    return (("own", own), ("worst", own + np.copysign(period, own)))


def runs(params, rundir):
    """A call for each case's relock run (relock()), in the order of cases()."""
    return [lambda label=label, skew=skew: relock(params, rundir, skew, f"relock_{label}")
            for label, skew in cases(params)]


def figures(params, results):
    """The linear figures, the droop, and the relock of each case from results, the values of the
    calls of runs() in their order."""
    out = {"linear": linear(params), "droop_v": droop(params), "relock": [], "wake": []}
    for (label, skew), (worst, vend, wake) in zip(cases(params), results):
        out["relock"].append((skew, worst, vend))
        out["wake"].append(wake)
        print(f"# relock, fb's first edge {skew * 1e12:+.1f} ps ({label}): {worst * 1e12:.3f} ps, "
              f"vctrl {vend:.4f} V; within {BOUND * 1e12:g} ps from {wake['lock_s'] * 1e6:.3f} us after "
              f"wake; vctrl {wake['vlow_v']:.4f} to {wake['vhigh_v']:.4f} V", file=sys.stderr)
    return out


def wake_figures(params, out):
    """Time to BOUND after wake, vctrl's extremes, and their least margin to vwin's window (the
    bias cell's vlo and vhi at the corner), each the worst of the cases."""
    high = max(wake["vhigh_v"] for wake in out["wake"])
    low = min(wake["vlow_v"] for wake in out["wake"])
    return [("relock_lock_us", max(wake["lock_s"] for wake in out["wake"]) * 1e6),
            ("relock_vctrl_max_v", high), ("relock_vctrl_min_v", low),
            ("relock_window_mv", min(params["vhi_v"] - high, low - params["vlo_v"]) * 1e3)]


def main():
    rundir = os.path.abspath(sys.argv[1] if len(sys.argv) > 1 else ".")
    with open(os.path.join(rundir, "model.json")) as stream:
        params = json.load(stream)
    try:
        compile_models(rundir)
        out = figures(params, simulate.concurrently(runs(params, rundir)))
    except (ModelError, measure.MeasureError, ValueError, OSError) as error:
        print(f"relock.py: {error}", file=sys.stderr)
        return 1
    for target, _, pm, bw in out["linear"]:
        print(f"# {target / 1e9:.2f} GHz: bw {bw / 1e6:.3f} MHz, pm {pm:.2f} deg")
    print(f"relock_err_ps = {max(w for _, w, _ in out['relock']) * 1e12:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
