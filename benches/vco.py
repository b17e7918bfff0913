"""The oscillator's bands, swing, gain, ratings and drift."""
import csv
import itertools
import os
import re
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import simulate  # noqa: E402

ROOT = os.getcwd()
HEADER = os.environ["SIGNOFF_HEADER"]
NETLIST = os.environ["SIGNOFF_NETLIST"]
RUNDIR = os.environ["SIGNOFF_DIR"]
TEMP = float(os.environ.get("SIGNOFF_TEMP", "27"))
VDD = os.environ.get("SIGNOFF_VDD", "")
VCC = os.environ.get("SIGNOFF_VCC", "")
CORNER = os.environ.get("SIGNOFF_CORNER") or os.path.basename(HEADER)

# The buffer's load: the real cml_div2 (#1, k=1 lef=0.5 as in top/fbdiv.sp) and div3 input pairs in
# parallel on outp/outn, their outputs loaded by 5 fF a side, rst to gnd, div3 en to vdd. vbn_cml:
# the real bias cell (en = vdd), one operating point at each temperature with the oscillator on
# its vbn_cml (the tails' base current), held as a fixed source through the transients (the cell
# settles in 200 ns and its vbn_cml moved 0.5 mV during a 20 ns oscillator run, hand deck, tt;
# in the transient it costs 3.5 times the run time). All four cells come from SIGNOFF_NETLIST.
LOADS, VBN = "cml_div2+div3", "bias"

CODES = range(16)
VCTRL = (0.25, 0.60, 0.95)
F_TARGET = 8.0e9
T_STOP, T_MEAS, T_STEP = 16e-9, 10e-9, 2.5e-12
T_SETTLE = 3e-9                          # a shortened run measures from here on
# The bench's own table runs: frequency and swing settle within 2 ns of the kick, so 4.5 ns runs
# measured from 2.5 ns give what 16 ns runs give, within 22 ppm and 3 mV at ss and 125 C (every
# code and vctrl point of a 16 ns run, read over 2.5-4.5 ns and 6-16 ns), at 2/7 of their time.
# Two ns hold 14 to 18 rising crossings: TABLE_LEAST of them make a frequency.
TABLE_STOP, TABLE_WINDOW, TABLE_LEAST = 4.5e-9, 2e-9, 12
TEMP_ENDS = (-40.0, 125.0)              # the model's range, and the vco rows' temperatures
KVCO_AT = (0.30, 0.90)


def measured_from(stop):
    return stop - min(T_MEAS, stop - T_SETTLE)


VBN_AT_TEMP = {}
# vbn_cml and oo's rest come from runs of their own, made once: runs started together wait for
# the first to make them.
CACHED = threading.RLock()


def vbn_from_bias(temp):
    """vbn_cml and the itap current of the real bias cell at temp: one operating point, the
    oscillator as its load."""
    with CACHED:
        if temp not in VBN_AT_TEMP:
            VBN_AT_TEMP[temp] = bias_point(temp)
        return VBN_AT_TEMP[temp]


def bias_point(temp):
    netlist = netlist_text(NETLIST)
    name = f"bias_{temp:g}C".replace("-", "m")
    lines = [
        f"* vco bench: operating point of the bias cell with the oscillator on vbn_cml, {temp:g} C",
        f".include {HEADER}",
        f".temp {temp:g}",
        f".include {NETLIST}",
    ]
    if not has_subckt(netlist, "bias"):
        raise RuntimeError(f"{NETLIST} holds no .subckt bias")
    lines += [
        f".include {os.path.join(ROOT, 'top', 'coil.sp')}",
        "Vcc vcc 0 {vcc}",
        "Vdd vdd 0 {vdd}",
        "Vctrl vctrl 0 0.6",
        "Ven en 0 {vdd}",
        "Xvco vcc vdd 0 vctrl 0 0 0 0 en tankp tankn outp outn vbn_cml itapv vco",
        "Xcoil tankp tankn vcc coil",
        "* the bias cell, en = vdd; its pump references (current sinks) fed from vdd, vset/vlo/vhi open",
        "Xbias vdd vcc 0 vdd vbn_cml icpr iampr vset vlo vhi vbn_div vbn_div6 itap bias",
        "Vitap itap itapv 0",
        "Vicpr icpr 0 {vdd}",
        "Viampr iampr 0 {vdd}",
        ".control",
        "op",
        "echo vbn_op = $&v(vbn_cml)",
        "echo itap_op = $&i(Vitap)",
        ".endc",
        ".end",
    ]
    path = os.path.join(RUNDIR, name)

    # At ff 125 C this point fails gmin and source stepping with the default gmin and solves with
    # 1e-10, so a failed start runs again with it; the log of the first start is kept.
    for attempt, options in enumerate(("", ".options gmin=1e-10\n")):
        if attempt:
            os.replace(path + ".log", path + "_default.log")
            print(f"# {name}: operating point failed ({name}_default.log); run again with gmin=1e-10",
                  file=sys.stderr)
        with open(path + ".sp", "w") as stream:
            stream.write("\n".join(lines).replace(".control", options + ".control", 1) + "\n")
        with simulate.SLOTS, open(path + ".log", "w") as log:
            done = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=RUNDIR, stdout=log,
                                  stderr=subprocess.STDOUT)
        text = open(path + ".log").read()
        found = re.search(r"^vbn_op = (\S+)", text, re.M)
        tap = re.search(r"^itap_op = (\S+)", text, re.M)
        failed = done.returncode != 0 or re.search(r"^\s*Error", text, re.M | re.I) or not found or not tap
        if not failed:
            break
    if failed:
        raise RuntimeError(f"{name}: the bias cell's operating point failed (see {path}.log)")
    check_temp(name, text, temp)
    value = float(found.group(1))
    if not 0.6 < value < 1.2:
        raise RuntimeError(f"{name}: vbn_cml = {value:.4f} V, not a CML tail bias")
    current = float(tap.group(1))
    if not 10e-6 < current < 200e-6:
        raise RuntimeError(f"{name}: itap = {current * 1e6:.2f} uA, not the tap ladder's current")
    print(f"# vbn_cml from the bias cell at {temp:g} C: {value:.4f} V, itap {current * 1e6:.2f} uA",
          file=sys.stderr)
    return value, current


def check_temp(name, text, temp):
    """The log must show that every analysis ran at temp (the .temp after the header took)."""
    temps = {float(t) for t in re.findall(r"Doing analysis at TEMP = ([-\d.eE+]+)", text)}
    if not temps or any(abs(t - temp) > 1e-6 for t in temps):
        raise RuntimeError(f"{name}: ran at {sorted(temps)} C, not {temp:g} C")


def netlist_text(path, depth=0):
    """The netlist's text with its .include/.inc files read in (to find which cells it holds)."""
    text = open(path).read()
    if depth > 4:
        return text
    parts = [text]
    for inc in re.findall(r"^\s*\.inc(?:lude)?\s+['\"]?([^\s'\"]+)", text, re.M | re.I):
        inc = inc if os.path.isabs(inc) else os.path.join(os.path.dirname(path), inc)
        if os.path.exists(inc):
            parts.append(netlist_text(inc, depth + 1))
    return "\n".join(parts)


def has_subckt(text, cell):
    return re.search(rf"^\s*\.subckt\s+{cell}\b", text, re.M | re.I) is not None


def load_lines(temp):
    """The buffer's load and the source of vbn_cml, as deck lines."""
    netlist = netlist_text(NETLIST)
    lines = []
    for cell in ("cml_div2", "div3"):
        if not has_subckt(netlist, cell):
            raise RuntimeError(f"{NETLIST} holds no .subckt {cell}")
    lines += [
        "* load: cml_div2 #1 and div3 inputs in parallel on the buffer; outputs 5 fF a side",
        "Xdiv2 vcc 0 outp outn 0 d2p d2n vbn_cml cml_div2 k=1 lef=0.5",
        "Cd2p d2p 0 5f",
        "Cd2n d2n 0 5f",
        "Xdiv3 vcc 0 outp outn vdd d3p d3n vbn_cml div3",
        "Cd3p d3p 0 5f",
        "Cd3n d3n 0 5f",
    ]
    vbn, itap = vbn_from_bias(temp)
    lines += [f"* vbn_cml and itap: the bias cell's operating point at {temp:g} C (run bias_*.sp)",
              f"Vbn vbn_cml 0 {vbn:.6f}",
              f"Itap vcc itap {itap:.6e}"]
    return lines


# The amplitude loop settles in about 0.3 us, far longer than a run, so every transient starts its
# output (xvco.oo) at a rest: the oo at which the detector's mean error (v(xvco.vpd) - v(xvco.er),
# zero at rest) over a table run's window is within REST_ERROR_V. settle() finds it by secant steps
# from a guess. The table's own runs are those steps, so a point whose guess lands within the bound
# costs one run.
REST_CODE, REST_VCTRL = 8, 0.60
REST_FIRST = (1.05, 1.10)
REST_ERROR_V, REST_TRIES = 2e-3, 5
REST_RANGE = (0.5, 1.8)
DETECTOR = ["v(xvco.vpd)", "v(xvco.er)"]
OO_AT_TEMP = {}


def detector_error(data, start):
    """The amplitude detector's mean error, v(xvco.vpd) - v(xvco.er), from start on."""
    late = data["time"] >= start
    error = column(data, DETECTOR[0])[late] - column(data, DETECTOR[1])[late]
    if error.size == 0 or not np.all(np.isfinite(error)):
        raise measure.MeasureError("the detector's error is not finite")
    return float(error.mean())


def next_rest(points, slope):
    """The next oo to try from the runs so far, [(oo, error), ...]: the secant through the last two,
    or a step along slope (the error's change with oo, negative) from a single run; held within
    REST_RANGE."""
    values = np.asarray(points, dtype=float)
    if values.ndim != 2 or values.shape[1] != 2 or len(values) == 0 or not np.all(np.isfinite(values)):
        raise ValueError(f"no runs to step from: {points}")
    (x1, e1) = values[-1]
    if len(values) >= 2:
        x0, e0 = values[-2]
        if x1 != x0 and (e1 - e0) / (x1 - x0) < 0:
            slope = (e1 - e0) / (x1 - x0)
    if slope is None or not np.isfinite(slope) or not slope < 0:
        raise ValueError(f"no falling slope to step along: {points}, {slope}")
    return float(min(max(x1 - e1 / slope, REST_RANGE[0]), REST_RANGE[1]))


def rest_slope(points):
    """The error's change with oo through the last two runs, or None."""
    if len(points) < 2 or points[-1][0] == points[-2][0]:
        return None
    (x0, e0), (x1, e1) = points[-2:]
    slope = (e1 - e0) / (x1 - x0)
    return slope if slope < 0 else None


def settle(name, code, vctrl, temp, guesses, slope, stop=TABLE_STOP, window=TABLE_WINDOW):
    """Runs code at vctrl with oo started at each of guesses, then at secant steps, until the
    detector's error is within REST_ERROR_V. Returns run()'s figures, the ratings of that run and
    the runs' (oo, error) points; the last point is the rest."""
    points, pending = [], list(guesses)
    while True:
        oo = pending.pop(0) if pending else next_rest(points, slope)
        label = name if not points else f"{name}_r{len(points)}"
        ratings = {}
        figures = run(label, code, vctrl, temp, stop=stop, window=window, ratings=ratings, rest=oo)
        points.append((oo, ratings["error"]))
        if abs(ratings["error"]) <= REST_ERROR_V and not pending:
            return figures, ratings, points
        if len(points) >= REST_TRIES:
            raise RuntimeError(f"{name}: oo's rest not found in {REST_TRIES} runs: {points}")


def oo_rest(temp):
    """xvco.oo at the amplitude loop's rest at temp, code 8, 0.60 V (cached; the loop benches)."""
    with CACHED:
        if temp not in OO_AT_TEMP:
            tag = f"{temp:g}".replace("-", "m")
            points = settle(f"rest_{tag}", REST_CODE, REST_VCTRL, temp, REST_FIRST, None)[2]
            OO_AT_TEMP[temp] = points[-1][0]
            print(f"# xvco.oo at rest, {temp:g} C: {points[-1][0]:.5f} V (detector error "
                  f"{points[-1][1] * 1e3:.2f} mV, {len(points)} runs)", file=sys.stderr)
        return OO_AT_TEMP[temp]


def circuit_lines(title, code, vctrl, temp, rest=None, transient=True):
    """The title, the corner and the oscillator with its coil, sources and band code, as deck lines.
    A transient starts the amplitude loop's output at rest (oo_rest() at temp unless given), so the
    tank's swing is near its settled value from the first nanoseconds."""
    bits = [("{vdd}" if (code >> i) & 1 else "0") for i in range(4)]
    if transient and rest is None:
        rest = oo_rest(temp)
    return [
        f"* vco bench {title}: code {code}, vctrl {vctrl:.4f} V, {temp:g} C",
        f".include {HEADER}",
        f".temp {temp:g}",
        f".include {NETLIST}",
        f".include {os.path.join(ROOT, 'top', 'coil.sp')}",
        "Vcc vcc 0 {vcc}",
        "* the oscillator and its coil on a supply of their own, to measure their current alone",
        "Vccvco vccvco 0 {vcc}",
        "Vdd vdd 0 {vdd}",
        f"Vctrl vctrl 0 {vctrl:.5f}",
        f"Vb0 b0 0 {bits[0]}",
        f"Vb1 b1 0 {bits[1]}",
        f"Vb2 b2 0 {bits[2]}",
        f"Vb3 b3 0 {bits[3]}",
        "Ven en 0 {vdd}",
        "Xvco vccvco vdd 0 vctrl b0 b1 b2 b3 en tankp tankn outp outn vbn_cml itap vco",
        "Xcoil tankp tankn vccvco coil",
        *([f".ic v(xvco.oo)={rest:.5f}"] if transient else []),
    ]


# The pair's tail node and bases, the first tail's emitter, the detector's two inputs, both nodes
# of every bank switch and the bits on their gates: the table runs write these beside the tank and
# the buffer for the switches' rating, the pair's Vce and Vbc, the tail's Vce and the loop's error.
PROBES = ["v(xvco.ep)", "v(xvco.ec)", "v(xvco.et1)", "v(xvco.bp)", "v(xvco.bn)"] + DETECTOR + [f"v(xvco.s{bit}{side})" for bit in range(4) for side in "pn"] + \
         [f"v(b{bit})" for bit in range(4)]
WAVES = ["v(tankp)", "v(tankn)", "v(outp)", "v(outn)"]


def deck(name, code, vctrl, temp, step=T_STEP, max_step=T_STEP, stop=T_STOP, window=None, options="",
         probes=False, rest=None):
    start = measured_from(stop) if window is None else stop - window
    waves = WAVES + (PROBES if probes else [])
    lines = [
        *circuit_lines(f"run {name}", code, vctrl, temp, rest),
        "* kick: 2 mA for 40 ps across the tank, so that the oscillation starts at once",
        "Ikick tankn tankp pulse(0 2m 0 10p 10p 40p 1)",
        *load_lines(temp),
        simulate.TOLERANCES,
        *([options] if options else []),
        *([f".save {' '.join(waves)} i(vccvco)"] if probes else []),
        f".tran {step:g} {stop:g} 0 {max_step:g}",
        ".control",
        simulate.KLU + "run",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {name}.dat {' '.join(waves)}",
        f"meas tran icc avg i(Vccvco) from={start:g} to={stop:g}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


START_OFFSETS = (0.005, -0.005, 0.010, -0.010)


def ngspice(name, text, temp):
    """Writes name.sp in RUNDIR, runs it (again without KLU where KLU's start fails) and returns its
    log, which must show no error and temp."""
    try:
        log_text = simulate.ngspice_start(RUNDIR, name, text)
    except simulate.BenchError as error:
        held = re.search(r"^\.ic v\(xvco\.oo\)=(\S+)$", text, re.M)
        log_text = open(os.path.join(RUNDIR, name + ".log")).read()
        if not held or not simulate.START_FAILED.search(log_text + str(error)) and "Timestep too small" not in log_text:
            raise RuntimeError(str(error)) from None
        # A start that stops in its first steps is run again without KLU, then with oo a few mV
        # off its rest (at ff -40 C, code 11, 0.25 V the start stopped at 6.3 ps in xq1 with KLU
        # at oo 1.066, 1.071 and 1.076 V, and ran without KLU at 1.071 V or with it at 1.081 V).
        retries = [("without KLU", text.replace(simulate.KLU, ""))]
        for offset in START_OFFSETS:
            moved = f".ic v(xvco.oo)={float(held.group(1)) + offset:.5f}"
            retries.append((moved, text.replace(held.group(0), moved)))
        for label, retry in retries:
            print(f"{name}: no start with {held.group(0)}; run again {label}", file=sys.stderr)
            try:
                log_text = simulate.ngspice_start(RUNDIR, name, retry)
                break
            except simulate.BenchError as again:
                log_text = open(os.path.join(RUNDIR, name + ".log")).read()
                if not simulate.START_FAILED.search(log_text + str(again)) and "Timestep too small" not in log_text:
                    raise RuntimeError(str(again)) from None
        else:
            raise RuntimeError(f"{name}: no start with oo at its rest, without KLU or at {len(START_OFFSETS)} offsets of oo")
    check_temp(name, log_text, temp)
    return log_text


def run(name, code, vctrl, temp=TEMP, step=T_STEP, max_step=T_STEP, stop=T_STOP, window=None, options="",
        steps=None, ratings=None, rest=None):
    """One ngspice run with oo started at rest (oo_rest() at temp unless given); returns (frequency
    in Hz, buffer swing in Vppd, tank swing in Vppd, and the oscillator's own current from vcc),
    measured over the run's last window seconds (by default T_MEAS, or from T_SETTLE on in a
    shortened run); steps, a list, receives the time steps of the measured window; ratings, a dict,
    receives the switch voltage, the pair's least and largest Vce and largest Vbc, the tail's
    largest Vce and the detector's error over that window."""
    start = measured_from(stop) if window is None else stop - window
    path = os.path.join(RUNDIR, name)
    text = ngspice(name, deck(name, code, vctrl, temp, step, max_step, stop, window, options,
                              probes=ratings is not None, rest=rest), temp)
    icc = re.search(r"^icc\s*=\s*(\S+)", text, re.M)
    if not icc:
        raise RuntimeError(f"{name}: no supply current measured")
    data = measure.read_wrdata(path + ".dat")
    t = data["time"]
    tank = data["v(tankp)"] - data["v(tankn)"]
    out = data["v(outp)"] - data["v(outn)"]
    late = t >= start
    f = measure.frequency(t, tank, 0.0, start, stop, least=20 if window is None else TABLE_LEAST)
    if steps is not None:
        steps.extend(np.diff(t[late]))
    if ratings is not None:
        ratings["switch"] = switch_voltage(data, start)
        ratings["vce"] = least_vce(data, start)
        ratings["tail_vce"] = largest_tail_vce(data, start)
        ratings["vce_max"] = largest_vce(data, start)
        ratings["vbc_max"] = largest_vbc(data, start)
        ratings["error"] = detector_error(data, start)
    return f, float(np.ptp(out[late])), float(np.ptp(tank[late])), -float(icc.group(1))


# The start is thinnest at the lowest frequency, code 15 and the lowest vctrl: the coil's Rp goes as f^2.
GAIN_CODE, GAIN_VCTRL = 15, VCTRL[0]
GAIN_SPAN, GAIN_POINTS = 0.15, 301       # the .ac runs over f_near +-15%
TANK_NODES = ("tankp", "tankn")


def instance_nodes(line):
    """(name, nodes, model) of one netlist instance line; model is None for R, C and L."""
    tokens = [token for token in line.split() if "=" not in token]
    name = tokens[0]
    if name[0].lower() in "rcl":
        return name, tokens[1:3], None
    return name, tokens[1:-1], tokens[-1]


def tank_alone(netlist, cell="vco", name="vco_tank"):
    """The cell's .subckt as name, less its core: every npn13G2 whose collector is a tank node, and
    every device from a tank node to one of those devices' bases. Returns the subckt's lines."""
    found = re.search(rf"^\s*\.subckt\s+{cell}\b(.*?)^\s*\.ends\b[^\n]*", netlist, re.M | re.I | re.S)
    if not found:
        raise RuntimeError(f"the netlist holds no .subckt {cell}")
    body = re.sub(r"\n\s*\+", " ", found.group(1)).splitlines()
    devices = [line for line in body[1:] if line.strip() and not line.lstrip().startswith(("*", "."))]
    parsed = [instance_nodes(line) for line in devices]
    pair = {name_ for name_, nodes, model in parsed
            if model and model.lower() == "npn13g2" and nodes and nodes[0] in TANK_NODES}
    bases = {nodes[1] for name_, nodes, model in parsed if name_ in pair}
    coupling = {name_ for name_, nodes, model in parsed if name_ not in pair
                and set(nodes) & set(TANK_NODES) and set(nodes) & bases}
    if len(pair) != 2 or not coupling:
        raise RuntimeError(f"{cell}: no cross-coupled pair and coupling found on {TANK_NODES}")
    kept = [line for line, (name_, _, _) in zip(devices, parsed) if name_ not in pair | coupling]
    return [f".subckt {name}{body[0]}", *kept, f".ends {name}"]


def gain_deck(name, code, vctrl, temp, f_near, core=True):
    """An .ac of the oscillator at its operating point, the tank driven by 1 A; without the core
    (tank_alone()) it gives the tank's own admittance."""
    lines = circuit_lines(f"start-up gain {name}", code, vctrl, temp, transient=False)
    if not core:
        swapped = [re.sub(r"\svco$", " vco_tank", line) if line.startswith("Xvco ") else line
                   for line in lines]
        if sum(line.endswith(" vco_tank") for line in swapped) != 1:
            raise RuntimeError(f"{name}: no single Xvco instance to replace by the tank alone")
        lines = [*swapped, *tank_alone(netlist_text(NETLIST))]
    coupling = ["let k = (v(xvco.bp) - v(xvco.bn)) / (v(tankn) - v(tankp))",
                "let k_re = real(k)", "let k_im = imag(k)"] if core else []
    columns = "f_hz y_re y_im" + (" k_re k_im" if core else "")
    lines += [
        "* 1 A of AC across the tank: v(tankp, tankn) is the tank's differential impedance",
        "Iac tankn tankp dc 0 ac 1",
        *load_lines(temp),
        ".control",
        "op",
        f"ac lin {GAIN_POINTS} {f_near * (1 - GAIN_SPAN):g} {f_near * (1 + GAIN_SPAN):g}",
        "let y = 1 / (v(tankp) - v(tankn))",
        *coupling,
        "let f_hz = real(frequency)",
        "let y_re = real(y)",
        "let y_im = imag(y)",
        "set wr_singlescale",
        "set wr_vecnames",
        f"settype notype {columns}",
        f"wrdata {name}.dat {columns}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def loop_gain(freq, y, y_tank, f_near):
    """Start-up loop gain 1 - Re y / G_tank at the resonance of y nearest f_near (Im y rising
    through zero), where y is the tank's differential admittance with the core in and G_tank the
    real part of y_tank, the tank's alone, at that frequency. The core's net conductance (the
    pair's negative conductance less its own losses) is Re y - G_tank. Returns (gain, resonance
    in Hz, G_tank in S, Re y in S)."""
    freq, y, y_tank = (np.asarray(a) for a in (freq, y, y_tank))
    if not (np.all(np.isfinite(y)) and np.all(np.isfinite(y_tank))) or y.shape != y_tank.shape:
        raise measure.MeasureError("start-up gain: admittances not finite or not on one sweep")
    rising = np.nonzero((y.imag[:-1] < 0) & (y.imag[1:] >= 0))[0]
    if rising.size == 0:
        raise measure.MeasureError("start-up gain: no resonance within the .ac's span")
    i = rising[np.argmin(np.abs(freq[rising] - f_near))]
    share = -y.imag[i] / (y.imag[i + 1] - y.imag[i])
    f0 = freq[i] + share * (freq[i + 1] - freq[i])
    conductance = y.real[i] + share * (y.real[i + 1] - y.real[i])
    tank = y_tank.real[i] + share * (y_tank.real[i + 1] - y_tank.real[i])
    if not tank > 0:
        raise measure.MeasureError(f"start-up gain: the tank's own loss {tank:.4g} S is not positive")
    return 1 - conductance / tank, float(f0), float(tank), float(conductance)


def startup_gain(f_near, temp=TEMP, code=GAIN_CODE, vctrl=GAIN_VCTRL, name="startup"):
    """loop_gain() of the oscillator at code and vctrl from two .ac runs near f_near, with the core
    and without it; also returns the base coupling |k| at the resonance."""
    admittance = {}
    for deck_name, core in ((name, True), (name + "_tank", False)):
        ngspice(deck_name, gain_deck(deck_name, code, vctrl, temp, f_near, core), temp)
        admittance[deck_name] = measure.read_wrdata(os.path.join(RUNDIR, deck_name + ".dat"))
    data, tank = admittance[name], admittance[name + "_tank"]
    freq = column(data, "f_hz")
    if not np.allclose(freq, column(tank, "f_hz")):
        raise measure.MeasureError("start-up gain: the two .ac runs are not on one sweep")
    gain, f0, loss, conductance = loop_gain(
        freq, column(data, "y_re") + 1j * column(data, "y_im"),
        column(tank, "y_re") + 1j * column(tank, "y_im"), f_near)
    k = column(data, "k_re") + 1j * column(data, "k_im")
    return gain, f0, loss, conductance, float(np.interp(f0, freq, np.abs(k)))


def column(data, name):
    """data[name], or a MeasureError that names the missing vector."""
    if name not in data:
        raise measure.MeasureError(f"no vector {name} in the run's data")
    return data[name]


def switch_voltage(data, start):
    """The largest voltage across any two terminals of any bank switch from start on, as (volts, bit,
    terminal pair); data holds PROBES. Drain and source are the switch nodes, the gate its bit and
    the bulk gnd."""
    late = data["time"] >= start
    largest = (-1.0, None, None)
    for bit in range(4):
        terminals = {
            "d": column(data, f"v(xvco.s{bit}p)")[late],
            "s": column(data, f"v(xvco.s{bit}n)")[late],
            "g": column(data, f"v(b{bit})")[late],
            "b": np.zeros(np.count_nonzero(late)),
        }
        for first, second in itertools.combinations("dgsb", 2):
            across = np.abs(terminals[first] - terminals[second])
            if not np.all(np.isfinite(across)) or across.size == 0:
                raise measure.MeasureError(f"switch {bit}: no finite v{first}{second}")
            if across.max() > largest[0]:
                largest = (float(across.max()), bit, f"v{first}{second}")
    return largest


def least_vce(data, start):
    """The cross-coupled pair's least collector-emitter voltage from start on (both devices): the
    collectors against their own emitters (ep), above the tail's resistor rce."""
    late = data["time"] >= start
    ep = column(data, "v(xvco.ep)")[late]
    vce = np.minimum(data["v(tankp)"][late] - ep, data["v(tankn)"][late] - ep)
    if vce.size == 0 or not np.all(np.isfinite(vce)):
        raise measure.MeasureError("the pair's Vce is not finite")
    return float(vce.min())


def largest_vce(data, start):
    """The cross-coupled pair's largest collector-emitter voltage from start on (both devices)."""
    late = data["time"] >= start
    ep = column(data, "v(xvco.ep)")[late]
    vce = np.maximum(column(data, "v(tankp)")[late] - ep, column(data, "v(tankn)")[late] - ep)
    if vce.size == 0 or not np.all(np.isfinite(vce)):
        raise measure.MeasureError("the pair's Vce is not finite")
    return float(vce.max())


def largest_vbc(data, start):
    """The cross-coupled pair's largest base-collector voltage from start on (both devices):
    positive is forward bias."""
    late = data["time"] >= start
    vbc = np.maximum(column(data, "v(xvco.bp)")[late] - column(data, "v(tankp)")[late],
                     column(data, "v(xvco.bn)")[late] - column(data, "v(tankn)")[late])
    if vbc.size == 0 or not np.all(np.isfinite(vbc)):
        raise measure.MeasureError("the pair's Vbc is not finite")
    return float(vbc.max())


def largest_tail_vce(data, start):
    """The first tail device's largest collector-emitter voltage, v(ec) - v(et1), from start on."""
    late = data["time"] >= start
    vce = column(data, "v(xvco.ec)")[late] - column(data, "v(xvco.et1)")[late]
    if vce.size == 0 or not np.all(np.isfinite(vce)):
        raise measure.MeasureError("the tail's Vce is not finite")
    return float(vce.max())


def curve(fs):
    """Quadratic through the three (vctrl, f) points of one code."""
    return np.polyfit(VCTRL, fs, 2)


def frequency_at(fs, vctrl):
    """A code's frequency at vctrl on the quadratic through its three points."""
    return float(np.polyval(curve(fs), vctrl))


def kvco_at(fs, vctrl):
    """A code's Kvco (Hz/V) at vctrl, the slope of the quadratic through its three points."""
    return float(np.polyval(np.polyder(curve(fs)), vctrl))


def drift_ppm_per_k(f_cold, f_hot, t_cold, t_hot):
    """Frequency drift in ppm/K between two temperatures, against the mean of the two frequencies."""
    return (f_hot - f_cold) / (t_hot - t_cold) / (0.5 * (f_hot + f_cold)) * 1e6


def vctrl_at(coef, f, lo=-0.5, hi=1.7):
    """The vctrl at which a code's quadratic reaches f (extrapolated if need be), or None."""
    roots = np.roots(coef - np.array([0, 0, f]))
    real = [r.real for r in roots if abs(r.imag) < 1e-9 and lo <= r.real <= hi]
    slope_ok = [r for r in real if np.polyval(np.polyder(coef), r) > 0]
    return min(slope_ok, key=lambda r: abs(r - 0.6)) if slope_ok else None


def lock_point(fs, f=F_TARGET):
    """The vctrl within 0.25-0.95 V at which a code's three points (at VCTRL) reach f, or None."""
    fs = np.asarray(fs, dtype=float)
    if not fs.min() <= f <= fs.max():
        return None
    return vctrl_at(curve(fs), f, VCTRL[0], VCTRL[-1])


def band_figures(freq):
    """Lowest and highest frequency, and for each pair of neighbouring codes their overlap in
    steps and the vctrl step (V) that brings the lower code to the higher code's 0.60 V frequency,
    from {code: frequencies at VCTRL}; a higher code is lower in frequency."""
    codes = sorted(freq)
    for code in codes:
        if not np.all(np.diff(freq[code]) > 0):
            raise RuntimeError(f"code {code}: frequency not rising with vctrl: {freq[code]}")
    f_low = min(f.min() for f in freq.values())
    f_high = max(f.max() for f in freq.values())
    overlaps, steps_v = [], []
    for code, below in zip(codes, codes[1:]):
        upper, lower = freq[code], freq[below]
        step = upper[1] - lower[1]
        if step <= 0:
            raise RuntimeError(f"codes {code} and {below}: no step at 0.60 V")
        overlaps.append((lower.max() - upper.min()) / step)
        v = vctrl_at(curve(upper), lower[1])
        if v is None:
            raise RuntimeError(f"code {code}: does not reach code {below}'s 0.60 V frequency")
        steps_v.append(0.60 - v)
    return f_low, f_high, overlaps, steps_v


# Band and lock voltage at 8.0 GHz by this bench's runs at each process: where find_lock starts.
FIRST_POINT = {"ss": (3, 0.74), "tt": (6, 0.43), "ff": (11, 0.60)}


def lock_pair(code, v_lo, v_hi, tag, together=False, **settings):
    """Runs code at v_lo and v_hi, at once with together: (kvco, the vctrl at F_TARGET on their
    line, f_lo, f_hi); settings go to run()."""
    runs = [(f"lock_c{code:02d}_{side}{tag}", code, vctrl) for side, vctrl in (("lo", v_lo), ("hi", v_hi))]
    with ThreadPoolExecutor(2 if together else 1) as pool:
        done = [pool.submit(run, *args, **settings) for args in runs]
        f_lo, f_hi = (future.result()[0] for future in done)
    kvco = (f_hi - f_lo) / (v_hi - v_lo)
    if not kvco > 0:
        raise RuntimeError(f"code {code}: no gain between {v_lo:.3f} and {v_hi:.3f} V")
    vlock = v_lo + (F_TARGET - f_lo) / kvco
    print(f"# code {code}: {f_lo / 1e9:.4f} and {f_hi / 1e9:.4f} GHz at {v_lo:.3f} and "
          f"{v_hi:.3f} V, 8.0 GHz at {vlock:.4f} V", file=sys.stderr)
    return kvco, vlock, f_lo, f_hi


def find_lock(process, half=0.05, v_range=(0.30, 0.90), tries=4, together=False, **settings):
    """Band, gain and lock voltage at F_TARGET from short runs (the spur and pfdcp benches).

    Starting at the process's FIRST_POINT (tt's for another), each band is run at v_mid +- half;
    a band whose lock voltage lies outside v_range gives way to its neighbour (a higher code is
    lower in frequency), run at 0.60 V +- half. The gain is then measured at the lock voltage
    +- half, unless the pair run already lies within 0.02 V of being centred on it. With together
    the two runs of each pair run at once. settings go to run() (the loop bench's own step and
    options). Returns (code, vlock, kvco in Hz/V, f_low, f_high)."""
    code, v_mid = FIRST_POINT.get(process, FIRST_POINT["tt"])
    seen = set()
    while len(seen) < tries and code in CODES and code not in seen:
        seen.add(code)
        kvco, vlock, f_lo, f_hi = lock_pair(code, v_mid - half, v_mid + half, "", together, **settings)
        if not v_range[0] <= vlock <= v_range[1]:
            code += 1 if vlock < v_range[0] else -1
            v_mid = 0.60
        else:
            if abs(vlock - v_mid) > 0.02:
                centre = vlock
                kvco, vlock, f_lo, f_hi = lock_pair(code, centre - half, centre + half, "2", together,
                                                     **settings)
                if not abs(vlock - centre) < half:
                    raise RuntimeError(f"code {code}: 8.0 GHz at {vlock:.3f} V, outside the runs "
                                       f"around {centre:.3f} V")
            return code, vlock, kvco, f_lo, f_hi
    raise RuntimeError(f"no band reaches 8.0 GHz within {v_range[0]:.2f}-{v_range[1]:.2f} V "
                       f"(codes tried {sorted(seen)})")


def band_for(freq):
    """The code whose 8.0 GHz lies nearest 0.60 V within 0.25-0.95 V, and that voltage, from each
    code's frequencies at VCTRL (freq: code to three frequencies)."""
    found = ((code, lock_point(fs)) for code, fs in freq.items())
    candidates = [(abs(v - 0.6), code, v) for code, v in found if v is not None]
    if not candidates:
        raise RuntimeError("no code reaches 8.0 GHz within 0.25-0.95 V")
    _, code, v = min(candidates)
    return code, v


def gain_at(code, v_fit, frequency_at):
    """Kvco from two runs at v_fit +-0.05 V, and the voltage of 8.0 GHz refined by them.

    frequency_at(name, code, vctrl) runs the oscillator and returns its frequency.
    """
    f_m = frequency_at("kvco_lo", code, v_fit - 0.05)
    f_p = frequency_at("kvco_hi", code, v_fit + 0.05)
    kvco = (f_p - f_m) / 0.10
    if kvco <= 0:
        raise RuntimeError(f"code {code}: no gain around {v_fit:.3f} V")
    v8 = v_fit - 0.05 + (F_TARGET - f_m) / kvco
    if abs(v8 - v_fit) > 0.05:
        raise RuntimeError(f"code {code}: 8.0 GHz at {v8:.3f} V by the Kvco runs, "
                           f"{v_fit:.3f} V by the table")
    return kvco, v8


# Each code's middle point first: its rest guides the guesses at the ends of its range.
TABLE_ORDER = (REST_VCTRL,) + tuple(v for v in VCTRL if v != REST_VCTRL)


def rest_guess(rests, code, vctrl):
    """A first oo for (code, vctrl) from the rests found so far ({(code, vctrl): oo}): at
    REST_VCTRL the previous two codes' rests carried on in a line (or the previous code's alone);
    elsewhere the code's own rest at REST_VCTRL moved as the previous code's moved between the two
    voltages. None where nothing guides a guess."""
    if vctrl == REST_VCTRL:
        before = [rests.get((code - back, REST_VCTRL)) for back in (1, 2)]
        if before[0] is None:
            return None
        return before[0] if before[1] is None else 2 * before[0] - before[1]
    middle = rests.get((code, REST_VCTRL))
    if middle is None:
        return None
    if (code - 1, vctrl) in rests and (code - 1, REST_VCTRL) in rests:
        return middle + rests[code - 1, vctrl] - rests[code - 1, REST_VCTRL]
    return middle


def worst_picks(table, ratings, overlaps, steps_v):
    """The bench's worst figures over every (code, vctrl): the least band overlap and buffer swing,
    the largest band step, the points of the largest switch voltage, the pair's least and largest
    Vce and largest Vbc, the tail's largest Vce, and the largest detector error."""
    return {"overlap_steps": min(overlaps), "swing": min(table[k][1] for k in table),
            "band_step_v_max": max(steps_v),
            "switch_at": max(ratings, key=lambda key: ratings[key]["switch"][0]),
            "vce_at": min(ratings, key=lambda key: ratings[key]["vce"]),
            "tail_vce_at": max(ratings, key=lambda key: ratings[key]["tail_vce"]),
            "vce_max_at": max(ratings, key=lambda key: ratings[key]["vce_max"]),
            "vbc_max_at": max(ratings, key=lambda key: ratings[key]["vbc_max"]),
            "error_at": max(ratings, key=lambda key: abs(ratings[key]["error"]))}


def main():
    os.makedirs(RUNDIR, exist_ok=True)
    print(f"# vco bench: loads {LOADS}, vbn_cml {VBN}, temp {TEMP:g} C, header {HEADER}", file=sys.stderr)
    table, ratings, rests = {}, {}, {}
    slope, runs = None, 0
    try:
        for code in CODES:
            for v in TABLE_ORDER:
                guess = rest_guess(rests, code, v)
                table[code, v], ratings[code, v], points = settle(
                    f"c{code:02d}_v{int(round(v * 100)):03d}", code, v, TEMP,
                    REST_FIRST if guess is None else [guess], slope)
                rests[code, v] = points[-1][0]
                slope = rest_slope(points) or slope
                runs += len(points)
                f, sw, tk, icc = table[code, v]
                rating = ratings[code, v]
                switch_v, bit, pair = rating["switch"]
                print(f"# code {code:2d} vctrl {v:.2f}: {f / 1e9:.4f} GHz, buffer {sw * 1e3:.0f} "
                      f"mVppd, tank {tk * 1e3:.0f} mVppd, Icc {icc * 1e3:.2f} mA, switch {bit} "
                      f"{pair} {switch_v:.3f} V, pair's Vce {rating['vce']:.3f}-{rating['vce_max']:.3f} V "
                      f"and Vbc {rating['vbc_max']:.3f} V, tail's Vce {rating['tail_vce']:.3f} V, oo "
                      f"{rests[code, v]:.4f} V (error {rating['error'] * 1e3:+.2f} mV, {len(points)} runs)",
                      file=sys.stderr)
        print(f"# {runs} table runs for {len(table)} points", file=sys.stderr)

        freq = {code: np.array([table[code, v][0] for v in VCTRL]) for code in CODES}
        f_low, f_high, overlaps, steps_v = band_figures(freq)

        band8g, v8 = band_for(freq)
        kvco, v8 = gain_at(band8g, v8, lambda name, code, v: settle(
            name, code, v, TEMP, [float(np.interp(v, VCTRL, [rests[code, x] for x in VCTRL]))], slope)[0][0])
        kvco_030, kvco_090 = (kvco_at(freq[band8g], v) for v in KVCO_AT)

        # Each temperature runs the other end's three table decks of its 8 GHz band, since signoff
        # runs the two temperatures apart and neither may wait for the other's folder.
        at_end, fs_at = {}, {}
        for temp in TEMP_ENDS:
            if temp == TEMP:
                fs = freq[band8g]
            else:
                tag = f"{temp:g}C".replace("-", "m")
                there = {}
                for v in TABLE_ORDER:
                    guess = rests[band8g, v] + there.get(REST_VCTRL, rests[band8g, REST_VCTRL]) - \
                        rests[band8g, REST_VCTRL]
                    figures, _, points = settle(f"drift_c{band8g:02d}_v{int(round(v * 100)):03d}_{tag}",
                                                band8g, v, temp, [guess], slope)
                    there[v] = points[-1][0]
                    fs_at[v] = figures[0]
                fs = np.array([fs_at[v] for v in VCTRL])
            at_end[temp] = frequency_at(fs, v8)
        drift = drift_ppm_per_k(at_end[TEMP_ENDS[0]], at_end[TEMP_ENDS[1]], *TEMP_ENDS)
        print(f"# code {band8g} at {v8:.4f} V: " + ", ".join(
            f"{at_end[temp] / 1e9:.5f} GHz at {temp:g} C" for temp in TEMP_ENDS) +
            f"; Kvco {kvco_030 / 1e6:.1f} and {kvco_090 / 1e6:.1f} MHz/V at "
            f"{KVCO_AT[0]:.2f} and {KVCO_AT[1]:.2f} V", file=sys.stderr)

        gain, f0, loss, conductance, coupling = startup_gain(table[GAIN_CODE, GAIN_VCTRL][0])
        print(f"# start-up at code {GAIN_CODE}, vctrl {GAIN_VCTRL:.2f}: resonance {f0 / 1e9:.4f} GHz, "
              f"tank alone {1 / loss:.1f} ohm, with the core {1 / conductance:.1f} ohm, core "
              f"{1 / (conductance - loss):.1f} ohm (k {coupling:.3f}), loop gain {gain:.3f}",
              file=sys.stderr)
    except (RuntimeError, measure.MeasureError, OSError) as error:
        print(f"vco.py: {error}", file=sys.stderr)
        return 1

    worst = worst_picks(table, ratings, overlaps, steps_v)
    switch_at, vce_at, tail_at = worst["switch_at"], worst["vce_at"], worst["tail_vce_at"]
    switch_v, bit, pair = ratings[switch_at]["switch"]
    print(f"# largest switch voltage {switch_v:.3f} V ({pair} of bit {bit}) at code {switch_at[0]}, "
          f"vctrl {switch_at[1]:.2f} V; least Vce of the pair {ratings[vce_at]['vce']:.3f} V at code "
          f"{vce_at[0]}, vctrl {vce_at[1]:.2f} V; largest Vce of the tail "
          f"{ratings[tail_at]['tail_vce']:.3f} V at code {tail_at[0]}, vctrl {tail_at[1]:.2f} V",
          file=sys.stderr)
    for label, key, at in (("largest Vce of the pair", "vce_max", worst["vce_max_at"]),
                           ("largest Vbc of the pair", "vbc_max", worst["vbc_max_at"]),
                           ("largest detector error", "error", worst["error_at"])):
        print(f"# {label} {ratings[at][key]:.4f} V at code {at[0]}, vctrl {at[1]:.2f} V", file=sys.stderr)

    with open(os.path.join(RUNDIR, "vco_table.csv"), "w", newline="") as stream:
        out = csv.writer(stream)
        out.writerow(["code", "vctrl_v", "f_ghz", "swing_mvppd", "tank_mvppd", "icc_vco_ma",
                      "oo_v", "error_mv", "corner", "temp_c", "vdd_v", "vcc_v", "loads", "vbn"])
        for (code, v), (f, sw, tk, icc) in sorted(table.items()):
            out.writerow([code, f"{v:.2f}", f"{f / 1e9:.5f}", f"{sw * 1e3:.1f}", f"{tk * 1e3:.1f}",
                          f"{icc * 1e3:.3f}", f"{rests[code, v]:.5f}",
                          f"{ratings[code, v]['error'] * 1e3:.3f}", CORNER, f"{TEMP:g}", VDD, VCC,
                          LOADS, VBN])

    figures = {
        "f_low_ghz": f_low / 1e9,
        "f_high_ghz": f_high / 1e9,
        "overlap_steps": worst["overlap_steps"],
        "swing_mvppd": worst["swing"] * 1e3,
        "drift_ppm_per_k": drift,
        "kvco_mhz_per_v": kvco / 1e6,
        "kvco_030": kvco_030 / 1e6,
        "kvco_090": kvco_090 / 1e6,
        "kvco_ratio": kvco_030 / kvco_090,
        "band_step_v_max": worst["band_step_v_max"],
        "band8g": band8g,
        "vlock8g_v": v8,
        "switch_v_max": switch_v,
        "vce_min": ratings[vce_at]["vce"],
        "vce_min_code": vce_at[0],
        "vce_min_vctrl_v": vce_at[1],
        "tail_vce_max": ratings[tail_at]["tail_vce"],
        "vce_max": ratings[worst["vce_max_at"]]["vce_max"],
        "vbc_max": ratings[worst["vbc_max_at"]]["vbc_max"],
        "rest_error_mv": abs(ratings[worst["error_at"]]["error"]) * 1e3,
        "tank_rest_mvppd": table[REST_CODE, REST_VCTRL][2] * 1e3,
        "startup_gain": gain,
    }
    for name, value in figures.items():
        if not np.isfinite(value):
            print(f"vco.py: {name} is not finite", file=sys.stderr)
            return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
