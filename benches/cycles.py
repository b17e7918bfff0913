"""Ten reference cycles on the whole transistor loop, started in lock with fb late."""
import os
import resource
import sys

import numpy as np

sys.dont_write_bytecode = True
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import loop  # noqa: E402
import measure  # noqa: E402
import simulate  # noqa: E402
import vco  # noqa: E402

# A first step of 2 ps (at ff the loop deck stopped at 6.02 ns with 2.5 ps), and at most 4 ps, not
# the loop deck's 5: at ff the oscillator alone stopped within 1.4 ns at 5 ps (doc/notes/cycles-step.md).
STEP, MAX_STEP = 2e-12, 4e-12
OPTIONS = ".options trtol=20 reltol=2e-3"

# Oscillator alone: 10 ns runs, the frequency over the last 7.
VCO_STOP, VCO_WINDOW = 10e-9, 7e-9
MID = 0.60
START_CODE = 6                            # tt's band; the search moves from it

# The whole IP open: 28 ns for the frequency, 16.5 ns for the amplitude loop's rest alone
OPEN_STOP, REST_STOP = 28e-9, 16.5e-9

LAG = 50e-12
CYCLES = 10
TSW = 13e-9                               # the reference moves to its place, the PFD still held
TRIM = (0, 0, 1)                          # trim0..trim2 as benches/loop.sp ties them
ICP_UNIT = 200e-6
SAVE_CLOSED = ("save ref fb v(xip.vcop) v(xip.vcon) vctrl "
               "@r.xip.xlpf.xc1.r1[i] @r.xip.xlpf.xc2.r1[i]")


def icp_nominal(trim):
    """The pump's nominal current at a trim code (cells/cp.sp: I0 (0.6 + 0.2 t0 + 0.2 t1 + 0.4 t2))."""
    return ICP_UNIT * (0.6 + 0.2 * trim[0] + 0.2 * trim[1] + 0.4 * trim[2])


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# ---- Band and gain from the oscillator alone ----

def oscillator(name, code, vctrl):
    f = vco.run(f"vco_{name}", code, vctrl, step=STEP, max_step=MAX_STEP, stop=VCO_STOP,
                window=VCO_WINDOW, options=OPTIONS)[0]
    print(f"# oscillator code {code} at {vctrl:.3f} V: {f / 1e9:.5f} GHz", file=sys.stderr)
    return f


def band_and_gain():
    """The band whose 8.0 GHz lies nearest mid-range, that voltage and Kvco there."""
    table = {}

    def at(code, vctrl):
        if (code, vctrl) not in table:
            table[code, vctrl] = oscillator(f"c{code:02d}_v{round(vctrl * 100):03d}", code, vctrl)
        return table[code, vctrl]

    # A higher code is lower in frequency: walk to the two codes on either side of 8.0 GHz.
    code = START_CODE
    while not at(code, MID) >= vco.F_TARGET > at(code + 1, MID):
        code += 1 if at(code, MID) >= vco.F_TARGET else -1
        if not 0 <= code < 15:
            raise simulate.BenchError(f"no two neighbouring codes hold 8.0 GHz at {MID} V")
    freq = {c: np.array([at(c, v) for v in vco.VCTRL]) for c in (code, code + 1)}
    band, v_fit = vco.band_for(freq)
    kvco, vlock = vco.gain_at(band, v_fit, lambda name, c, v: oscillator(name, c, v))
    return band, vlock, kvco


# ---- Decks on the whole loop ----

def open_deck(header, netlist, band, vlock, rest=None, stop=OPEN_STOP):
    """The loop open with oo at rest: the amplitude detector's mean error over 8-16 ns and, in the
    whole run (stop OPEN_STOP), the oscillator's frequency and fb's first edge after 15 ns."""
    rest = vco.oo_rest(vco.TEMP) if rest is None else rest
    whole = stop >= OPEN_STOP
    frequency = f"""{loop.frequency_lines("f1")}meas tran tfb when v(fb)=$&vddv/2 rise=1 td=15n
echo "f1_hz = $&f1"
echo "tfb_s = $&tfb"
""" if whole else ""
    return f"""* fumarole-clock cycles bench: the loop open at {vlock:.4f} V, band {band}
{loop.includes(header, netlist)}.control
alterparam band={band}
alterparam vlock={vlock:.6f}
alterparam oorest={rest:.5f}
alterparam tclose=1
reset
{simulate.KLU}{loop.SAVE}
tran {STEP:g} {stop:.6g} 0 {MAX_STEP:g}
{loop.amplitude_lines(*loop.REST_WINDOW)}{frequency}echo "fref_hz = $&fref"
echo "tedge_s = $&tedge"
.endc
.end
"""


def closed_deck(header, netlist, band, vlock, shift, tclose, stop, rest=None):
    rest = vco.oo_rest(vco.TEMP) if rest is None else rest
    return f"""* fumarole-clock cycles bench: the loop closed at tclose, fb {LAG * 1e12:g} ps behind the reference
{loop.includes(header, netlist)}.control
alterparam band={band}
alterparam vlock={vlock:.6f}
alterparam oorest={rest:.5f}
alterparam tshift={shift:.6e}
alterparam tsw={TSW:.6e}
alterparam tclose={tclose:.6e}
reset
{simulate.KLU}{SAVE_CLOSED}
tran {STEP:g} {stop:.6e} 0 {MAX_STEP:g}
set wr_singlescale
set wr_vecnames
let vcop = v(xip.vcop)
let vcon = v(xip.vcon)
let ifilter = @r.xip.xlpf.xc1.r1[i] + @r.xip.xlpf.xc2.r1[i]
wrdata cycles_wave.txt ref fb vcop vcon vctrl ifilter
.endc
.end
"""


def placement(tfb, f_open, f_lock, fref, tedge):
    """The reference's shift, so that its rising edges (at their midpoint) lead fb's by LAG in the
    closed run, and the first of those edges more than 1.5 ns after TSW.

    fb's edge tfb was measured with the oscillator at f_open. Its edges are the dividers' release
    (the reference edge at 6 ns) plus a whole number of oscillator cycles, so only the time since
    the release scales with the frequency.
    """
    period = 1 / fref
    release = 1.5 * period
    tfb = release + (tfb - release) * f_open / f_lock
    first = tfb - LAG - period / 2 - tedge / 2
    shift = first - period * np.floor(first / period + 0.5)
    edge = period / 2 + shift + tedge / 2
    edge += period * np.ceil((TSW + 1.5e-9 - edge) / period)
    return float(shift), float(edge)


# ---- Figures of the closed run ----

def figures_of(wave, tclose, vdd, period):
    t = wave["time"]
    level = vdd / 2
    fb = measure.window(measure.crossings(t, wave["fb"], level), tclose)
    ref = measure.window(measure.crossings(t, wave["ref"], level), tclose)
    if len(fb) < CYCLES + 1:
        raise measure.MeasureError(f"{len(fb)} fb edges after the pump's enable; {CYCLES + 1} needed")
    if len(ref) == 0:
        raise measure.MeasureError("no reference edge after the pump's enable")
    lag = fb[0] - ref[0]
    vd = wave["vcop"] - wave["vcon"]
    count = measure.cycles_between(t, vd, 0.0, fb[0], fb[CYCLES])
    centres = tclose + period / 2 + period * np.arange(CYCLES)
    charges = measure.cycle_charges(t, wave["ifilter"], centres, period / 2)
    return lag, count / CYCLES, charges


def main():
    header, netlist, rundir = vco.HEADER, vco.NETLIST, vco.RUNDIR
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not vdd > 0:
        print("cycles.py: SIGNOFF_VDD is not set", file=sys.stderr)
        return 2
    os.makedirs(rundir, exist_ok=True)
    figures = {}
    problem = None
    try:
        band, vlock0, kvco = band_and_gain()
        figures.update(band=band, kvco_mhz_per_v=kvco / 1e6)

        # Run 1: the whole loop open, at the oscillator's own 8.0 GHz voltage and the amplitude
        # loop's rest in the IP, which short runs of the same deck find first.
        names = iter(["cycles_open"] + [f"cycles_open_{k}" for k in range(2, loop.REST_TRIES + 1)])
        rests = iter([f"cycles_rest{k}" for k in range(1, loop.REST_TRIES + 1)])

        def run(rest, whole):
            name = next(names if whole else rests)
            text = open_deck(header, netlist, band, vlock0, rest, OPEN_STOP if whole else REST_STOP)
            log = simulate.ngspice_start(rundir, name, text)
            return simulate.value(log, "amp_error_v", name), log

        rest_vco = vco.oo_rest(vco.TEMP)
        rest, rest_error, opened, rest_runs = loop.amplitude_rest(run, rest_vco)
        figures.update(oo_rest_v=rest, oo_rest_vco_v=rest_vco, amp_error_open_mv=rest_error * 1e3,
                       rest_runs=rest_runs)
        f_open = simulate.value(opened, "f1_hz", "cycles_open")
        tfb = simulate.value(opened, "tfb_s", "cycles_open")
        fref = simulate.value(opened, "fref_hz", "cycles_open")
        tedge = simulate.value(opened, "tedge_s", "cycles_open")
        f_lock = 32 * fref
        vlock = vlock0 + (f_lock - f_open) / kvco
        figures.update(vlock_v=vlock, f_open_ghz=f_open / 1e9)

        # Run 2: closed a nanosecond before the first reference edge of the ten cycles.
        period = 1 / fref
        shift, edge = placement(tfb, f_open, f_lock, fref, tedge)
        tclose = edge - 1e-9
        stop = tclose + CYCLES * period + 1.5e-9
        before = cpu_seconds()
        simulate.ngspice_start(rundir, "cycles_closed", closed_deck(header, netlist, band, vlock, shift, tclose, stop, rest))
        figures["cpu_closed_min"] = (cpu_seconds() - before) / 60
        wave = measure.read_wrdata(os.path.join(rundir, "cycles_wave.txt"))
        if wave["time"][-1] < stop * (1 - 1e-6):
            raise simulate.BenchError(f"cycles_closed: the record ends at {wave['time'][-1]:g} s, not {stop:g} s")
        lag, ratio, charges = figures_of(wave, tclose, vdd, period)
        icp = icp_nominal(TRIM)
        figures.update(ratio=ratio, correction=charges.sum() / (icp * LAG * CYCLES),
                       lag_ps=lag * 1e12, q_first_fc=charges[0] * 1e15, q_last_fc=charges[-1] * 1e15)
        if abs(lag - LAG) > 5e-12:
            problem = f"cycles_closed: fb's first edge is {lag * 1e12:.1f} ps behind the reference, not {LAG * 1e12:g}"
    except (simulate.BenchError, RuntimeError, measure.MeasureError, OSError) as error:
        problem = str(error)
    figures["cpu_min"] = cpu_seconds() / 60
    for name, number in figures.items():
        print(f"{name} = {number:.6g}")
    if problem:
        print(f"cycles.py: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
