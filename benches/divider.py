"""The feedback chain's range: the highest input frequency that it divides by exactly 32."""
import os
import re
import sys

import numpy as np

sys.dont_write_bytecode = True
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
from simulate import BenchError, ngspice, value  # noqa: E402

ROOT = os.getcwd()
# Ascending; the sweep stops at the first point that fails, and fmax_ghz is the last that passed
# (0 if none did).
FREQS_GHZ = (8, 9, 10, 11, 12, 13, 14)
RATIO = 32
PERIODS = 2                     # whole fb periods a point needs
# Counting starts at the first fb edge SETTLE input cycles or more after the release, so the
# chain's start from its reset state is not counted. fb's first edge came 42 to 50 input cycles
# after the release, and 67 to 70 at ss from 12 GHz, where cml2cmos misses q4's first short pulse
# after the long static reset (doc/notes/fbdiv-cml2cmos-first-pulse.md); the crossed links of
# top/fbdiv.sp bring it 12 cycles earlier, and the edge after it is counted.
SETTLE = 40
STEPS = 50                      # time steps an input cycle
T_RESET = 0.63e-9               # rst falls here, at a phase of the input that differs by frequency
T_EDGE = 30e-12
SAT_FROM = 0.3e-9               # the saturation check's window: [SAT_FROM, T_RESET]
CYCLES_AFTER = SETTLE + (1 + PERIODS) * RATIO + 4
# fb's edge must keep its phase against the input within a quarter cycle (it moves by about
# 0.03 cycles from period to period with the count stages' state).
STRAY = 0.25
AMPLITUDE = 0.075               # volts a side: 300 mVppd differential
SWING_GHZ = 8                   # the point whose stage swings and supply currents are printed
# Each stage's output, as (outp, outn); stage 5 is the copy of cml_div2 #5 (/6).
OUTPUTS = (("d2p", "d2n"), ("xfb.q2p", "xfb.q2n"), ("xfb.q3p", "xfb.q3n"), ("xfb.q4p", "xfb.q4n"),
           ("d6p", "d6n"))


def includes(header, netlist):
    files = [header, netlist, os.path.join(ROOT, "top", "fbdiv.sp")]
    return "".join(f".include {f}\n" for f in files)


CHAIN = """vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
rsp sp inp 50
rsn sn inn 50
xfb vcc vdd 0 inp inn rst vdd vdd vbn_cml vbn_div d2p d2n fb fbh fbq fbdiv
* the output buffer's /2 input on d2p/d2n
cd2p d2p 0 5f
cd2n d2n 0 5f
"""


def div6():
    """Deck lines of a copy of cml_div2 #5 as top/fumarole.sp sizes it, on its own vcc source,
    its rb at gnd, its outputs loaded as outbuf's /6 input."""
    found = re.search(r"^\s*xdiv6\s.*?\bcml_div2\b([^;\n]*)", measure_text(os.path.join(ROOT, "top", "fumarole.sp")),
                      re.M | re.I)
    if not found:
        raise BenchError("top/fumarole.sp holds no cml_div2 xdiv6")
    return f"""vcc6 vcc6 0 {{vcc}}
xd5 vcc6 0 i6p i6n 0 d6p d6n vbn_div6 cml_div2 {found.group(1).strip()}
cd6p d6p 0 10f
cd6n d6n 0 10f
"""


# vbn_cml comes from one operating point of the bias cell with the chain in reset on it, held by
# a source through the transients as the vco bench holds it. The chain's node voltages there are
# the transients' .nodeset: on the fixed source alone the operating point failed at ff (NaN in
# the npn13G2 self-heating nodes), while this deck converged at every corner.
def bias_point(rundir, header, netlist):
    """vbn_cml of the bias cell (en = vdd) with the chain in reset on it, the input at rest."""
    text = f"""* divider bench: the bias cell's operating point, the chain in reset as its load
{includes(header, netlist)}{CHAIN}{div6()}xbias vdd vcc 0 vdd vbn_cml icpr iampr vset vlo vhi vbn_div vbn_div6 itap bias
vicpr icpr 0 {{vdd}}
viampr iampr 0 {{vdd}}
vsp sp 0 {{vcc-1.0}}
vsn sn 0 {{vcc-1.0}}
v6p i6p 0 {{vcc-1.0}}
v6n i6n 0 {{vcc-1.0}}
vrst rst 0 {{vdd}}
.control
set num_threads=1
op
print all
echo "vbn_op = $&v(vbn_cml)"
echo "vbn_div_op = $&v(vbn_div)"
echo "vbn_div6_op = $&v(vbn_div6)"
echo "tail2 = $&@q.xfb.xd2.xqtm.qnpn13g2[ic]"
echo "tail3 = $&@q.xfb.xd3.xqtm.qnpn13g2[ic]"
echo "tail4 = $&@q.xfb.xd4.xqtm.qnpn13g2[ic]"
echo "tail5 = $&@q.xd5.xqtm.qnpn13g2[ic]"
echo "follower2 = $&@q.xfb.xd2.xqtfp.qnpn13g2[ic]"
echo "follower3 = $&@q.xfb.xd3.xqtfp.qnpn13g2[ic]"
echo "follower5 = $&@q.xd5.xqtfp.qnpn13g2[ic]"
echo "rb_v = $&v(xfb.rb)"
echo "mn_v = $&v(xfb.xd1.mn)"
echo "steered = $&@q.xfb.xd1.xqr.qnpn13g2[ic]"
echo "tail = $&@q.xfb.xd1.xqtm.qnpn13g2[ic]"
echo "follower_unit = $&@q.xfb.xd1.xqtfp.qnpn13g2[ic]"
.endc
.end
"""
    log = ngspice(rundir, "divider_bias", text)
    vbn = value(log, "vbn_op", "divider_bias")
    rb, mn = value(log, "rb_v", "divider_bias"), value(log, "mn_v", "divider_bias")
    steered, tail = value(log, "steered", "divider_bias"), value(log, "tail", "divider_bias")
    print(f"# in reset (xd1): rb {rb:.3f} V, mn {mn:.3f} V, xqr's Vbc {rb - mn:.3f} V, "
          f"{100 * steered / tail:.2f} % of the {tail * 1e3:.3f} mA tail steered; followers "
          f"{value(log, 'follower_unit', 'divider_bias') * 1e3:.3f} mA (xd1)", file=sys.stderr)
    print("# scaled tails (one side, mA): " + ", ".join(
        f"xd{k} {value(log, f'tail{k}', 'divider_bias') * 1e3:.4f}" for k in (2, 3, 4, 5))
        + "; followers (mA): " + ", ".join(
        f"xd{k} {value(log, f'follower{k}', 'divider_bias') * 1e3:.4f}" for k in (2, 3, 5)), file=sys.stderr)
    volts = {"vbn_cml": vbn, "vbn_div": value(log, "vbn_div_op", "divider_bias"),
             "vbn_div6": value(log, "vbn_div6_op", "divider_bias")}
    for node, level in volts.items():
        if not 0.6 < level < 1.2:
            raise BenchError(f"divider_bias: {node} = {level:.4f} V, not a CML tail bias")
    nodes = re.findall(r"^((?:xfb\.|inp|inn|d2[pn]|fb)[^\s#=]*) = (\S+)$", log, re.M)
    if len(nodes) < 100:
        raise BenchError(f"divider_bias: {len(nodes)} node voltages of the chain in the log")
    return volts, "".join(f".nodeset v({node})={float(level):.6g}\n" for node, level in nodes)


def bias_sources(volts):
    """The bias cell's operating point as fixed sources, one a line."""
    return "".join(f"v{node} {node} 0 {level:.6f}\n" for node, level in volts.items())


def cell_hbts(netlist):
    """(name, collector, base) of every npn13G2 in the netlist's cml_div2."""
    text = measure_text(netlist)
    found = re.search(r"^\s*\.subckt\s+cml_div2\b(.*?)^\s*\.ends", text, re.M | re.I | re.S)
    if not found:
        raise BenchError(f"{netlist} holds no .subckt cml_div2")
    body = found.group(1)
    ports = body.splitlines()[0].split()
    ports = [p for p in ports if "=" not in p and p.lower() != "params:"]
    hbts = []
    for line in body.splitlines()[1:]:
        words = line.split()
        if len(words) > 5 and words[0][0] in "xX" and words[5].lower() == "npn13g2":
            hbts.append((words[0].lower(), words[1].lower(), words[2].lower()))
    if not hbts:
        raise BenchError(f"{netlist}: no npn13G2 in cml_div2")
    return [p.lower() for p in ports], hbts


def measure_text(path):
    with open(path) as stream:
        return stream.read()


def stage_nodes(netlist):
    """For each HBT of the four cml_div2 stages in top/fbdiv.sp: (label, collector, base) as
    ngspice names in this bench's deck."""
    ports, hbts = cell_hbts(netlist)
    fbdiv = measure_text(os.path.join(ROOT, "top", "fbdiv.sp"))
    header = re.search(r"^\s*\.subckt\s+fbdiv\s+(.*)$", fbdiv, re.M | re.I)
    outer = CHAIN.split("\nxfb ")[1].split("\n")[0].split()[:-1]
    inner = header.group(1).split()
    top = dict(zip([w.lower() for w in inner], outer))
    stages = re.findall(r"^\s*(xd\d)\s+(.*?)\s+cml_div2\b", fbdiv, re.M | re.I)
    if len(stages) != 4:
        raise BenchError(f"top/fbdiv.sp: {len(stages)} cml_div2 stages, not 4")
    nodes = []
    for stage, wires in stages:
        outside = dict(zip(ports, wires.lower().split()))

        def name(node):
            if node in outside:
                node = outside[node]
                return top[node] if node in top else f"xfb.{node}"
            return f"xfb.{stage.lower()}.{node}"

        for device, collector, base in hbts:
            nodes.append((f"{stage}.{device}", name(collector), name(base)))
    return nodes


def voltage(node):
    return "0" if node == "0" else f"v({node})"


def point_deck(header, netlist, volts, nodeset, f, stop, sat_nodes):
    step = 1 / (f * STEPS)
    nodes = {"inp", "inn", "fb"} | {node for pair in OUTPUTS for node in pair}
    for _, collector, base in sat_nodes or ():
        nodes |= {collector, base} - {"0"}
    lets = ""
    if sat_nodes:
        for k, (_, collector, base) in enumerate(sat_nodes):
            lets += (f"let vbc{k} = {voltage(base)} - {voltage(collector)}\n"
                     f"meas tran vbc{k}_max max vbc{k} from={SAT_FROM:g} to={T_RESET - T_EDGE:g}\n")
    return f"""* divider bench: {f / 1e9:g} GHz in
{includes(header, netlist)}{CHAIN}{div6()}{bias_sources(volts)}
{nodeset}vsp sp 0 sin({{vcc-1.0}} {AMPLITUDE} {f:g} 0 0 0)
vsn sn 0 sin({{vcc-1.0}} {AMPLITUDE} {f:g} 0 0 180)
* cml_div2 #5 at its own input frequency, a third of the chain's
r6p s6p i6p 50
r6n s6n i6n 50
v6p s6p 0 sin({{vcc-1.0}} {AMPLITUDE} {f / 3:g} 0 0 0)
v6n s6n 0 sin({{vcc-1.0}} {AMPLITUDE} {f / 3:g} 0 0 180)
vrst rst 0 pwl(0 {{vdd}} {T_RESET - T_EDGE / 2:.6e} {{vdd}} {T_RESET + T_EDGE / 2:.6e} 0)
.options trtol=20
.control
set num_threads=1
save {" ".join(f"v({node})" for node in sorted(nodes))} i(vcc) i(vdd)
tran {step:.4e} {stop:.6e} 0 {step:.4e}
set wr_singlescale
set wr_vecnames
wrdata divider_{f / 1e9:g}g.txt v(inp) v(inn) v(fb) {" ".join(f"v({node})" for pair in OUTPUTS for node in pair)}
meas tran icc avg i(vcc) from={T_RESET + SETTLE / f:.6e} to={stop:.6e}
meas tran idd avg i(vdd) from={T_RESET + SETTLE / f:.6e} to={stop:.6e}
{lets}.endc
.end
"""


# Each point starts in reset from the operating point and is released by a real edge. A point
# passes when fb stays still while rst is high, and every whole fb period counted holds exactly
# 32 input cycles, PERIODS of them at least.
def run_point(rundir, header, netlist, bias, fghz, vdd, sat_nodes):
    """(input cycles in each whole fb period, their largest departure from whole cycles, the
    largest Vbc in reset or None, and the point's figures: each stage's swing in Vppd and the
    chain's supply currents in A)."""
    f = fghz * 1e9
    name = f"divider_{fghz:g}g"
    stop = T_RESET + CYCLES_AFTER / f
    log = ngspice(rundir, name, point_deck(header, netlist, *bias, f, stop, sat_nodes))
    vbc = None
    if sat_nodes:
        values = [value(log, f"vbc{k}_max", name) for k in range(len(sat_nodes))]
        worst = int(np.argmax(values))
        vbc = values[worst]
        print(f"# largest Vbc with rst high: {vbc:.3f} V at {sat_nodes[worst][0]}", file=sys.stderr)
    wave = measure.read_wrdata(os.path.join(rundir, name + ".txt"))
    t = wave["time"]
    if not t[-1] >= stop * (1 - 1e-6):
        raise BenchError(f"{name}: the record ends at {t[-1]:g} s, not {stop:g} s")
    clock = wave["v(inp)"] - wave["v(inn)"]
    inputs = measure.crossings(t, clock, 0.0)
    f_seen = measure.frequency(t, clock, 0.0, T_RESET, stop, least=20)
    if abs(f_seen / f - 1) > 1e-3:
        raise BenchError(f"{name}: the input runs at {f_seen / 1e9:.4f} GHz, not {fghz:g}")
    running = t >= T_RESET + SETTLE / f
    figures = {f"swing{k}": float(np.ptp(wave[f"v({p})"][running] - wave[f"v({n})"][running]))
               for k, (p, n) in enumerate(OUTPUTS, 1)}
    figures["icc"], figures["idd"] = -value(log, "icc", name), -value(log, "idd", name)
    print(f"# {fghz:g} GHz: swing (mVppd) " + ", ".join(
        f"stage {k} {figures[f'swing{k}'] * 1e3:.0f}" for k in range(1, len(OUTPUTS) + 1))
        + f"; chain vcc {figures['icc'] * 1e3:.3f} mA, vdd {figures['idd'] * 1e3:.3f} mA", file=sys.stderr)
    fb_edges = measure.crossings(t, wave["v(fb)"], vdd / 2, "both")
    held = measure.window(fb_edges, SAT_FROM, T_RESET + T_EDGE)
    if len(held):
        print(f"# {fghz:g} GHz: fb moves while rst is high", file=sys.stderr)
        return np.array([], int), 1.0, vbc, figures
    outputs = measure.window(measure.crossings(t, wave["v(fb)"], vdd / 2), T_RESET + T_EDGE, None)
    if len(outputs):
        print(f"# {fghz:g} GHz: first fb edge {(outputs[0] - T_RESET) * f:.1f} input cycles after "
              "rst falls", file=sys.stderr)
    outputs = measure.window(outputs, T_RESET + SETTLE / f, inputs[-2])
    if len(outputs) < 2:
        return np.array([], int), 1.0, vbc, figures
    return (*measure.edge_counts(inputs, outputs), vbc, figures)


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    rundir = os.environ["SIGNOFF_DIR"]
    os.makedirs(rundir, exist_ok=True)
    try:
        with open(header) as stream:
            text = stream.read()
        vdd = float(re.search(r"^\.param\s+vdd\s*=\s*(\S+)", text, re.M | re.I).group(1))
        vcc = float(re.search(r"^\.param\s+vcc\s*=\s*(\S+)", text, re.M | re.I).group(1))
        bias = bias_point(rundir, header, netlist)
        print("# from the bias cell: " + ", ".join(f"{node} {level:.4f} V" for node, level in bias[0].items()),
              file=sys.stderr)
        sat_nodes = stage_nodes(netlist)
        fmax, ratios, vbc_max, point = 0, {}, None, None
        for fghz in FREQS_GHZ:
            counts, stray, vbc, figures = run_point(rundir, header, netlist, bias, fghz, vdd,
                                           sat_nodes if vbc_max is None else None)
            if vbc is not None:
                vbc_max = vbc
            if fghz == SWING_GHZ:
                point = figures
            passed = len(counts) >= PERIODS and np.all(counts == RATIO) and stray < STRAY
            ratios[fghz] = float(np.mean(counts)) if len(counts) else 0.0
            print(f"# {fghz:g} GHz: {counts.tolist()} input cycles a fb period, {stray:.3f} from whole: "
                  f"{'divides by 32' if passed else 'fails'}", file=sys.stderr)
            if not passed:
                break
            fmax = fghz
    except (BenchError, measure.MeasureError, OSError, AttributeError) as error:
        print(f"divider.py: {error}", file=sys.stderr)
        return 1
    print(f"fmax_ghz = {fmax:g}")
    for fghz, ratio in ratios.items():
        print(f"ratio_{fghz:g}ghz = {ratio:.6g}")
    print(f"vbc_reset_max_v = {vbc_max:.4f}")
    if point is None:
        print(f"divider.py: no figures of the {SWING_GHZ} GHz point", file=sys.stderr)
        return 1
    for k in range(1, len(OUTPUTS) + 1):
        print(f"swing{k}_mvppd = {point[f'swing{k}'] * 1e3:.1f}")
    print(f"icc_ma = {point['icc'] * 1e3:.4f}")
    print(f"idd_ma = {point['idd'] * 1e3:.4f}")
    print(f"power_mw = {(point['icc'] * vcc + point['idd'] * vdd) * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
