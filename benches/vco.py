"""Oscillator bench (a signoff command bench): the vco's bands, swing, gain and drift.

For every band code at vctrl 0.25, 0.60 and 0.95 V it writes a plain ngspice deck (the corner's
header, the bench's netlist, top/coil.sp), runs it for 6 ns with a 2.5 ps maximum step (50 a
cycle at 8 GHz), kicked by a 40 ps current pulse across the tank so that it starts at once, and
measures the frequency from interpolated zero crossings of v(tankp, tankn) and the buffer's
differential peak-to-peak over the last 3.5 ns (amplitude and frequency settle within 2 ns of the
kick, doc/notes/vco-kick.md; the other benches' short runs keep 16 ns by default). Then it finds the code that reaches 8.0 GHz nearest mid-range (from a quadratic
through each code's three points), runs it at that vctrl +-0.05 V (Kvco, and the refined lock
voltage) and at the corner's temperature +-10 K (drift, each run's log checked for the
temperature it ran at). One ngspice run at a time: 52 transients and one operating point of
the bias cell per temperature.

Environment (set by signoff, or by hand): SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR,
SIGNOFF_TEMP, SIGNOFF_VDD, SIGNOFF_VCC; ngspice reads its .spiceinit from SPICE_USERINIT_DIR.
The working directory at start is the project's root. vdd and vcc come from the header's
params ({vdd}, {vcc}); the SIGNOFF_VDD/_VCC values are only written into the table.

Prints "name = number": f_low_ghz f_high_ghz overlap_steps swing_mvppd drift_ppm_per_k
kvco_mhz_per_v band_step_v_max band8g vlock8g_v. Writes vco_table.csv in SIGNOFF_DIR (the
tuning curves that doc/plots/plot_vco.py draws). Exits non-zero if a run fails or a figure cannot
be measured.
"""
import csv
import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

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


def measured_from(stop):
    return stop - min(T_MEAS, stop - T_SETTLE)


VBN_AT_TEMP = {}


def vbn_from_bias(temp):
    """vbn_cml of the real bias cell at temp: one operating point, the oscillator as its load."""
    if temp in VBN_AT_TEMP:
        return VBN_AT_TEMP[temp]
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
        "Xvco vcc vdd 0 vctrl 0 0 0 0 en tankp tankn outp outn vbn_cml vco",
        "Xcoil tankp tankn vcc coil",
        "* the bias cell, en = vdd; its pump references (current sinks) fed from vdd, vset/vlo/vhi open",
        "Xbias vdd vcc 0 vdd vbn_cml icpr iampr vset vlo vhi bias",
        "Vicpr icpr 0 {vdd}",
        "Viampr iampr 0 {vdd}",
        ".control",
        "op",
        "echo vbn_op = $&v(vbn_cml)",
        ".endc",
        ".end",
    ]
    path = os.path.join(RUNDIR, name)
    with open(path + ".sp", "w") as stream:
        stream.write("\n".join(lines) + "\n")
    with open(path + ".log", "w") as log:
        done = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=RUNDIR, stdout=log,
                              stderr=subprocess.STDOUT)
    text = open(path + ".log").read()
    found = re.search(r"^vbn_op = (\S+)", text, re.M)
    if done.returncode != 0 or re.search(r"^\s*Error", text, re.M | re.I) or not found:
        raise RuntimeError(f"{name}: the bias cell's operating point failed (see {path}.log)")
    check_temp(name, text, temp)
    value = float(found.group(1))
    if not 0.6 < value < 1.2:
        raise RuntimeError(f"{name}: vbn_cml = {value:.4f} V, not a CML tail bias")
    VBN_AT_TEMP[temp] = value
    print(f"# vbn_cml from the bias cell at {temp:g} C: {value:.4f} V", file=sys.stderr)
    return value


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
    lines += [f"* vbn_cml: the bias cell's operating point at {temp:g} C (run bias_*.sp)",
              f"Vbn vbn_cml 0 {vbn_from_bias(temp):.6f}"]
    return lines


def deck(name, code, vctrl, temp, step=T_STEP, max_step=T_STEP, stop=T_STOP, window=None, options=""):
    start = measured_from(stop) if window is None else stop - window
    bits = [("{vdd}" if (code >> i) & 1 else "0") for i in range(4)]
    lines = [
        f"* vco bench run {name}: code {code}, vctrl {vctrl:.4f} V, {temp:g} C",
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
        "Xvco vccvco vdd 0 vctrl b0 b1 b2 b3 en tankp tankn outp outn vbn_cml vco",
        "Xcoil tankp tankn vccvco coil",
        "* kick: 2 mA for 40 ps across the tank, so that the oscillation starts at once",
        "Ikick tankn tankp pulse(0 2m 0 10p 10p 40p 1)",
        *load_lines(temp),
        *([options] if options else []),
        f".tran {step:g} {stop:g} 0 {max_step:g}",
        ".control",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {name}.dat v(tankp) v(tankn) v(outp) v(outn)",
        f"meas tran icc avg i(Vccvco) from={start:g} to={stop:g}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run(name, code, vctrl, temp=TEMP, step=T_STEP, max_step=T_STEP, stop=T_STOP, window=None, options="",
        steps=None):
    """One ngspice run; returns (frequency in Hz, buffer swing in Vppd, tank swing in Vppd, and the
    oscillator's own current from vcc), measured over the run's last window seconds (by default
    T_MEAS, or from T_SETTLE on in a shortened run); steps, a list, receives the time steps of the
    measured window."""
    start = measured_from(stop) if window is None else stop - window
    path = os.path.join(RUNDIR, name)
    with open(path + ".sp", "w") as stream:
        stream.write(deck(name, code, vctrl, temp, step, max_step, stop, window, options))
    with open(path + ".log", "w") as log:
        done = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=RUNDIR, stdout=log,
                              stderr=subprocess.STDOUT)
    text = open(path + ".log").read()
    if done.returncode != 0 or re.search(r"^\s*(Error|doAnalyses:)", text, re.M | re.I):
        raise RuntimeError(f"{name}: ngspice failed (see {path}.log)")
    check_temp(name, text, temp)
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
    return f, float(np.ptp(out[late])), float(np.ptp(tank[late])), -float(icc.group(1))


def curve(fs):
    """Quadratic through the three (vctrl, f) points of one code."""
    return np.polyfit(VCTRL, fs, 2)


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


def lock_pair(code, v_lo, v_hi, tag):
    """Runs code at v_lo and v_hi: (kvco, the vctrl at F_TARGET on their line, f_lo, f_hi)."""
    f_lo = run(f"lock_c{code:02d}_lo{tag}", code, v_lo)[0]
    f_hi = run(f"lock_c{code:02d}_hi{tag}", code, v_hi)[0]
    kvco = (f_hi - f_lo) / (v_hi - v_lo)
    if not kvco > 0:
        raise RuntimeError(f"code {code}: no gain between {v_lo:.3f} and {v_hi:.3f} V")
    vlock = v_lo + (F_TARGET - f_lo) / kvco
    print(f"# code {code}: {f_lo / 1e9:.4f} and {f_hi / 1e9:.4f} GHz at {v_lo:.3f} and "
          f"{v_hi:.3f} V, 8.0 GHz at {vlock:.4f} V", file=sys.stderr)
    return kvco, vlock, f_lo, f_hi


def find_lock(process, half=0.05, v_range=(0.30, 0.90), tries=4):
    """Band, gain and lock voltage at F_TARGET from short runs (the spur and pfdcp benches).

    Starting at the process's FIRST_POINT (tt's for another), each band is run at v_mid +- half;
    a band whose lock voltage lies outside v_range gives way to its neighbour (a higher code is
    lower in frequency), run at 0.60 V +- half. The gain is then measured at the lock voltage
    +- half, unless the pair run already lies within 0.02 V of being centred on it. Returns
    (code, vlock, kvco in Hz/V, f_low, f_high)."""
    code, v_mid = FIRST_POINT.get(process, FIRST_POINT["tt"])
    seen = set()
    while len(seen) < tries and code in CODES and code not in seen:
        seen.add(code)
        kvco, vlock, f_lo, f_hi = lock_pair(code, v_mid - half, v_mid + half, "")
        if not v_range[0] <= vlock <= v_range[1]:
            code += 1 if vlock < v_range[0] else -1
            v_mid = 0.60
        else:
            if abs(vlock - v_mid) > 0.02:
                centre = vlock
                kvco, vlock, f_lo, f_hi = lock_pair(code, centre - half, centre + half, "2")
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


def main():
    os.makedirs(RUNDIR, exist_ok=True)
    print(f"# vco bench: loads {LOADS}, vbn_cml {VBN}, temp {TEMP:g} C, header {HEADER}", file=sys.stderr)
    table = {}
    try:
        for code in CODES:
            for v in VCTRL:
                table[code, v] = run(f"c{code:02d}_v{int(round(v * 100)):03d}", code, v,
                                     stop=TABLE_STOP, window=TABLE_WINDOW)
                f, sw, tk, icc = table[code, v]
                print(f"# code {code:2d} vctrl {v:.2f}: {f / 1e9:.4f} GHz, buffer {sw * 1e3:.0f} "
                      f"mVppd, tank {tk * 1e3:.0f} mVppd, Icc {icc * 1e3:.2f} mA", file=sys.stderr)

        freq = {code: np.array([table[code, v][0] for v in VCTRL]) for code in CODES}
        f_low, f_high, overlaps, steps_v = band_figures(freq)
        swing = min(table[k][1] for k in table)

        band8g, v8 = band_for(freq)
        kvco, v8 = gain_at(band8g, v8, lambda name, code, v: run(name, code, v, stop=TABLE_STOP,
                                                                  window=TABLE_WINDOW)[0])
        f_cold = run("drift_cold", band8g, v8, TEMP - 10, stop=TABLE_STOP, window=TABLE_WINDOW)[0]
        f_hot = run("drift_hot", band8g, v8, TEMP + 10, stop=TABLE_STOP, window=TABLE_WINDOW)[0]
        drift = (f_hot - f_cold) / 20.0 / (0.5 * (f_hot + f_cold)) * 1e6
    except (RuntimeError, measure.MeasureError, OSError) as error:
        print(f"vco.py: {error}", file=sys.stderr)
        return 1

    with open(os.path.join(RUNDIR, "vco_table.csv"), "w", newline="") as stream:
        out = csv.writer(stream)
        out.writerow(["code", "vctrl_v", "f_ghz", "swing_mvppd", "tank_mvppd", "icc_vco_ma",
                      "corner", "temp_c", "vdd_v", "vcc_v", "loads", "vbn"])
        for (code, v), (f, sw, tk, icc) in sorted(table.items()):
            out.writerow([code, f"{v:.2f}", f"{f / 1e9:.5f}", f"{sw * 1e3:.1f}", f"{tk * 1e3:.1f}",
                          f"{icc * 1e3:.3f}", CORNER, f"{TEMP:g}", VDD, VCC, LOADS, VBN])

    figures = {
        "f_low_ghz": f_low / 1e9,
        "f_high_ghz": f_high / 1e9,
        "overlap_steps": min(overlaps),
        "swing_mvppd": swing * 1e3,
        "drift_ppm_per_k": drift,
        "kvco_mhz_per_v": kvco / 1e6,
        "band_step_v_max": max(steps_v),
        "band8g": band8g,
        "vlock8g_v": v8,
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
