"""Fits the loop model at one corner and runs it."""
import json
import os
import re
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "benches"))
sys.path.insert(0, HERE)
import coldstart  # noqa: E402
import divider  # noqa: E402
import loop_design  # noqa: E402
import measure  # noqa: E402
import pfdcp  # noqa: E402
import relock  # noqa: E402
import simulate  # noqa: E402
import vco  # noqa: E402
import wake  # noqa: E402

TARGETS = (7.84e9, 8.0e9, 8.16e9)
VSET = 0.6
KVCO_GUESS = 200e6                  # Hz/V, to place the first points of a band
VCO_STOP = 8e-9
SPAN = 0.05                         # V either side of the lock voltage
CODE_START = 8
SWEEP = np.round(np.arange(0.25, 0.951, 0.05), 3)
HOLD = 1e-3                         # s of standby
T_LEAK = 125.0
FREF = 250e6
RATIO = 32

# Every pump port the sub-benches drive; a port missing here stops the fit.
CP_DEFAULT = {"vdd": "vdd", "gnd": "0", "up": "up", "upb": "upb", "dn": "dn", "dnb": "dnb",
              "en": "en", "preset": "0", "vset": "vset", "icp_ref": "icp_ref",
              "iamp_ref": "iamp_ref", "trim0": "0", "trim1": "0", "trim2": "vdd", "vctrl": "vctrl"}


class FitError(RuntimeError):
    """A run failed or gave no figure."""


def cp_ports(netlist):
    found = re.search(r"^\s*\.subckt\s+cp\s+([^\n]*)", vco.netlist_text(netlist), re.M | re.I)
    if not found:
        raise FitError(f"{netlist} holds no .subckt cp")
    return [p for p in found.group(1).split() if "=" not in p]


def cp_line(netlist, **nets):
    """The pump's instance, its nets taken by port name."""
    wiring = dict(CP_DEFAULT, **nets)
    ports = cp_ports(netlist)
    missing = [p for p in ports if p not in wiring]
    if missing:
        raise FitError(f"the pump's ports {missing} have no net in the fit's benches")
    return "xcp " + " ".join(wiring[p] for p in ports) + " cp"


def iamp_lines(netlist, sink=None):
    """iamp_ref: fed by an ideal sink, or by the bias cell (sink None), or tied to vdd when the
    pump has no such port."""
    if "iamp_ref" not in cp_ports(netlist):
        return "viamp iamp_ref vdd 0\n"
    return f"iamp iamp_ref 0 {sink:.6e}\n" if sink is not None else ""


def run(rundir, name, text):
    try:
        return simulate.ngspice(rundir, name, text)
    except simulate.BenchError as error:
        raise FitError(str(error)) from None


# ---- OSCILLATOR ----

def vco_point(cache, code, vctrl):
    key = (code, round(vctrl, 4))
    if key not in cache:
        steps = []
        name = f"vco_c{code:02d}_v{int(round(vctrl * 1000)):04d}"
        f_sim = vco.run(name, code, vctrl, stop=VCO_STOP, steps=steps)[0]
        cache[key] = measure.trap_corrected(f_sim, steps)
        print(f"# {name}: {f_sim / 1e9:.5f} GHz simulated, {cache[key] / 1e9:.5f} corrected",
              file=sys.stderr)
    return cache[key]


def band_for(cache, target):
    """The code whose frequency at vset is nearest target (the band search's choice)."""
    code = CODE_START
    for _ in range(16):
        f = vco_point(cache, code, VSET)
        step = 1 if f > target else -1          # a higher code is lower in frequency
        other = code + step
        if not 0 <= other <= 15:
            return code
        g = vco_point(cache, other, VSET)
        if (f - target) * (g - target) <= 0:
            return code if abs(f - target) <= abs(g - target) else other
        # Jump by the codes that the step between these two says lie ahead.
        ahead = int(round(abs(g - target) / abs(f - g)))
        code = min(max(other + step * max(ahead, 1), 0), 15)
    raise FitError(f"no band brackets {target / 1e9:.3f} GHz at vset")


def lock_voltage(points, target):
    """vctrl at which the band's quadratic gives target, by Newton's method from vset."""
    v = VSET
    for _ in range(30):
        slope = loop_design.band_gain(points, v)
        if not slope > 0:
            raise FitError(f"the band's gain is {slope:g} Hz/V at {v:.3f} V")
        v -= (loop_design.band_frequency(points, v) - target) / slope
    if not 0.25 <= v <= 0.95 or abs(loop_design.band_frequency(points, v) - target) > 1e3:
        raise FitError(f"{target / 1e9:.3f} GHz lies at {v:.3f} V, outside 0.25-0.95 V")
    return v


def band_points(cache, code, volts, together):
    """(vctrl, frequency) of the band at each of volts, run one after another or, together, at once."""
    if not together:
        return [(v, vco_point(cache, code, v)) for v in volts]
    return list(zip(volts, simulate.concurrently([lambda v=v: vco_point(cache, code, v) for v in volts])))


def oscillator(cache, targets=TARGETS, together=False):
    """Each target's band. together runs the points of a band at once: a caller that does so runs
    no other oscillator point meanwhile, since two runs of one point would share its files."""
    bands = []
    for target in targets:
        code = band_for(cache, target)
        f0 = vco_point(cache, code, VSET)
        guess = min(max(VSET + (target - f0) / KVCO_GUESS, 0.25 + SPAN), 0.95 - SPAN)
        volts = (guess - SPAN, guess + SPAN)
        points = sorted([(VSET, f0)] + band_points(cache, code, volts, together))
        if abs(points[0][0] - points[1][0]) < 0.02 or abs(points[1][0] - points[2][0]) < 0.02:
            points = sorted(band_points(cache, code, (guess - SPAN, guess, guess + SPAN), together))
        vlock = lock_voltage(points, target)
        kvco = loop_design.band_gain(points, vlock)
        bands.append({"target_hz": target, "code": code, "points": points, "vlock_v": vlock,
                      "kvco_hz_per_v": kvco})
        print(f"# {target / 1e9:.2f} GHz: code {code}, lock {vlock:.4f} V, Kvco {kvco / 1e6:.1f} MHz/V",
              file=sys.stderr)
    return bands


# ---- PUMP AND FILTER ----

def bias_line(enable):
    return f"xbias vdd vcc 0 {enable} vbn_cml icp_ref iamp_ref vset vlo vhi vbn_div vbn_div6 itap bias\n"


def dc_sweep(rundir, name, header, netlist, body, columns, temp=None):
    """One .dc sweep of vhold over SWEEP per list of source settings; returns i(vhold) for each."""
    passes = []
    for k, settings in enumerate(columns):
        alters = "".join(f"alter {source} dc={value}\n" for source, value in settings.items())
        passes.append(f"{alters}dc vhold {SWEEP[0]} {SWEEP[-1]} 0.05\n"
                      f"wrdata {name}_{k}.txt i(vhold)\n")
    temp_line = f".temp {temp:g}\n" if temp is not None else ""
    text = (f"* model fit: {name}\n.include {header}\n{temp_line}.include {netlist}\n{body}"
            ".control\nset wr_singlescale\nset wr_vecnames\n" + "".join(passes) + ".endc\n.end\n")
    log_text = run(rundir, name, text)
    if temp is not None:
        vco.check_temp(name, log_text, temp)
    out = []
    for k in range(len(columns)):
        data = measure.read_wrdata(os.path.join(rundir, f"{name}_{k}.txt"))
        sweep = data[next(iter(data))]
        if len(sweep) != len(SWEEP) or np.max(np.abs(sweep - SWEEP)) > 1e-6:
            raise FitError(f"{name}: the sweep holds {len(sweep)} points, not {len(SWEEP)}")
        if not np.all(np.isfinite(data["i(vhold)"])):
            raise FitError(f"{name}: the sweep's current is not finite")
        out.append(data["i(vhold)"])
    return out


def pump_currents(rundir, header, netlist):
    body = ("vcc vcc 0 {vcc}\nvdd vdd 0 {vdd}\n" + bias_line("vdd") + iamp_lines(netlist)
            + cp_line(netlist, en="vdd") + "\n"
            "vup up 0 0\nvupb upb 0 {vdd}\nvdn dn 0 0\nvdnb dnb 0 {vdd}\nvhold vctrl 0 0.6\n")
    vdd = os.environ["SIGNOFF_VDD"]
    up, down = dc_sweep(rundir, "icp_dc", header, netlist, body,
                        [{"vup": vdd, "vupb": 0}, {"vup": 0, "vupb": vdd, "vdn": vdd, "vdnb": 0}])
    iup, idn = up, -down
    if not (np.all(iup > 20e-6) and np.all(idn > 20e-6)):
        raise FitError(f"icp_dc: up {iup.min() * 1e6:.1f} uA, down {idn.min() * 1e6:.1f} uA at least: no pump")
    return iup, idn


def hold_leakage(rundir, header, netlist):
    """Largest leakage into vctrl (signed, A) over the sweep with the bias on and off, at 125 C."""
    body = ("vcc vcc 0 {vcc}\nvdd vdd 0 {vdd}\nvben ben 0 {vdd}\n" + bias_line("ben")
            + iamp_lines(netlist) + cp_line(netlist, en="0", up="0", upb="vdd", dn="0", dnb="vdd") + "\n"
            "xwin vdd 0 0 vctrl vlo vhi lo hi vwin\nxlpf vctrl 0 lpf\nvhold vctrl 0 0.6\n")
    on, off = dc_sweep(rundir, "leak", header, netlist, body, [{"vben": os.environ["SIGNOFF_VDD"]},
                                                                {"vben": 0}], temp=T_LEAK)
    return largest_leak(on, off)


def largest_leak(on, off):
    """(the leakage of largest magnitude with its sign, the largest magnitude with the bias on, and with it off)."""
    both = np.concatenate((on, off))
    return float(both[np.argmax(np.abs(both))]), float(np.max(np.abs(on))), float(np.max(np.abs(off)))


def filter_values(rundir, header, netlist):
    body = ("xlpf vctrl 0 lpf\niac 0 vctrl dc 0 ac 1\nrbias vctrl vb 1e9\nvb vb 0 0.6\n")
    lines = []
    for k, f in enumerate((0.4e6, 100e6)):
        lines.append(f"ac lin 1 {f:g} {f:g}\nlet zr{k} = real(v(vctrl))\nlet zi{k} = imag(v(vctrl))\n"
                     f'echo "zr{k} = $&zr{k}"\necho "zi{k} = $&zi{k}"\n')
    text = (f"* model fit: the filter's impedance\n.include {header}\n.include {netlist}\n{body}"
            ".control\n" + "".join(lines) + ".endc\n.end\n")
    log_text = run(rundir, "lpf_ac", text)
    z = [complex(simulate.value(log_text, f"zr{k}", "lpf_ac"), simulate.value(log_text, f"zi{k}", "lpf_ac"))
         for k in range(2)]
    try:
        return measure.filter_from_impedance(0.4e6, z[0], 100e6, z[1])
    except measure.MeasureError as error:
        raise FitError(f"lpf_ac: {error}") from None


def reset_width(rundir, header, netlist, vhold):
    """Width (s) of up's and dn's pulses with ref and fb together, the pump as load."""
    icp, iamp = pfdcp.bias_point(rundir, header, netlist, "reset_bias")
    text = f"""* model fit: the PFD's reset pulse, ref and fb together
.include {header}
.include {netlist}
vdd vdd 0 {{vdd}}
iref icp_ref 0 {icp:.6e}
{iamp_lines(netlist, iamp)}vref ref 0 pulse(0 {{vdd}} 1n 20p 20p 1.98n 4n)
vfb fb 0 pulse(0 {{vdd}} 1n 20p 20p 1.98n 4n)
xpfd vdd 0 ref fb vdd up upb dn dnb pfd
{cp_line(netlist, en="vdd")}
vset vset 0 0.6
vhold vctrl 0 {vhold:.5f}
.control
tran 2.5p 10n 0 5p
let half = {os.environ["SIGNOFF_VDD"]}/2
meas tran wup trig v(up) val=$&half rise=2 targ v(up) val=$&half fall=2
meas tran wdn trig v(dn) val=$&half rise=2 targ v(dn) val=$&half fall=2
.endc
.end
"""
    log_text = run(rundir, "reset", text)
    widths = [simulate.value(log_text, name, "reset") for name in ("wup", "wdn")]
    if not all(20e-12 < w < 500e-12 for w in widths):
        raise FitError(f"reset: pulse widths {widths} s")
    return float(np.mean(widths))


# ---- FIT ----

def levels(rundir, header, netlist):
    """vset, vlo and vhi of the bias cell, on."""
    text = (f"* model fit: the bias cell's levels\n.include {header}\n.include {netlist}\n"
            "vcc vcc 0 {vcc}\nvdd vdd 0 {vdd}\n" + bias_line("vdd")
            + "vicp icp_ref 0 {vdd}\nviamp iamp_ref 0 {vdd}\n.control\nop\n"
            + "".join(f'let level_{net} = v({net})\necho "{net} = $&level_{net}"\n'
                      for net in ("vset", "vlo", "vhi"))
            + ".endc\n.end\n")
    log_text = run(rundir, "levels", text)
    found = [simulate.value(log_text, net, "levels") for net in ("vset", "vlo", "vhi")]
    if not 0 < found[1] < found[0] < found[2] < float(os.environ["SIGNOFF_VDD"]):
        raise FitError(f"levels: vset {found[0]:.4f}, vlo {found[1]:.4f}, vhi {found[2]:.4f} V")
    return found


def pump_gains(bands, sweep, iup, idn, scale):
    """Each band's pump gain (A): the DC up and down currents at its lock voltage times scale, the
    charge slope near zero error over the DC current that the pfdcp runs measure at 8.0 GHz."""
    for band in bands:
        band["iup_a"] = float(np.interp(band["vlock_v"], sweep, iup))
        band["idn_a"] = float(np.interp(band["vlock_v"], sweep, idn))
        band["gain_a"] = scale * 0.5 * (band["iup_a"] + band["idn_a"])


def chain_restart(rundir, header, netlist, vdd):
    """fb's first edge after the chain's release through retime at 8.0 GHz, the oscillator at phase
    0: (skew from the nearest ref edge, latency from the release edge) in s."""
    try:
        bias = divider.bias_point(rundir, header, netlist)
        skew, latency = wake.run(rundir, header, netlist, bias, vdd, TARGETS[1] / 1e9, 0.0)
    except (simulate.BenchError, measure.MeasureError) as error:
        raise FitError(f"wake: {error}") from None
    print(f"# chain restart: fb's first edge {latency * 1e9:.4f} ns after the release edge, "
          f"{skew * 1e12:+.1f} ps from the nearest", file=sys.stderr)
    return skew, latency


def pump_at(rundir, header, netlist, vdd, vlock):
    """benches/pfdcp.py's figures with vctrl held at vlock."""
    # The offset decks run with gmin 1e-15: at the default the operating point of cml2cmos
    # failed at ss, 125 C (doc/notes/model-pfdcp-gmin.md).
    pfdcp_header = os.path.join(rundir, "pfdcp_header.spice")
    with open(pfdcp_header, "w") as stream:
        stream.write(f".include {header}\n.option gmin=1e-15\n")
    try:
        return pfdcp.measure_pump(rundir, pfdcp_header, netlist, vlock, vdd)
    except (simulate.BenchError, measure.MeasureError) as error:
        raise FitError(f"pfdcp: {error}") from None


def loop_figures(bands, currents, lpf, width, pump):
    """loop_parts' figures from its runs' results; sets each band's pump gain."""
    iup, idn = currents
    r, c1, c2 = lpf
    pump_gains(bands, SWEEP, iup, idn, pump["gain_ratio"])
    return {
        "r_ohm": r, "c1_f": c1, "c2_f": c2,
        "reset_width_s": width, "offset_ps": pump["offset_ps"], "gain_ratio": pump["gain_ratio"],
        "far_ratio": pump["far_ratio"], "slope_a": pump["slope_ua"] * 1e-6,
        "icp_far_a": pump["icp_far_ua"] * 1e-6, "icp_dc_a": pump["icp_dc_ua"] * 1e-6,
        "pump_scale": pump["gain_ratio"],
        "sweep_v": SWEEP.tolist(), "iup_a": iup.tolist(), "idn_a": idn.tolist(),
    }


def loop_parts(rundir, header, netlist, vdd, bands):
    """The pump's DC currents, the filter, the PFD's reset pulse and the pump's gain near zero
    error, each at the 8.0 GHz band's lock voltage; sets each band's pump gain."""
    vlock = next(band for band in bands if band["target_hz"] == TARGETS[1])["vlock_v"]
    currents = pump_currents(rundir, header, netlist)
    lpf = filter_values(rundir, header, netlist)
    width = reset_width(rundir, header, netlist, vlock)
    return loop_figures(bands, currents, lpf, width, pump_at(rundir, header, netlist, vdd, vlock))


def fit(rundir, header, netlist, vdd):
    """Every run of the fit, up to simulate.WORKERS at once. The pump's runs are the longest chain
    and need the 8.0 GHz band's lock voltage, so that band runs first, beside the runs that need
    no band. The other bands fill the slots beside the pump's runs."""
    cache = {}

    # 8.0 GHZ BAND AND BANDLESS RUNS
    def bandless():
        return (levels(rundir, header, netlist), hold_leakage(rundir, header, netlist),
                pump_currents(rundir, header, netlist), filter_values(rundir, header, netlist))

    middle, (found, leaks, currents, lpf), restart = simulate.concurrently([
        lambda: oscillator(cache, TARGETS[1:2], together=True)[0], bandless,
        lambda: chain_restart(rundir, header, netlist, vdd)])

    # PUMP AND OTHER BANDS
    def other_bands():
        low = oscillator(cache, TARGETS[:1])[0]
        high = oscillator(cache, TARGETS[2:])[0]
        # The cold start's band search can visit any code: the ends complete the table at vset.
        for code in (0, 15):
            vco_point(cache, code, VSET)
        return low, high

    pump, width, (low, high) = simulate.concurrently([
        lambda: pump_at(rundir, header, netlist, vdd, middle["vlock_v"]),
        lambda: reset_width(rundir, header, netlist, middle["vlock_v"]), other_bands])
    bands = [low, middle, high]
    parts = loop_figures(bands, currents, lpf, width, pump)
    code_hz = {code: f for (code, v), f in sorted(cache.items()) if v == round(VSET, 4)}
    vset, vlo, vhi = found
    leak, leak_on, leak_off = leaks
    skew, latency = restart
    return {
        "corner": os.environ.get("SIGNOFF_CORNER", ""), "fref_hz": FREF, "ratio": RATIO,
        "bands": bands, **parts,
        "leak_a": leak, "leak_bias_on_a": leak_on, "leak_bias_off_a": leak_off, "hold_s": HOLD,
        "table_v": VSET, "code_hz": code_hz, "vset_v": vset, "vlo_v": vlo, "vhi_v": vhi,
        "wake_skew_s": skew, "wake_latency_s": latency,
    }


def middle_fit(rundir, header, netlist, vdd):
    """The fit's 8.0 GHz band with the pump, filter and reset pulse, as fit() makes them, and
    nothing else."""
    bands = oscillator({}, targets=TARGETS[1:2])
    return {"corner": os.environ.get("SIGNOFF_CORNER", ""), "fref_hz": FREF, "ratio": RATIO,
            "bands": bands, **loop_parts(rundir, header, netlist, vdd, bands)}


def worst_relock(relocks):
    """The largest phase error (s) of the relock runs, each (skew, worst error, vctrl at the end)."""
    return max(worst for _, worst, _ in relocks)


def slowest_start(starts):
    """The longest cold start (s) of the runs, each a dict with coldstart_s."""
    return max(run["coldstart_s"] for run in starts)


def report(params, out):
    """The bench's figures, in print order: bw_mhz and pm_deg for each band, then the rest."""
    figures = []
    for band, (target, fu, pm, bw) in zip(params["bands"], out["linear"]):
        figures += [("bw_mhz", bw / 1e6), ("pm_deg", pm)]
        print(f"# {target / 1e9:.2f} GHz: code {band['code']}, lock {band['vlock_v']:.4f} V, "
              f"Kvco {band['kvco_hz_per_v'] / 1e6:.1f} MHz/V, gain {band['gain_a'] * 1e6:.1f} uA, "
              f"unity gain {fu / 1e6:.3f} MHz", file=sys.stderr)
    return figures + [
        ("droop_mv", abs(out["droop_v"]) * 1e3),
        ("relock_err_ps", worst_relock(out["relock"]) * 1e12),
        ("leak_na", params["leak_a"] * 1e9),
        ("gain_ratio", params["gain_ratio"]),
        ("far_ratio", params["far_ratio"]),
        ("offset_ps", params["offset_ps"]),
        ("reset_ps", params["reset_width_s"] * 1e12),
        ("r_kohm", params["r_ohm"] / 1e3),
        ("c1_pf", params["c1_f"] * 1e12),
        ("c2_pf", params["c2_f"] * 1e12),
    ]


def main():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    lacking = [name for name in names if name not in os.environ]
    if lacking:
        print(f"fit.py: the environment lacks {' '.join(lacking)}", file=sys.stderr)
        return 2
    header, netlist, rundir, vdd = (os.environ[name] for name in names)
    os.makedirs(rundir, exist_ok=True)
    try:
        params = fit(rundir, header, netlist, float(vdd))
        with open(os.path.join(rundir, "model.json"), "w") as stream:
            json.dump(params, stream, indent=1)
        relock.compile_models(rundir)
        coldstart.compile_logic(rundir)
        # The relock runs are the longest, so they take the first slots.
        relocks = relock.runs(params, rundir)
        results = simulate.concurrently(relocks + coldstart.runs(params, rundir))
        out = relock.figures(params, results[:len(relocks)])
        starts = results[len(relocks):]
        figures = report(params, out) + relock.wake_figures(params, out)
        figures += [("wake_skew_ps", params["wake_skew_s"] * 1e12),
                    ("wake_latency_ns", params["wake_latency_s"] * 1e9)]
    except (FitError, relock.ModelError, coldstart.ColdStartError, measure.MeasureError, ValueError,
            OSError) as error:
        print(f"fit.py: {error}", file=sys.stderr)
        return 1
    figures += [(f"coldstart_{run['fref_hz'] / 1e6:.0f}mhz_us", run["coldstart_s"] * 1e6) for run in starts]
    figures.append(("coldstart_us", slowest_start(starts) * 1e6))
    figures.append(("coldstart_lock_us", coldstart.slowest_us(starts, "lock_s")))
    for name, number in figures:
        if not np.isfinite(number):
            print(f"fit.py: {name} is not finite", file=sys.stderr)
            return 1
    for name, number in figures:
        print(f"{name} = {number:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
