"""Duty cycle of the divide-by-3 at its output and at the ADC pins, one mismatch sample a run."""
import os
import re
import resource
import sys

import numpy as np

sys.dont_write_bytecode = True
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import simulate  # noqa: E402
from simulate import BenchError  # noqa: E402

FREQUENCIES = (7.84e9, 8.0e9, 8.16e9)

# The oscillator's buffer gives 575-774 mVppd at div3 over every band, corner and temperature
# (row vco_swing). Its followers are copied here and driven on their bases, so div3 sees the
# followers' own source impedance and their slow falling edge.
BASE_VPPD = 0.64                    # on the followers' bases: about 600 mVppd at div3
BASE_LEVEL = 0.92                   # of vcc, the vco's buffer bias (vbb)
WIRE_F = 20e-15                     # estimated wire from the oscillator to the dividers, a side
SWING_LEAST, SWING_MOST = 0.5, 0.7  # Vppd at div3: outside, the drive is not the buffer's

# One run steps the clock through the three frequencies, phase continuous, so the operating point
# is found once. Each step holds SETTLE and then MEASURE; the first settles from the operating point.
# Windows and step as short and coarse as keep the duty within 0.05% of long fine runs
# (doc/div3.md, section "Duty bench"); a window of 1.2 ns holds at least three rising edges.
FIRST, SETTLE, MEASURE = 0.6e-9, 0.4e-9, 1.2e-9
T_STEP, T_MAX = 2e-12, 4e-12

# A larger gmin (1e-10, moving the duty by under 0.001%) is the second start of every run. It
# once started some samples' held operating points at ss 125 C, and failed on heating runs.
GMIN_MARK, GMIN = "{gmin}", " gmin=1e-10"

# The duty run holds each thermal node at its rise in the operating point alone, through a
# source of 1e6 W/K that turns off after time zero. .ic did the same at four times the cost an
# iteration, and KLU's start failed on it in a quarter of the samples at 125 C.
HOLD_W_PER_K = 1e6

# Self-heating: the operating point leaves every HBT at the temperature of the balanced state,
# and at the pins the duty then drifts by 0.25% with an 11 ns time constant. A coarse run first
# finds each device's settled rise, and the duty run starts from those rises.
HEAT_F, HEAT_FIRST, HEAT_STOP = 8.0e9, 1.2e-9, 3.5e-9
HEAT_STEP, HEAT_MAX = 2e-12, 4e-12


def windows(frequencies, first=FIRST, settle=SETTLE, span=MEASURE):
    """(start, stop) of each frequency's measured window; a step ends where its window does."""
    spans, start = [], first
    for _ in frequencies:
        spans.append((start, start + span))
        start += span + settle
    return spans


def clock_phase(frequencies, spans):
    """The clock's phase in cycles as an expression of time, continuous at every step."""
    terms, begin = [], "0"
    for k, frequency in enumerate(frequencies):
        end = f"{spans[k][1]:g}" if k < len(frequencies) - 1 else None
        upper = f"min(time,{end})" if end else "time"
        terms.append(f"{frequency:g}*max(0,{upper}-{begin})")
        begin = end
    return "+".join(terms)


def bias_deck(header, netlist):
    return f"""* duty bench: vbn_cml and vbn_div6 of the bias cell
.include {header}
.include {netlist}

vcc vcc 0 {{vcc}}
vdd vdd 0 {{vdd}}
xbias vdd vcc 0 vdd vbn_cml icpr iampr vset vlo vhi vbn_div vbn_div6 itap bias
vicpr icpr 0 {{vdd}}
viampr iampr 0 {{vdd}}
vitap itap 0 {{vcc}}

.control
set num_threads=1
op
echo vbn_op = $&v(vbn_cml)
echo vbn6_op = $&v(vbn_div6)
.endc
.end
"""


def logical_lines(text):
    """The lines of a netlist with continuations joined and comments dropped, in lower case."""
    lines = []
    for line in text.lower().splitlines():
        line = line.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def thermal_nodes(top_text, netlist_text):
    """The thermal node t of every npn13G2 below the top level's instances, as ngspice names it."""
    cells, body = {}, None
    for line in logical_lines(netlist_text):
        words = line.split()
        if words[0] == ".subckt":
            body = cells.setdefault(words[1], [])
        elif words[0] == ".ends":
            body = None
        elif body is not None and words[0].startswith("x"):
            body.append(words)

    def below(prefix, words, depth=0):
        if depth > 8:
            raise BenchError(f"{prefix}: subcircuits nested too deep")
        cell = [w for w in words[1:] if "=" not in w and w != "params:"][-1]
        if cell == "npn13g2":
            return [prefix + ".t"]
        return [node for inner in cells.get(cell, []) for node in below(f"{prefix}.{inner[0]}", inner, depth + 1)]

    return sorted(node for words in (line.split() for line in logical_lines(top_text))
                  if words[0].startswith("x") for node in below(words[0], words))


def circuit(frequencies, spans, vbn, vbn6):
    """The sources and instances of the transient deck."""
    phase = clock_phase(frequencies, spans)
    amplitude = BASE_VPPD / 4
    return f"""vcc vcc 0 {{vcc}}
vdd vdd 0 {{vdd}}
vcc3 vcc vcc3 0
ven en 0 {{vdd}}
vbn vbn_cml 0 {vbn:.6f}
vbn6 vbn_div6 0 {vbn6:.6f}

* OSCILLATOR BUFFER
bbp basep 0 v={{{BASE_LEVEL:g}*vcc}}+{amplitude:g}*sin(2*pi*({phase}))
bbn basen 0 v={{{BASE_LEVEL:g}*vcc}}-{amplitude:g}*sin(2*pi*({phase}))
xqep vcc basep ckp 0 npn13G2 Nx=1
xqen vcc basen ckn 0 npn13G2 Nx=1
xqtp1 ckp vbn_cml etp1 0 npn13G2 Nx=1
xrtp1 etp1 0 0 rppd w=1u l=0.5u
xqtp2 ckp vbn_cml etp2 0 npn13G2 Nx=1
xrtp2 etp2 0 0 rppd w=1u l=0.5u
xqtn1 ckn vbn_cml etn1 0 npn13G2 Nx=1
xrtn1 etn1 0 0 rppd w=1u l=0.5u
xqtn2 ckn vbn_cml etn2 0 npn13G2 Nx=1
xrtn2 etn2 0 0 rppd w=1u l=0.5u
cwp ckp 0 {WIRE_F:g}
cwn ckn 0 {WIRE_F:g}

* HALF RATE PATH
xd1 vcc 0 ckp ckn 0 d2p d2n vbn_cml cml_div2 k=1 lef=0.5
cd2p d2p 0 5f
cd2n d2n 0 5f

* OUTPUT PATH
vsel2 sel2 0 0
vsel3 sel3 0 {{vdd}}
vsel6 sel6 0 0
xg3 vcc 0 en en sel2 vbn_cml vbn3 outbuf_sw m=4
xdiv3 vcc3 0 ckp ckn en d3p d3n vbn3 div3
xg6 vcc 0 en sel6 vbn_div6 vbn6 outbuf_sel
xdiv6 vcc 0 d3p d3n 0 d6p d6n vbn6 cml_div2 nt=3 lt=7 wl=3 ll=20 lef=1
xout vcc 0 d2p d2n d3p d3n d6p d6n sel2 sel3 sel6 en outp outn vbn_cml outbuf
cpinp outp 0 150f
cpinn outn 0 150f
"""


def holds(rises):
    """A source on each thermal node that holds it at its rise in the operating point alone."""
    return "".join(f"bhold{number} {node} 0 i=(time>0)?0:{HOLD_W_PER_K:g}*(v({node})-{rise:.5f})\n"
                   for number, (node, rise) in enumerate(sorted(rises.items())))


def deck(header, netlist, frequencies, spans, vbn, vbn6, t_step=T_STEP, t_max=T_MAX, rises=None):
    """The transient deck to the end of the last window. With rises (thermal node: kelvin) every
    HBT starts at its own temperature rise, held at it in the operating point alone. Without, the
    deck writes every node for rises_from(), and its operating point holds the thermal nodes at
    zero in its first steps only."""
    body = circuit(frequencies, spans, vbn, vbn6)
    t_stop = spans[-1][1]
    if rises is None:
        saved = written = "all"
        with open(netlist) as stream:
            nodes = thermal_nodes(body, stream.read())
        start = "".join(f".nodeset v({node})=0\n" for node in nodes)
    else:
        written = "v(ckp) v(ckn) v(d3p) v(d3n) v(outp) v(outn)"
        saved = written + " i(vcc3)"
        start = holds(rises)
    return f"""* duty bench: div3 with its loads at {', '.join(f'{f / 1e9:g}' for f in frequencies)} GHz
.include {header}
.include {netlist}
{simulate.TOLERANCES} trtol=20
* The kit's VBIC temperature limiter receives NaN in the first Newton steps of some samples'
* operating points, with either solver. A 1 GOhm shunt on every node and the thermal nodes held
* at zero in the first steps let them converge (1 TOhm left samples at ss and tt 125 C failing).
.options rshunt=1e9{GMIN_MARK}

{body}
{start}.save {saved}
.control
set num_threads=1
{simulate.KLU}tran {t_step:g} {t_stop:g} 0 {t_max:g}
meas tran icc3 avg i(vcc3) from={spans[0][0]:g} to={t_stop:g}
set wr_singlescale
set wr_vecnames
wrdata duty.txt {written}
.endc
.end
"""


def start(folder, name, text):
    """Runs a transient deck and returns its log. Its operating point is tried with KLU and the
    default gmin, with KLU and a larger gmin, and then with the default solver; each failed log
    is kept."""
    attempts = [text.replace(GMIN_MARK, ""), text.replace(GMIN_MARK, GMIN),
                text.replace(GMIN_MARK, "").replace(simulate.KLU, "")]
    for number, attempt in enumerate(attempts):
        try:
            log_text = simulate.ngspice(folder, name, attempt)
        except BenchError:
            log_text = open(os.path.join(folder, name + ".log")).read()
            if number == len(attempts) - 1 or not simulate.START_FAILED.search(log_text):
                raise
            os.replace(os.path.join(folder, name + ".log"), os.path.join(folder, f"{name}_{number}.log"))
            print(f"{name}: the operating point failed ({name}_{number}.log); run again", file=sys.stderr)
            continue
        if simulate.KLU in attempt and "Using KLU" not in log_text:
            raise BenchError(f"{name}: the deck asks for KLU and the log does not show it")
        return log_text
    raise BenchError(f"{name}: no attempt ran")


def bias(header, netlist, rundir):
    log_text = simulate.ngspice(rundir, "bias", bias_deck(header, netlist))
    vbn, vbn6 = (simulate.value(log_text, name, "bias") for name in ("vbn_op", "vbn6_op"))
    if not (0.6 < vbn < 1.2 and 0.6 < vbn6 < 1.2):
        raise BenchError(f"bias: vbn_cml {vbn:.4f} V, vbn_div6 {vbn6:.4f} V: not a CML tail bias")
    return vbn, vbn6


def rises_from(wave, frequency, t_first):
    """Each HBT's settled temperature rise (its subcircuit's thermal node t, in kelvin) from a
    run started at the operating point. The rise settles with a single time constant (near 11 ns
    for Nx=1 and 6 ns for Nx=2 at 125 C), so three means over six input periods each, from
    t_first on, give the settled value as a geometric series."""
    t = wave["time"]
    width = 6 / frequency
    if t[-1] < t_first + 3 * width:
        raise BenchError(f"the heating run ends at {t[-1]:g} s, before {t_first + 3 * width:g} s")
    spans = [(t >= t_first + k * width) & (t < t_first + (k + 1) * width) for k in range(3)]
    rises = {}
    for node, v in wave.items():
        if not node.endswith(".t"):
            continue
        a, b, c = (float(np.mean(v[span])) for span in spans)
        ratio = (c - b) / (b - a) if abs(b - a) > 1e-4 else 0.0
        rises[node] = c + (c - b) * ratio / (1 - ratio) if 0 < ratio < 0.98 else c
    if not rises:
        raise BenchError("the heating run wrote no thermal node")
    return rises


def heating(header, netlist, rundir, vbn, vbn6):
    """The HBTs' settled temperature rises, from a short coarse run at the middle frequency."""
    folder = os.path.join(rundir, "heat")
    os.makedirs(folder, exist_ok=True)
    text = deck(header, netlist, (HEAT_F,), [(HEAT_FIRST, HEAT_STOP)], vbn, vbn6, HEAT_STEP, HEAT_MAX)
    start(folder, "heat", text)
    wave = measure.read_wrdata(os.path.join(folder, "duty.txt"))
    rises = rises_from(wave, HEAT_F, HEAT_FIRST)
    held = set(re.findall(r"^\.nodeset v\((\S+)\)=0$", text, re.M))
    if held != set(rises):
        raise BenchError(f"heat: {len(held)} thermal nodes held, {len(rises)} written by ngspice")
    return rises


def duties(wave, frequency, t_start, t_stop):
    """(duty at div3 %, duty at the pins %, clock Vppd at div3) within one window."""
    t = wave["time"]
    keep = (t >= t_start) & (t <= t_stop)
    swing = float(np.ptp(wave["v(ckp)"][keep] - wave["v(ckn)"][keep]))
    if not SWING_LEAST <= swing <= SWING_MOST:
        raise BenchError(f"{swing * 1e3:.0f} mVppd at div3's input")
    period = 3 / frequency
    for name in ("d3", "out"):
        measured = measure.frequency(t, wave[f"v({name}p)"] - wave[f"v({name}n)"], 0.0,
                                     t_start, t_stop)
        if abs(measured * period - 1) > 1e-3:
            raise BenchError(f"{name} runs at {measured / 1e9:.4f} GHz, not {1 / period / 1e9:.4f}")
    div3 = measure.duty_pct(t, wave["v(d3p)"], wave["v(d3n)"], t_start, t_stop)
    pins = measure.duty_pct(t, wave["v(outp)"], wave["v(outn)"], t_start, t_stop)
    return div3, pins, swing


def run(header, netlist, rundir, rises, vbn, vbn6, frequencies=FREQUENCIES, spans=None, **steps):
    """[(duty at div3 %, duty at the pins %, clock Vppd) for each frequency], div3's current A."""
    folder = os.path.join(rundir, "duty")
    os.makedirs(folder, exist_ok=True)
    spans = spans or windows(frequencies)
    text = deck(header, netlist, frequencies, spans, vbn, vbn6, rises=rises, **steps)
    log_text = start(folder, "duty", text)
    icc = simulate.value(log_text, "icc3", "duty")
    wave = measure.read_wrdata(os.path.join(folder, "duty.txt"))
    return [duties(wave, f, *span) for f, span in zip(frequencies, spans)], icc


def farthest(values):
    return max(values, key=lambda value: abs(value - 50.0))


def main():
    try:
        header, netlist, rundir, _ = simulate.environment()
        seed = os.environ["SIGNOFF_SEED"]
        with open(header) as stream:
            if not re.search(rf"\bseed\s*=\s*{re.escape(seed)}\b", stream.read(), re.I):
                raise BenchError(f"the header does not carry seed {seed}")
        vbn, vbn6 = bias(header, netlist, rundir)
        rises = heating(header, netlist, rundir, vbn, vbn6)
        results, icc = run(header, netlist, rundir, rises, vbn, vbn6)
    except (BenchError, measure.MeasureError, OSError, KeyError) as error:
        print(f"duty.py: {error}", file=sys.stderr)
        return 1
    for frequency, (div3, pins, swing) in zip(FREQUENCIES, results):
        print(f"# {frequency / 1e9:.2f} GHz: div3 {div3:.3f}%, pins {pins:.3f}%, clock "
              f"{swing * 1e3:.0f} mVppd", file=sys.stderr)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# ngspice CPU {used.ru_utime + used.ru_stime:.1f} s", file=sys.stderr)
    figures = {
        "duty_pct": farthest([r[0] for r in results]),
        "pin_duty_pct": farthest([r[1] for r in results]),
        "clock_mvppd": min(r[2] for r in results) * 1e3,
        "div3_ma": icc * 1e3,
    }
    return simulate.report("duty.py", figures)


if __name__ == "__main__":
    sys.exit(main())
