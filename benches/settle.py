"""Settling at one corner with a behavioural oscillator and /32 fitted to the corner."""
import os
import re
import sys

import numpy as np

sys.dont_write_bytecode = True
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import simulate  # noqa: E402
import vco  # noqa: E402

ROOT = os.getcwd()
STDCELLS = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.ref", "sg13g2_stdcell",
                        "spice", "sg13g2_stdcell.spice")

# Starting band at each corner (vco bench, last runs); the runs below decide.
FIRST_BAND = {"tt": 6, "ss": 3, "ff": 11}
FREF, RATIO = 250e6, 32
VSET = 0.6                  # the preset value on C1 and C2 (bias cell's vset, architecture)
SKEW_START = 300e-12        # fb's first rising edge behind ref's, before the fb driver's delay
T_STOP, T_STEP = 3e-6, 25e-12
T_FREQ, T_PHASE = 0.5e-6, 100e-9
LOCK_BOUND = 5e-12          # lock time: the last ref edge farther than this from the final offset
FAR_FROM_MID = 0.2          # a lock voltage farther than this from 0.60 V tries the neighbour


class SettleError(RuntimeError):
    """A run or a figure of the settle bench failed."""


# ---- OSCILLATOR FIT ----

def band_points(code, cache, **run_options):
    """Frequencies of code at vco.VCTRL, from vco.py's deck (run once a code); run_options go to
    vco.run."""
    if code not in cache:
        if not 0 <= code <= 15:
            raise SettleError(f"band {code} does not exist: 8.0 GHz lies outside the bank")
        fs = []
        for v in vco.VCTRL:
            f = vco.run(f"c{code:02d}_v{int(round(v * 100)):03d}", code, v, **run_options)[0]
            print(f"# band {code:2d} vctrl {v:.2f}: {f / 1e9:.5f} GHz", file=sys.stderr)
            fs.append(f)
        if not np.all(np.diff(fs) > 0):
            raise SettleError(f"band {code}: frequency not rising with vctrl: {fs}")
        cache[code] = np.array(fs)
    return cache[code]


def choose_band(corner, **run_options):
    """(band, lock voltage by its quadratic, {code: frequencies}) for 8.0 GHz at this corner."""
    cache = {}
    code = FIRST_BAND.get(corner, 6)
    for _ in range(4):
        fs = band_points(code, cache, **run_options)
        v = vco.lock_point(fs)
        if v is None:
            code += 1 if fs[0] > vco.F_TARGET else -1       # a higher code is lower in frequency
            continue
        if abs(v - 0.6) > FAR_FROM_MID:
            other = code + (1 if v < 0.6 else -1)
            if 0 <= other <= 15:
                v_other = vco.lock_point(band_points(other, cache, **run_options))
                if v_other is not None and abs(v_other - 0.6) < abs(v - 0.6):
                    return other, v_other, cache
        return code, v, cache
    raise SettleError(f"no band reaches 8.0 GHz within 0.25-0.95 V after trying {sorted(cache)}")


def fit_oscillator(code, v8, cache, **run_options):
    """Cubic f(vctrl) in GHz through the band's five points (three of the band, two at v8 +-50 mV)."""
    vs = list(vco.VCTRL)
    fs = list(cache[code])
    for name, v in (("fit_lo", v8 - 0.05), ("fit_hi", v8 + 0.05)):
        f = vco.run(name, code, v, **run_options)[0]
        print(f"# band {code:2d} vctrl {v:.3f}: {f / 1e9:.5f} GHz", file=sys.stderr)
        vs.append(v)
        fs.append(f)
    coef = np.polyfit(vs, np.array(fs) / 1e9, 3)
    grid = np.linspace(vco.VCTRL[0], vco.VCTRL[-1], 71)
    if not np.all(np.polyval(np.polyder(coef), grid) > 0):
        raise SettleError(f"band {code}: the fitted f(vctrl) does not rise over 0.25-0.95 V")
    residual = np.max(np.abs(np.polyval(coef, vs) - np.array(fs) / 1e9)) * 1e9
    roots = [r.real for r in np.roots(coef - np.array([0, 0, 0, vco.F_TARGET / 1e9]))
             if abs(r.imag) < 1e-9 and vco.VCTRL[0] <= r.real <= vco.VCTRL[-1]]
    if len(roots) != 1:
        raise SettleError(f"band {code}: the fit reaches 8.0 GHz at {roots}")
    vlock = roots[0]
    kvco = np.polyval(np.polyder(coef), vlock) * 1e9
    return coef, vlock, kvco, residual


# ---- SETTLING DECK ----

def subckt_ports(text, cell):
    found = re.search(rf"^\s*\.subckt\s+{cell}\b(.*(?:\n\+.*)*)", text, re.M | re.I)
    if not found:
        raise SettleError(f"the netlist holds no .subckt {cell}")
    words = found.group(1).replace("\n+", " ").split()
    return [w.lower() for w in words if "=" not in w and w.lower() != "params:"]


def pump_line(text):
    """The pump's instance, wired by its port names; iamp_ref only where the pump has that port."""
    wires = {"vdd": "vdd", "gnd": "0", "up": "up", "upb": "upb", "dn": "dn", "dnb": "dnb", "en": "en",
             "preset": "0", "vset": "vset", "icp_ref": "icp_ref", "iamp_ref": "iamp_ref",
             "trim0": "0", "trim1": "0", "trim2": "vdd", "vctrl": "vctrl"}
    ports = subckt_ports(text, "cp")
    unknown = [p for p in ports if p not in wires]
    if unknown:
        raise SettleError(f"cp has ports this deck does not wire: {unknown}")
    line = "xcp " + " ".join(wires[p] for p in ports) + " cp"
    if "iamp_ref" not in ports:
        line += "\n* the bias cell's iamp_ref has no user in this pump: it sinks from vdd\nviamp iamp_ref vdd 0"
    return line


# fb from the phase node ph (one unit a feedback cycle), through the kit's standard cells.
FB_DRIVER = """bfb fbi 0 v = {vdd}*0.5*(1 + tanh(8*sin(6.283185307*v(ph))))
xfb1 fbm fbi vdd 0 sg13g2_inv_2
xfb2 fb fbm vdd 0 sg13g2_inv_8
"""


def settle_deck(header, netlist, temp, coef, ph0, vstart, stop=T_STOP, step=T_STEP, tstep=1, dstep=0):
    c3, c2, c1, c0 = coef
    return f"""* settle bench: transistor bias, pfd, cp, lpf, vwin; behavioural oscillator and /32
.include {header}
.temp {temp:g}
.include {netlist}
.include {STDCELLS}

.param fref={FREF:g} tper={{1/fref}} tedge=20p rsrc=50
* ref's first rising edge starts at tref0; from tstep on it is moved by dstep (phase step).
* tstep must fall in a low half of both waves (a quarter period after a rising edge's period).
.param tref0={{tper/2}} tstep={tstep:.9g} dstep={dstep:.9g}
.param vstart={vstart:.6f} ph0={ph0:.9f}
.param c0={c0:.9e} c1={c1:.9e} c2={c2:.9e} c3={c3:.9e}

vcc vcc 0 {{vcc}}
vdd vdd 0 {{vdd}}

* REFERENCE
vra ra 0 pulse(0 {{vdd}} {{tref0}} {{tedge}} {{tedge}} {{tper/2-tedge}} {{tper}})
vrb rb 0 pulse(0 {{vdd}} {{tref0+dstep}} {{tedge}} {{tedge}} {{tper/2-tedge}} {{tper}})
bref refs 0 v = time < {{tstep}} ? v(ra) : v(rb)
rref refs ref {{rsrc}}

* BIAS, PFD, PUMP, FILTER, WINDOW
xbias vdd vcc 0 vdd vbn_cml icpb iamp_ref vset vlo vhi vbn_div vbn_div6 itap bias
vicp icp_ref icpb 0
ven en 0 pwl(0 0 20p {{vdd}})
xpfd vdd 0 ref fb en up upb dn dnb pfd
{pump_line(vco.netlist_text(netlist))}
xlpf vctrl 0 lpf
xvwin vdd 0 vdd vctrl vlo vhi lo hi vwin

* OSCILLATOR AND /32
* ph counts feedback cycles: f(vctrl)/32 in amperes into 1 F. f in GHz is the corner's fit,
* held within 0.1-1.1 V so that the cubic cannot turn over.
.func vclip(x) {{min(max(x, 0.1), 1.1)}}
bosc 0 ph i = 1e9*({{c0}} + {{c1}}*vclip(v(vctrl)) + {{c2}}*vclip(v(vctrl))^2 + {{c3}}*vclip(v(vctrl))^3)/{RATIO}
cph ph 0 1
rph ph 0 1g
{FB_DRIVER}
* START
* The operating point uses the default solver: KLU pivots onto singular nodes of the bias cell.
.ic v(vctrl)={{vstart}} v(xlpf.nz)={{vstart}} v(ph)={{ph0}}
* trtol 20 and reltol 2e-3 cut the run's time and moved no fb edge by 0.1 ps. No bypass: with it
* the operating point failed at ss once the bias cell's low-current HBTs ran without self-heating.
.options trtol=20 reltol=2e-3

.control
save ref fb vctrl ph lo hi vset i(vicp)
tran {step:g} {stop:g} 0 {step:g}
set wr_singlescale
set wr_vecnames
let icpm = i(vicp)
wrdata settle_wave.txt ref fb vctrl ph lo hi vset icpm
.endc
.end
"""


# ---- FIGURES ----

def figures_from(wave, vdd, vstart):
    """Figures of the settling run; raises SettleError after filling what it could measure."""
    t = wave["time"]
    found, failed = {}, []

    start = {"vctrl_start_v": wave["vctrl"][0], "vset_v": wave["vset"][0], "icp_ref_ua": wave["icpm"][0] * 1e6}
    found.update(start)
    if abs(start["vctrl_start_v"] - vstart) > 2e-3:
        failed.append(f"vctrl starts at {start['vctrl_start_v']:.4f} V, not at {vstart:.4f} V")
    if not 5 < start["icp_ref_ua"] < 50:
        failed.append(f"icp_ref sinks {start['icp_ref_ua']:.2f} uA at the start: the bias has not started")

    t_end = t[-1]
    if t_end < T_STOP * (1 - 1e-6):
        raise SettleError(f"the run stopped at {t_end:g} s")
    t_ref, error = measure.phase_error(t, wave["ref"], wave["fb"], vdd / 2)

    def attempt(name, scale, work):
        try:
            found[name] = work() * scale
        except measure.MeasureError as err:
            failed.append(f"{name}: {err}")

    attempt("start_error_ps", 1e12, lambda: measure.phase_offset(t_ref, error, None, t_ref[0], least=1))
    attempt("freq_err_signed_ppm", 1, lambda: measure.phase_freq_err_ppm(
        t, wave["ph"], wave["ref"], vdd / 2, t_end - T_FREQ, t_end))
    if "freq_err_signed_ppm" in found:
        found["freq_err_ppm"] = abs(found["freq_err_signed_ppm"])
    attempt("phase_pp_ps", 1e12, lambda: measure.phase_pp(t_ref, error, t_end - T_PHASE, t_end))
    attempt("phase_offset_ps", 1e12, lambda: measure.phase_offset(t_ref, error, t_end - T_PHASE, t_end))
    if "phase_offset_ps" in found:
        offset = found["phase_offset_ps"] * 1e-12
        attempt("lock_time_ns", 1e9, lambda: measure.lock_time(t_ref, error - offset, LOCK_BOUND))
    late = t >= t_end - T_PHASE
    found["vctrl_final"] = float(np.trapezoid(wave["vctrl"][late], t[late]) / (t[late][-1] - t[late][0]))
    found["vwin_inside"] = float(wave["lo"][-1] < vdd / 2 and wave["hi"][-1] < vdd / 2)
    if "start_error_ps" in found and abs(found["start_error_ps"]) < 200:
        failed.append(f"the start's phase error is {found['start_error_ps']:.1f} ps, under 200 ps")
    return found, failed


def main():
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        rundir = os.environ["SIGNOFF_DIR"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        corner = os.environ.get("SIGNOFF_CORNER", "tt")
        temp = float(os.environ.get("SIGNOFF_TEMP", "27"))
    except (KeyError, ValueError) as error:
        print(f"settle.py: the environment lacks {error}", file=sys.stderr)
        return 2
    os.makedirs(rundir, exist_ok=True)
    names = ("PROCESS", "VDD", "VCC", "TEMP", "RES", "CAP", "HBT")
    print("# corner " + corner + ": " + ", ".join(f"{n.lower()} {os.environ.get('SIGNOFF_' + n, '-')}"
                                                  for n in names), file=sys.stderr)
    figures, failed = {"temp_c": temp, "vdd_v": vdd}, []
    if os.environ.get("SIGNOFF_VCC"):
        figures["vcc_v"] = float(os.environ["SIGNOFF_VCC"])
    try:
        band, v8, cache = choose_band(corner)
        coef, vlock, kvco, residual = fit_oscillator(band, v8, cache)
        figures.update(band=band, vlock_fit_v=vlock, kvco_mhz_per_v=kvco / 1e6, fit_residual_khz=residual / 1e3)
        f_start = np.polyval(coef, VSET) * 1e9
        figures["f_start_ghz"] = f_start / 1e9

        # fb rises where ph passes a whole number: put that SKEW_START behind ref's first crossing.
        t_ref0 = 0.5 / FREF + 10e-12
        ph0 = 1.0 - f_start / RATIO * (t_ref0 + SKEW_START)
        simulate.ngspice(rundir, "settle", settle_deck(header, netlist, temp, coef, ph0, VSET))
        vco.check_temp("settle", open(os.path.join(rundir, "settle.log")).read(), temp)
        wave = measure.read_wrdata(os.path.join(rundir, "settle_wave.txt"))
        found, failed = figures_from(wave, vdd, VSET)
        figures.update(found)
    except (SettleError, simulate.BenchError, measure.MeasureError, RuntimeError, OSError) as error:
        failed.append(str(error))
    for name, number in figures.items():
        print(f"{name} = {number:.6g}")
    if failed:
        for reason in failed:
            print(f"settle.py: {reason}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
