"""Cold start of the fitted model with the logic co-simulated."""
import json
import os
import re
import subprocess
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, HERE)
import measure  # noqa: E402
import relock  # noqa: E402
import simulate  # noqa: E402

FREFS = (245e6, 250e6, 255e6)
T_RESET = 50e-9
T_FIRST = 2e-9
T_STEP = 50e-12                 # longest step; the step marks of model/ip.sp set it near the edges
T_SAMPLE = 0.5e-9
T_AFTER = 0.5e-6                # kept after lock rises
T_LIMIT = 60e-6                 # no lock by then fails the run
BOUND = 10e-12
G_PRESET = 1e-3
RTL = ("logic_count.sv", "logic_sequencer.sv", "logic_shift.sv", "logic_standby.sv",
       "logic_watchdog.sv", "fumarole_logic.sv")


class ColdStartError(RuntimeError):
    """The logic did not compile, a run failed, or the cold start gave no figure."""


def compile_logic(rundir):
    sources = [os.path.join(HERE, "logic_cosim.sv")] + [os.path.join(ROOT, "rtl", name) for name in RTL]
    sources.append(os.path.join(ROOT, "tb", "sg13g2_lgcp_1.v"))
    done = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", "fumarole_logic_cosim",
                           "-o", os.path.join(rundir, "logic.vvp")] + sources,
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise ColdStartError(f"iverilog failed: {done.stdout.strip()[-400:]} {done.stderr.strip()[-400:]}")


def ngspice(rundir, name, text):
    """Writes name.sp in rundir and runs it; fails plainly. The run ends on its stop condition,
    whose pause is the one 'doAnalyses:' line allowed in the log."""
    path = os.path.join(rundir, name)
    with open(path + ".sp", "w") as stream:
        stream.write(text)
    with simulate.SLOTS, open(path + ".log", "w") as log:
        done = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=rundir, stdout=log, stderr=subprocess.STDOUT)
    log_text = open(path + ".log").read()
    failed = [line for line in log_text.splitlines() if re.match(r"\s*(Error|doAnalyses:)", line, re.I)
              and "pause requested" not in line]
    if done.returncode != 0 or failed:
        raise ColdStartError(f"{name}: ngspice failed (see {path}.log)")
    return log_text


def code_table(params):
    """Every code's frequency at the table's vctrl: the measured codes, and 1/f^2 (the bank's
    capacitance) straight between them."""
    measured = {int(code): f for code, f in params["code_hz"].items()}
    codes = np.array(sorted(measured))
    if codes[0] != 0 or codes[-1] != 15:
        raise ColdStartError(f"codes {codes.tolist()} measured: 0 and 15 are needed")
    inverse = np.array([measured[c] ** -2 for c in codes])
    return [float(np.interp(c, codes, inverse) ** -0.5) for c in range(16)]


def deck(params, fref):
    """The run's deck and the band whose curve it uses (the one fitted nearest 32 fref)."""
    ratio = params["ratio"]
    band = min(params["bands"], key=lambda b: abs(b["target_hz"] - ratio * fref))
    (v1, f1), (v2, f2), (v3, f3) = band["points"]
    scale = params["pump_scale"]
    treset = params["reset_width_s"] - relock.GATES * relock.T_GATE
    if not treset > 0:
        raise ColdStartError(f"the reset pulse ({params['reset_width_s']:g} s) is shorter than the model's gates")
    values = dict(fref=fref, tfirst=T_FIRST, trst=T_RESET, fnom=ratio * fref,
                  v1=v1, v2=v2, v3=v3, f1=f1, f2=f2, f3=f3, vtable=params["table_v"],
                  vpreset=params["vset_v"], vlo=params["vlo_v"], vhi=params["vhi_v"], gpreset=G_PRESET,
                  r=params["r_ohm"], c1=params["c1_f"], c2=params["c2_f"], leak=params["leak_a"],
                  iup=scale * band["iup_a"], idn=scale * band["idn_a"], vbottom=min(params["sweep_v"]),
                  vtop=max(params["sweep_v"]), vmargin=relock.PUMP_MARGIN, treset=treset, tgate=relock.T_GATE,
                  tafter=T_AFTER)
    values.update({f"fc{c}": f for c, f in enumerate(code_table(params))})
    name = f"coldstart_{fref / 1e6:.0f}"
    lines = [f"* fitted model with the logic: cold start at fref {fref / 1e6:.0f} MHz"]
    lines += [f".param {key}={value:.9g}" for key, value in values.items()]
    lines += [f".include {os.path.join(HERE, 'pfdcp.sp')}", f".include {os.path.join(HERE, 'ip.sp')}",
              ".options interp",
              ".control", "pre_osdi vco.osdi", "pre_osdi lpf.osdi", "set num_threads=1",
              "option method=trap reltol=1e-5",
              "save xph vctrl held lock_a pre_a run_a b0_a b1_a b2_a b3_a",
              "stop when v(held) > 1",
              f"tran {T_SAMPLE:g} {T_LIMIT:.6e} 0 {T_STEP:g} uic",
              "set wr_singlescale", "set wr_vecnames",
              f"wrdata {name}.txt xph vctrl lock_a pre_a run_a b0_a b1_a b2_a b3_a",
              ".endc", ".end"]
    return name, "\n".join(lines) + "\n", band


def edges_and_errors(wave, fref):
    """Reference edge times after the release and the phase error at each (s)."""
    t = wave["time"]
    k = np.arange(np.ceil((T_RESET - T_FIRST) * fref), np.floor((t[-1] - T_FIRST) * fref) + 1)
    t_ref = T_FIRST + k / fref
    xph = np.interp(t_ref, t, wave["xph"])
    cycles = fref * T_FIRST + xph
    wrapped = cycles - np.round(cycles)
    return t_ref, -wrapped / fref


def events(wave):
    """When preset last fell, when run rose and the band codes in the order the logic set them."""
    t = wave["time"]
    code = sum((wave[f"b{bit}_a"] > 0.5).astype(int) << bit for bit in range(4))
    changes = np.nonzero(np.diff(code))[0] + 1
    codes = [int(code[0])] + [int(code[i]) for i in changes]
    falls = np.nonzero((wave["pre_a"][:-1] > 0.5) & (wave["pre_a"][1:] <= 0.5))[0]
    rises = np.nonzero((wave["run_a"][:-1] <= 0.5) & (wave["run_a"][1:] > 0.5))[0]
    close = float(t[falls[-1] + 1]) if len(falls) else float("nan")
    release = float(t[rises[0] + 1]) if len(rises) else float("nan")
    return close, release, codes


def cold_start(params, rundir, fref):
    name, text, band = deck(params, fref)
    ngspice(rundir, name, text)
    wave = measure.read_wrdata(os.path.join(rundir, name + ".txt"))
    close, release, codes = events(wave)
    summary = (f"fref {fref / 1e6:.0f} MHz: codes {codes}, dividers released "
               f"{(release - T_RESET) * 1e6:.3f} us and loop closed {(close - T_RESET) * 1e6:.3f} us "
               f"after rst_n")
    if not wave["lock_a"][-1] > 0.5:
        raise ColdStartError(f"{name}: no lock within {T_LIMIT * 1e6:g} us ({summary}, "
                             f"vctrl {wave['vctrl'][-1]:.4f} V)")
    t_lock = float(wave["time"][np.argmax(wave["lock_a"] > 0.5)])
    if wave["time"][-1] < t_lock + T_AFTER - T_SAMPLE or not np.all(wave["lock_a"][wave["time"] > t_lock] > 0.5):
        raise ColdStartError(f"{name}: lock did not hold for {T_AFTER * 1e6:g} us after {t_lock * 1e6:.3f} us")
    t_ref, error = edges_and_errors(wave, fref)
    settled = measure.lock_time(t_ref, error, BOUND, T_RESET)
    tail = error[t_ref > settled]
    print(f"# {summary}, lock {(t_lock - T_RESET) * 1e6:.3f} us, |error| below "
          f"{BOUND * 1e12:g} ps from {(settled - T_RESET) * 1e6:.3f} us (largest after: "
          f"{np.max(np.abs(tail)) * 1e12:.2f} ps), vctrl {wave['vctrl'][-1]:.4f} V", file=sys.stderr)
    return {"fref_hz": fref, "coldstart_s": settled - T_RESET, "lock_s": t_lock - T_RESET,
            "close_s": close - T_RESET, "codes": codes, "band_curve": band["code"]}


def slowest_us(runs, key):
    """The largest of one time (s) over the cold starts, in us."""
    if not runs:
        raise ColdStartError("no cold start to take a time from")
    return max(run[key] for run in runs) * 1e6


def runs(params, rundir):
    """A call for the cold start (cold_start()) at each of FREFS. The models and the logic must be
    compiled first (relock.compile_models, compile_logic)."""
    return [lambda fref=fref: cold_start(params, rundir, fref) for fref in FREFS]


def main():
    rundir = os.path.abspath(sys.argv[1] if len(sys.argv) > 1 else ".")
    with open(os.path.join(rundir, "model.json")) as stream:
        params = json.load(stream)
    try:
        relock.compile_models(rundir)
        compile_logic(rundir)
        starts = simulate.concurrently(runs(params, rundir))
    except (ColdStartError, relock.ModelError, measure.MeasureError, ValueError, OSError) as error:
        print(f"coldstart.py: {error}", file=sys.stderr)
        return 1
    for run in starts:
        print(f"coldstart_{run['fref_hz'] / 1e6:.0f}mhz_us = {run['coldstart_s'] * 1e6:.4g}")
    print(f"coldstart_us = {slowest_us(starts, 'coldstart_s'):.4g}")
    print(f"coldstart_lock_us = {slowest_us(starts, 'lock_s'):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
