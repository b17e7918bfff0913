"""The fitted loop model against the settle deck's transistors, both given a 100 ps reference step."""
import json
import os
import resource
import sys
import time

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.dont_write_bytecode = True
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "model"))
import fit  # noqa: E402
import measure  # noqa: E402
import relock  # noqa: E402
import settle  # noqa: E402
import simulate  # noqa: E402
import vco  # noqa: E402

FREF, RATIO = settle.FREF, settle.RATIO
F_TARGET = vco.F_TARGET
DSTEP = 100e-12
T_AFTER = 2e-6
T_MEAN = 100e-9                 # the pre-step mean's span
EDGE = 10e-12                   # a ref edge crosses half its swing this long after it starts

# TRANSISTOR SIDE
T_PRE = 0.2e-6                  # start to step: the start's own settling, then the mean
# Half the settle deck's 25 ps step. At 25 ps the PFD and pump's charge against skew at ff is a
# staircase whose zero moves with where the steps fall, so the loop rests at a different skew after
# the step than before it (doc/notes/phase-step-ff.md).
T_MAX = 12.5e-12
# Where fb's first edge is put: the static offset less the fb driver's delay, as the settle runs
# showed them at each corner (doc/settle.md). A miss only adds to the settling before the step.
START_SKEW = {"ss": -117e-12, "tt": -90e-12, "ff": -65e-12}
WINDOW_LINE = "xvwin vdd 0 vdd vctrl vlo vhi lo hi vwin\n"

# MODEL SIDE
T_FIRST = 2e-9
T_PRE_MODEL = 0.2e-6
T_GRID = 10e-12                 # the model's output grid; half a ref edge, so ref stays straight


class StepError(RuntimeError):
    """A run or a figure of the phase_step bench failed."""


def cpu_minutes():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (used.ru_utime + used.ru_stime) / 60


def step_time(t_first, pre):
    """The step's time (a quarter period before a rising edge, where every wave is low) and the
    time of the first moved edge, for ref's rising edges at t_first + k / FREF."""
    k = int(round(pre * FREF))
    return t_first + (k + 0.75) / FREF, t_first + (k + 1) / FREF + DSTEP


def grid():
    return np.arange(int(round(T_AFTER * FREF))) / FREF


def response(t_ref, error, t_step):
    """(response on the grid, pre-step mean, peak-to-peak of the pre-step errors)."""
    edge = t_ref[np.searchsorted(t_ref, t_step)]
    shape, mean = measure.step_response(t_ref, error, edge, T_MEAN, grid())
    pre_pp = measure.phase_pp(t_ref, error, edge - T_MEAN, edge - 1e-12)
    return shape, mean, pre_pp


# ---- TRANSISTOR SIDE ----

def oscillator(corner, figures):
    """The settle deck's cubic f(vctrl) and its 8.0 GHz point, from the vco bench's short runs."""
    band, v8, cache = settle.choose_band(corner, stop=vco.TABLE_STOP, window=vco.TABLE_WINDOW)
    coef, vlock, kvco, residual = settle.fit_oscillator(band, v8, cache, stop=vco.TABLE_STOP,
                                                        window=vco.TABLE_WINDOW)
    figures.update(band=band, vlock_v=vlock, kvco_mhz_per_v=kvco / 1e6, fit_residual_khz=residual / 1e3)
    return coef, vlock


def without_window(text):
    """The settle deck without its window comparators, which nothing in the step reads (a fifth
    of the deck's devices), writing the step's own waves."""
    for line, kept in ((WINDOW_LINE, ""),
                       ("save ref fb vctrl ph lo hi vset i(vicp)", "save ref fb vctrl ph i(vicp)"),
                       ("wrdata settle_wave.txt ref fb vctrl ph lo hi vset icpm",
                        "wrdata transistor_wave.txt ref fb vctrl ph icpm")):
        if text.count(line) != 1:
            raise StepError(f"the settle deck holds {text.count(line)} lines '{line.strip()}', not one")
        text = text.replace(line, kept)
    return text


def transistor(header, netlist, rundir, vdd, corner, temp, coef, vlock, figures):
    # C1 and C2 at the lock voltage, fb's first edge where the loop rests.
    t_ref0 = 0.5 / FREF + EDGE
    ph0 = 1.0 - F_TARGET / RATIO * (t_ref0 + START_SKEW.get(corner, START_SKEW["tt"]))
    tstep, t_moved = step_time(t_ref0 - EDGE, T_PRE)
    stop = t_moved + T_AFTER + 0.6 / FREF
    text = settle.settle_deck(header, netlist, temp, coef, ph0, vlock, stop=stop, step=T_MAX,
                              tstep=tstep, dstep=DSTEP)
    text = text.replace("* settle bench:", "* phase_step bench, transistor side:", 1)
    text = without_window(text)
    simulate.ngspice(rundir, "transistor", text)
    vco.check_temp("transistor", open(os.path.join(rundir, "transistor.log")).read(), temp)

    wave = measure.read_wrdata(os.path.join(rundir, "transistor_wave.txt"))
    t = wave["time"]
    if t[-1] < stop * (1 - 1e-6):
        raise StepError(f"transistor: the run stopped at {t[-1]:g} s")
    if abs(wave["vctrl"][0] - vlock) > 2e-3:
        raise StepError(f"transistor: vctrl starts at {wave['vctrl'][0]:.4f} V, not at {vlock:.4f} V")
    icp_ref = wave["icpm"][0] * 1e6
    if not 5 < icp_ref < 50:
        raise StepError(f"transistor: icp_ref sinks {icp_ref:.2f} uA at the start: the bias has not started")

    # fb is read from ph, ahead of its driver, whose constant delay the pre-step mean takes away.
    ref_edges = measure.crossings(t, wave["ref"], vdd / 2)
    fb_edges = measure.count_edges(t, wave["ph"])
    t_ref, error = measure.pair_edges(ref_edges, fb_edges, span=(t[0], t[-1]))
    shape, mean, pre_pp = response(t_ref, error, tstep)

    # The same from fb at the PFD's input, to show what the driver and the time step add.
    t_pfd, error_pfd = measure.phase_error(t, wave["ref"], wave["fb"], vdd / 2)
    shape_pfd, mean_pfd, _ = response(t_pfd, error_pfd, tstep)
    figures.update(icp_ref_ua=icp_ref, transistor_offset_ps=mean_pfd * 1e12,
                   transistor_pre_pp_ps=pre_pp * 1e12,
                   fb_read_diff_ps=np.sqrt(np.mean((shape_pfd - shape) ** 2)) * 1e12)
    return shape


# ---- MODEL SIDE ----

def model_parameters(header, netlist, rundir, vdd):
    """The model bench's fit of the 8.0 GHz band, pump, filter and reset pulse at this corner
    (model/fit.py, made again here, since benches share no results), and the parameters that the
    step takes."""
    params = fit.middle_fit(rundir, header, netlist, vdd)
    band = params["bands"][0]
    if abs(band["target_hz"] - F_TARGET) > 1:
        raise StepError(f"the fit's middle band is for {band['target_hz']:g} Hz, not {F_TARGET:g} Hz")
    step = {"points": band["points"], "vstart_v": band["vlock_v"], "kvco_hz_per_v": band["kvco_hz_per_v"],
            "code": band["code"], "iup_a": band["iup_a"], "idn_a": band["idn_a"]}
    step.update({key: params[key] for key in ("pump_scale", "gain_ratio", "far_ratio", "offset_ps",
                                              "r_ohm", "c1_f", "c2_f", "reset_width_s")})
    return step, params


def model_deck(params):
    tstep, t_moved = step_time(T_FIRST, T_PRE_MODEL)
    stop = t_moved + T_AFTER + 0.6 / FREF
    start = tstep - T_MEAN - 2 / FREF
    treset = params["reset_width_s"] - relock.GATES * relock.T_GATE
    if not treset > 0:
        raise StepError(f"the reset pulse ({params['reset_width_s']:g} s) is shorter than the model's gates")
    (v1, f1), (v2, f2), (v3, f3) = params["points"]
    values = dict(fref=FREF, tfirst=T_FIRST, tstep=tstep, dstep=DSTEP, ten=T_FIRST - 1e-9,
                  vwake=params["vstart_v"], phase0=1 - FREF * T_FIRST, fnom=RATIO * FREF,
                  v1=v1, v2=v2, v3=v3, f1=f1, f2=f2, f3=f3, r=params["r_ohm"], c1=params["c1_f"],
                  c2=params["c2_f"], leak=0, iup=params["pump_scale"] * params["iup_a"],
                  idn=params["pump_scale"] * params["idn_a"], vbottom=float(fit.SWEEP.min()),
                  vtop=float(fit.SWEEP.max()), vmargin=relock.PUMP_MARGIN, treset=treset, tgate=relock.T_GATE)
    lines = [f"* phase_step bench, model side: {DSTEP * 1e12:g} ps reference step"]
    lines += [f".param {key}={value:.9g}" for key, value in values.items()]
    lines += [f".include {os.path.join(relock.HERE, 'pfdcp.sp')}",
              f".include {os.path.join(relock.HERE, 'loop.sp')}",
              ".control", "pre_osdi vco.osdi", "pre_osdi lpf.osdi", "set num_threads=1",
              "option method=trap reltol=1e-5 interp",
              "save ref fb vctrl",
              f"tran {T_GRID:g} {stop:.6e} {start:.6e} {relock.T_STEP:g} uic",
              "set wr_singlescale", "set wr_vecnames",
              "wrdata model_wave.txt ref fb vctrl",
              ".endc", ".end"]
    return "\n".join(lines) + "\n", tstep, stop


def model(params, rundir, figures):
    relock.compile_models(rundir)
    text, tstep, stop = model_deck(params)
    simulate.ngspice(rundir, "model", text)
    wave = measure.read_wrdata(os.path.join(rundir, "model_wave.txt"))
    if wave["time"][-1] < stop * (1 - 1e-6):
        raise StepError(f"model: the run stopped at {wave['time'][-1]:g} s")
    t_ref, error = measure.phase_error(wave["time"], wave["ref"], wave["fb"], 0.5)
    shape, mean, pre_pp = response(t_ref, error, tstep)
    figures.update(model_offset_ps=mean * 1e12, model_pre_pp_ps=pre_pp * 1e12)
    return shape


# ---- COMPARISON ----

def compare(shape_t, shape_m, figures):
    for side, shape in (("transistor", shape_t), ("model", shape_m)):
        fn, zeta, _ = measure.second_order_fit(grid(), shape)
        figures[f"{side}_fn_mhz"] = fn / 1e6
        figures[f"{side}_zeta"] = zeta
        first = np.sign(shape[0])
        figures[f"{side}_rms_ps"] = np.sqrt(np.mean(shape ** 2)) * 1e12
        figures[f"{side}_peak_ps"] = np.max(np.abs(shape)) * 1e12
        figures[f"{side}_overshoot_ps"] = max(0.0, np.max(-first * shape)) * 1e12
    figures["diff_pct"] = measure.rms_difference_pct(shape_m, shape_t)


def main():
    figures = {}
    clock = time.time()
    try:
        header, netlist, rundir, vdd = simulate.environment()
        corner = os.environ.get("SIGNOFF_CORNER", "tt")
        temp = float(os.environ.get("SIGNOFF_TEMP", "27"))
        coef, vlock = oscillator(corner, figures)
        minutes_o = cpu_minutes()
        params, whole = model_parameters(header, netlist, rundir, float(vdd))
        with open(os.path.join(rundir, "model.json"), "w") as stream:
            json.dump(whole, stream, indent=1)
        figures.update(model_kvco_mhz_per_v=params["kvco_hz_per_v"] / 1e6, model_vlock_v=params["vstart_v"],
                       model_icp_up_ua=params["iup_a"] * 1e6, model_icp_dn_ua=params["idn_a"] * 1e6,
                       model_gain_ua=params["pump_scale"] * 0.5 * (params["iup_a"] + params["idn_a"]) * 1e6,
                       model_code=params["code"], gain_ratio=params["gain_ratio"],
                       far_ratio=params["far_ratio"], r_kohm=params["r_ohm"] / 1e3,
                       c1_pf=params["c1_f"] * 1e12, c2_pf=params["c2_f"] * 1e12,
                       reset_ps=params["reset_width_s"] * 1e12)
        minutes_f = cpu_minutes()
        shape_m = model(params, rundir, figures)
        minutes_m = cpu_minutes()
        shape_t = transistor(header, netlist, rundir, vdd, corner, temp, coef, vlock, figures)
        compare(shape_t, shape_m, figures)
        np.savetxt(os.path.join(rundir, "responses.txt"),
                   np.column_stack((grid(), shape_t, shape_m)), header="tau transistor model")
        print(f"# cpu minutes: oscillator runs {minutes_o:.1f}, model fit {minutes_f - minutes_o:.1f}, "
              f"model run {minutes_m - minutes_f:.1f}, transistor deck {cpu_minutes() - minutes_m:.1f}; "
              f"wall {(time.time() - clock) / 60:.1f} min", file=sys.stderr)
    except (StepError, settle.SettleError, fit.FitError, relock.ModelError, simulate.BenchError,
            measure.MeasureError, RuntimeError, ValueError, OSError) as error:
        return simulate.report("phase_step.py", figures, error)
    return simulate.report("phase_step.py", figures)


if __name__ == "__main__":
    sys.exit(main())
