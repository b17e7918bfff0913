"""The jitter budget at one corner, an estimate from small-signal noise shaped by the fitted loop."""
import math
import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, HERE)
import loop_design  # noqa: E402
import measure  # noqa: E402
import simulate  # noqa: E402

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
FREF = 250e6
RATIO = 32
F_TARGET = 8.0e9
F_LOW, F_HIGH = 1e4, 1e8            # the jitter row's band
NOISE_SWEEP = "dec 20 1e3 1e9"
TANK_SPAN = (5e9, 11e9)
TANK_POINTS = 1201
GAMMA = 0.5                         # shot noise 2qIc over 4kT gm for a bipolar device
KICKS = 24
KICK_CHARGE = 5e-15                 # C, about 1% of the tank's charge swing
KICK_WIDTH = 2e-12
KICK_SPACING = 10                   # periods between kicks, for the amplitude to settle
KICK_START = 3e-9
KICK_STEP = 2e-12

# The dividers with the PFD, and the /2 with the output buffer, are taken at their allocations
# (architecture's jitter row), because no bench of theirs simulates noise yet.
ALLOCATED_S = {"dividers": 0.3e-12, "outbuf": 0.2e-12}

SOURCES = ("pump", "filter", "vco")


class BudgetError(RuntimeError):
    """A run failed, or a spectrum or figure is unusable."""


# ---- SPECTRA ----

def gated(on, off, duty):
    """Mean spectrum of a source switched between two states, on for a fraction duty of every
    reference period. For noise that is white over many reference harmonics, gating by a 0/1
    window keeps the window's mean square, which is duty."""
    if not 0 <= duty <= 1:
        raise BudgetError(f"duty {duty} lies outside 0-1")
    return duty * np.asarray(on) + (1 - duty) * np.asarray(off)


def band_grid(points=801):
    return np.logspace(math.log10(F_LOW), math.log10(F_HIGH), points)


def resample(f_sim, s_sim, f, name):
    """A simulated spectrum interpolated log-log onto f; it must cover f and be finite and positive."""
    f_sim, s_sim = np.asarray(f_sim, float), np.asarray(s_sim, float)
    if len(f_sim) < 2 or f_sim.shape != s_sim.shape:
        raise BudgetError(f"{name}: no spectrum")
    if not (np.all(np.isfinite(s_sim)) and np.all(s_sim > 0)):
        raise BudgetError(f"{name}: the spectrum is not finite and positive")
    if f_sim[0] > f[0] * (1 + 1e-9) or f_sim[-1] < f[-1] * (1 - 1e-9):
        raise BudgetError(f"{name}: the spectrum spans {f_sim[0]:g}-{f_sim[-1]:g} Hz, not {f[0]:g}-{f[-1]:g}")
    return np.exp(np.interp(np.log(f), np.log(f_sim), np.log(s_sim)))


def integrate(f, s):
    """Integral of the one-sided spectrum s over f (trapezoids in f)."""
    return float(np.trapezoid(s, f))


def jitter_s(f, s_phi, f_carrier):
    """rms jitter (s) of a carrier at f_carrier from its one-sided phase spectrum (rad^2/Hz). A
    frequency divider leaves it unchanged, so the /2 output's jitter is the oscillator's."""
    return math.sqrt(integrate(f, s_phi)) / (2 * math.pi * f_carrier)


# ---- LOOP SHAPING ----

def shaping(f, icp, r, c1, c2, kvco, n=RATIO):
    """Transfer (squared magnitude) of each source's spectrum to the oscillator's phase (rad^2/Hz):
    the pump's current noise (A^2/Hz), the open-circuit noise voltage at vctrl (V^2/Hz) and the free
    oscillator's phase noise (rad^2/Hz)."""
    g = loop_design.open_loop(f, icp, r, c1, c2, kvco, n)
    low_pass = np.abs(g / (1 + g)) ** 2
    high_pass = np.abs(1 / (1 + g)) ** 2
    return {
        "pump": (2 * math.pi * n / icp) ** 2 * low_pass,
        "filter": (kvco / np.asarray(f)) ** 2 * high_pass,
        "vco": high_pass,
    }


# ---- OSCILLATOR ----

def noise_factor(amplitude, temp_c):
    """The pair's and tail's noise over the tank's own (Rael and Abidi's form). The tail term takes
    the tail's gm at the pair's average current, I = pi V0 / (4 R), without degeneration, an upper
    bound."""
    vt = BOLTZMANN * (temp_c + 273.15) / CHARGE
    return 1 + GAMMA + GAMMA * math.pi * amplitude / (9 * vt)


def oscillator_phase_noise(f, f0, q, rp, amplitude, temp_c):
    """Free-running phase spectrum (rad^2/Hz, one-sided, twice L(f)) from the tank's Q alone."""
    kt = BOLTZMANN * (temp_c + 273.15)
    factor = noise_factor(amplitude, temp_c)
    ssb = 4 * factor * kt * rp / amplitude ** 2 * (f0 / (2 * q * np.asarray(f))) ** 2
    return 2 * ssb, factor


def sensitivity_phase_noise(f, mean_square, tank_noise, factor):
    """Free-running phase spectrum (rad^2/Hz) from the impulse sensitivity: a white current noise
    S (A^2/Hz) across the tank moves the phase at h(t) i(t) rad/s, so S_phi = <h^2> F S / (2 pi f)^2."""
    return mean_square * factor * tank_noise / (2 * math.pi * np.asarray(f)) ** 2


def kick_times(period, count=KICKS, spacing=KICK_SPACING, start=KICK_START):
    """Kick instants, each 1/count of a period later in the cycle than the one before."""
    return start + np.arange(count) * (spacing + 1 / count) * period


def kick_sensitivity(t_ref, v_ref, t_kick, v_kick, times, charge):
    """(phase in the cycle in rad, phase shift per charge in rad/C) of each kick, from the rising
    zero crossings of the tank's voltage with and without the kicks. Each shift is the change of
    the crossings' mean delay over the three periods before the kick and before the next one."""
    edges_ref = measure.crossings(t_ref, v_ref, 0.0, "rise")
    edges_kick = measure.crossings(t_kick, v_kick, 0.0, "rise")
    count = min(len(edges_ref), len(edges_kick))
    edges_ref, delay = edges_ref[:count], edges_kick[:count] - edges_ref[:count]
    period = float(np.median(np.diff(edges_ref)))
    if np.max(np.abs(delay)) > 0.25 * period:
        raise BudgetError("a kick moved the oscillation by more than a quarter period: not small")
    ends = list(times[1:]) + [edges_ref[-1] + period / 2]

    def settled(until):
        chosen = (edges_ref < until) & (edges_ref >= until - 3 * period)
        if chosen.sum() < 2:
            raise BudgetError(f"fewer than two crossings before {until * 1e9:.3f} ns")
        return float(delay[chosen].mean())

    phases, shifts = [], []
    for time, end in zip(times, ends):
        before = edges_ref[edges_ref <= time]
        if not len(before):
            raise BudgetError(f"no crossing before the kick at {time * 1e9:.3f} ns")
        phases.append(2 * math.pi * (((time + KICK_WIDTH / 2 - before[-1]) / period) % 1))
        shifts.append(-2 * math.pi * (settled(end) - settled(time)) / period / charge)
    return np.array(phases), np.array(shifts)


def cycle_mean_square(phases, values):
    """Mean of values^2 over one cycle, trapezoids over the sorted phases with the wrap."""
    order = np.argsort(phases)
    x = np.concatenate((phases[order], [phases[order][0] + 2 * math.pi]))
    y = np.concatenate((values[order], [values[order][0]])) ** 2
    return float(np.trapezoid(y, x) / (2 * math.pi))


def tank_figures(f, z):
    """(resonance, quality factor, parallel resistance) from the magnitude of the tank's impedance
    over f: the peak and its -3 dB width."""
    mag = np.abs(np.asarray(z))
    k = int(np.argmax(mag))
    if k == 0 or k == len(mag) - 1:
        raise BudgetError(f"the tank's impedance peaks at the sweep's end ({f[k] / 1e9:.3f} GHz)")
    level = mag[k] / math.sqrt(2)
    below = np.nonzero(mag[:k] < level)[0]
    above = np.nonzero(mag[k:] < level)[0]
    if not len(below) or not len(above):
        raise BudgetError("the tank's -3 dB points lie outside the sweep")
    i, j = below[-1], k + above[0]
    f1 = np.interp(level, [mag[i], mag[i + 1]], [f[i], f[i + 1]])
    f2 = np.interp(level, [mag[j], mag[j - 1]], [f[j], f[j - 1]])
    return float(f[k]), float(f[k] / (f2 - f1)), float(mag[k])


# ---- DECKS ----

def noise_spectrum(rundir, name, text):
    """Runs a deck whose control writes name.txt from noise1's onoise_spectrum; returns (f, V^2/Hz)."""
    simulate.ngspice(rundir, name, text)
    data = measure.read_wrdata(os.path.join(rundir, name + ".txt"))
    f = data[next(iter(data))]
    spectrum = data["onoise_spectrum"]
    return f, np.asarray(spectrum) ** 2


def pump_deck(header, netlist, cp_line, vhold, state):
    """The bias cell and the pump, both switch pairs in state (on or off), vctrl held at vhold; the
    current into vctrl appears as a voltage at sense (1 V/A)."""
    levels = {"on": ("{vdd}", "0"), "off": ("0", "{vdd}")}[state]
    return f"""* noise budget: the pump's output current noise, switches {state}
.include {header}
.include {netlist}
vcc vcc 0 {{vcc}}
vdd vdd 0 {{vdd}}
xbias vdd vcc 0 vdd vbn_cml icp_ref iamp_ref vset vlo vhi vbn_div vbn_div6 itap bias
{cp_line}
vup up 0 {levels[0]}
vupb upb 0 {levels[1]}
vdn dn 0 {levels[0]}
vdnb dnb 0 {levels[1]}
vhold vctrl 0 dc {vhold:.5f} ac 1
hsense sense 0 vhold 1
.control
set wr_vecnames
noise v(sense) vhold {NOISE_SWEEP}
setplot noise1
wrdata pump_{state}.txt onoise_spectrum
.endc
.end
"""


def filter_deck(header, netlist):
    """The filter alone with vctrl open (fed through a noiseless 1 Tohm): its noise voltage there."""
    return f"""* noise budget: the filter's open-circuit noise at vctrl
.include {header}
.include {netlist}
xlpf vctrl 0 lpf
rfeed vctrl vb 1e12 noisy=0
vb vb 0 dc 0.6 ac 1
.control
set wr_vecnames
noise v(vctrl) vb {NOISE_SWEEP}
setplot noise1
wrdata filter.txt onoise_spectrum
.endc
.end
"""


def kick_deck(name, code, vctrl, temp, times, charge):
    """The vco bench's circuit at the lock point with charge kicks across the tank at times; a
    charge of 0 keeps the same breakpoints, so both runs take the same time steps until the first kick."""
    import vco

    peak = charge / KICK_WIDTH * 2
    points = ["0 0"]
    for time in times:
        points += [f"{time:.6e} 0", f"{time + KICK_WIDTH / 2:.6e} {peak:.6e}", f"{time + KICK_WIDTH:.6e} 0"]
    stop = times[-1] + (KICK_SPACING + 1) * (times[1] - times[0]) / KICK_SPACING
    lines = [
        *vco.circuit_lines(f"run {name}", code, vctrl, temp),
        "Istart tankn tankp pulse(0 2m 0 10p 10p 40p 1)",
        "Ikicks tankn tankp pwl(" + " ".join(points) + ")",
        *vco.load_lines(temp),
        simulate.TOLERANCES,
        f".tran {KICK_STEP:g} {stop:g} 0 {KICK_STEP:g}",
        ".control",
        simulate.KLU + "run",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {name}.dat v(tankp) v(tankn)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def tank_deck(header, netlist, code, vctrl, itap):
    """The oscillator with its coil, driven across tankp-tankn by 1 A: its impedance, and its own
    noise voltage there. en is high, so the bank's levels and the varactor's taps are those of
    operation, and vbn_cml is 0 V, so the pair's tail, the buffer and the detector carry no current."""
    bits = [("{vdd}" if (code >> i) & 1 else "0") for i in range(4)]
    return f"""* noise budget: the tank's impedance, code {code}, vctrl {vctrl:.4f} V
.include {header}
.include {netlist}
.include {os.path.join(ROOT, "top", "coil.sp")}
vcc vcc 0 {{vcc}}
vdd vdd 0 {{vdd}}
vctrl vctrl 0 {vctrl:.5f}
vb0 b0 0 {bits[0]}
vb1 b1 0 {bits[1]}
vb2 b2 0 {bits[2]}
vb3 b3 0 {bits[3]}
ven en 0 {{vdd}}
vbn vbn_cml 0 0
itap vcc itap {itap:.6e}
xvco vcc vdd 0 vctrl b0 b1 b2 b3 en tankp tankn outp outn vbn_cml itap vco
xcoil tankp tankn vcc coil
idrive tankn tankp dc 0 ac 1
.control
set wr_vecnames
set wr_singlescale
ac lin {TANK_POINTS} {TANK_SPAN[0]:g} {TANK_SPAN[1]:g}
let zr = real(v(tankp) - v(tankn))
let zi = imag(v(tankp) - v(tankn))
wrdata tank.txt zr zi
noise v(tankp, tankn) idrive lin {TANK_POINTS} {TANK_SPAN[0]:g} {TANK_SPAN[1]:g}
setplot noise1
wrdata tank_noise.txt onoise_spectrum
.endc
.end
"""


# ---- BUDGET ----

def measure_corner(rundir, header, netlist):
    """Every simulated input of the budget at this corner."""
    import fit
    import vco

    cache = {}
    band = fit.oscillator(cache, (F_TARGET,))[0]
    code, vlock, kvco = band["code"], band["vlock_v"], band["kvco_hz_per_v"]
    try:
        f_lock, _, tank_ppd, _ = vco.run("vco_lock", code, vlock, stop=fit.VCO_STOP)
    except RuntimeError as error:
        raise BudgetError(str(error)) from None

    iup, idn = fit.pump_currents(rundir, header, netlist)
    icp = 0.5 * (float(np.interp(vlock, fit.SWEEP, iup)) + float(np.interp(vlock, fit.SWEEP, idn)))
    r, c1, c2 = fit.filter_values(rundir, header, netlist)
    width = fit.reset_width(rundir, header, netlist, vlock)

    line = fit.cp_line(netlist, en="vdd")
    pump_on = noise_spectrum(rundir, "pump_on", pump_deck(header, netlist, line, vlock, "on"))
    pump_off = noise_spectrum(rundir, "pump_off", pump_deck(header, netlist, line, vlock, "off"))
    filter_v = noise_spectrum(rundir, "filter", filter_deck(header, netlist))

    simulate.ngspice(rundir, "tank", tank_deck(header, netlist, code, vlock, vco.vbn_from_bias(vco.TEMP)[1]))
    data = measure.read_wrdata(os.path.join(rundir, "tank.txt"))
    f_tank = data[next(iter(data))]
    z = data["zr"] + 1j * data["zi"]
    f0, q, rp = tank_figures(f_tank, z)
    noise = measure.read_wrdata(os.path.join(rundir, "tank_noise.txt"))["onoise_spectrum"]
    if len(noise) != len(z):
        raise BudgetError("tank: the noise sweep and the impedance sweep differ in length")
    peak = int(np.argmax(np.abs(z)))
    tank_noise = float(noise[peak] ** 2 / np.abs(z[peak]) ** 2)

    temp_c = float(os.environ.get("SIGNOFF_TEMP", "27"))
    times = kick_times(1 / f_lock)
    waves = []
    for name, charge in (("kick_none", 0.0), ("kick", KICK_CHARGE)):
        try:
            vco.ngspice(name, kick_deck(name, code, vlock, temp_c, times, charge), temp_c)
        except RuntimeError as error:
            raise BudgetError(str(error)) from None
        wave = measure.read_wrdata(os.path.join(rundir, name + ".dat"))
        waves.append((wave["time"], wave["v(tankp)"] - wave["v(tankn)"]))
    phases, shifts = kick_sensitivity(*waves[0], *waves[1], times, KICK_CHARGE)

    return {"code": code, "vlock": vlock, "kvco": kvco, "f_lock": f_lock, "amplitude": tank_ppd / 2,
            "icp": icp, "r": r, "c1": c1, "c2": c2, "reset_width": width,
            "pump_on": pump_on, "pump_off": pump_off, "filter": filter_v,
            "f0_tank": f0, "q": q, "rp": rp, "tank_noise": tank_noise,
            "kick_phases": phases, "kick_shifts": shifts}


def budget(inputs, temp_c, f=None):
    """Phase spectra (rad^2/Hz at the oscillator) by source, and the jitter of each and of all."""
    f = band_grid() if f is None else f
    duty = inputs["reset_width"] * FREF
    on = resample(*inputs["pump_on"], f, "pump on")
    off = resample(*inputs["pump_off"], f, "pump off")
    vctrl_noise = resample(*inputs["filter"], f, "filter")
    factor = noise_factor(inputs["amplitude"], temp_c)
    mean_square = cycle_mean_square(inputs["kick_phases"], inputs["kick_shifts"])
    free = sensitivity_phase_noise(f, mean_square, inputs["tank_noise"], factor)
    tank_q_form, _ = oscillator_phase_noise(f, inputs["f_lock"], inputs["q"], inputs["rp"],
                                            inputs["amplitude"], temp_c)
    h = shaping(f, inputs["icp"], inputs["r"], inputs["c1"], inputs["c2"], inputs["kvco"])
    spectra = {
        "pump": gated(on, off, duty) * h["pump"],
        "filter": vctrl_noise * h["filter"],
        "vco": free * h["vco"],
    }
    jitter = {name: jitter_s(f, spectra[name], inputs["f_lock"]) for name in SOURCES}
    jitter.update(ALLOCATED_S)
    jitter["total"] = math.sqrt(sum(value ** 2 for value in jitter.values()))
    extra = {"duty": duty, "noise_factor": factor, "sensitivity_rms": math.sqrt(mean_square),
             "pump_on_s": jitter_s(f, on * h["pump"], inputs["f_lock"]),
             "vco_tank_q_s": jitter_s(f, tank_q_form * h["vco"], inputs["f_lock"])}
    return f, spectra, jitter, extra


def write_spectra(path, f, spectra):
    with open(path, "w") as stream:
        stream.write("frequency " + " ".join(SOURCES) + "\n")
        for k, frequency in enumerate(f):
            stream.write(f"{frequency:.6e} " + " ".join(f"{spectra[name][k]:.6e}" for name in SOURCES) + "\n")


def main():
    try:
        header, netlist, rundir, _ = simulate.environment()
    except simulate.BenchError as error:
        print(f"budget.py: {error}", file=sys.stderr)
        return 2
    temp_c = float(os.environ.get("SIGNOFF_TEMP", "27"))
    import fit

    try:
        inputs = measure_corner(rundir, header, netlist)
        f, spectra, jitter, extra = budget(inputs, temp_c)
    except (BudgetError, fit.FitError, simulate.BenchError, measure.MeasureError, OSError) as error:
        print(f"budget.py: {error}", file=sys.stderr)
        return 1
    write_spectra(os.path.join(rundir, "noise_by_source.txt"), f, spectra)

    print("# an estimate: rms jitter at the /2 output, 10 kHz-100 MHz, reference ideal", file=sys.stderr)
    print(f"# band {inputs['code']}, lock {inputs['vlock']:.4f} V, Kvco {inputs['kvco'] / 1e6:.1f} MHz/V, "
          f"Icp {inputs['icp'] * 1e6:.1f} uA, R {inputs['r'] / 1e3:.2f} kohm, C1 {inputs['c1'] * 1e12:.1f} pF, "
          f"C2 {inputs['c2'] * 1e12:.2f} pF", file=sys.stderr)
    print(f"# pump on for {inputs['reset_width'] * 1e12:.1f} ps a period (duty {extra['duty']:.4f}); "
          f"unweighted on-state share {extra['pump_on_s'] * 1e12:.3f} ps", file=sys.stderr)
    print(f"# tank: Q {inputs['q']:.2f}, Rp {inputs['rp']:.0f} ohm differential at {inputs['f0_tank'] / 1e9:.3f} GHz, "
          f"noise {math.sqrt(inputs['tank_noise']) * 1e12:.2f} pA/rtHz there (pair and buffer off); "
          f"amplitude {inputs['amplitude']:.3f} V differential", file=sys.stderr)
    print(f"# oscillator: rms impulse sensitivity {extra['sensitivity_rms']:.4g} rad/C from {KICKS} kicks of "
          f"{KICK_CHARGE * 1e15:g} fC (largest {np.max(np.abs(inputs['kick_shifts'])):.4g}); the pair's and tail's "
          f"noise as a factor {extra['noise_factor']:.2f} on the tank's, not at the cycle's bias points; "
          f"the tank-Q form gives {extra['vco_tank_q_s'] * 1e12:.3f} ps", file=sys.stderr)
    print("# dividers and PFD, /2 and output buffer: their allocations, not simulated", file=sys.stderr)
    figures = {"jitter_ps": jitter["total"] * 1e12}
    for name in SOURCES + tuple(ALLOCATED_S):
        figures[f"jitter_{name}_ps"] = jitter[name] * 1e12
    figures["jitter_pump_on_ps"] = extra["pump_on_s"] * 1e12
    figures["pump_duty"] = extra["duty"]
    figures["tank_q"] = inputs["q"]
    return simulate.report("budget.py", figures)


if __name__ == "__main__":
    sys.exit(main())
