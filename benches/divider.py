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
# top/fbdiv.sp bring it 11 cycles earlier, and the edge after it is counted.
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


def includes(header, netlist):
    files = [header, netlist, os.path.join(ROOT, "top", "fbdiv.sp")]
    return "".join(f".include {f}\n" for f in files)


CHAIN = """vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
rsp sp inp 50
rsn sn inn 50
xfb vcc vdd 0 inp inn rst vdd vdd vbn_cml d2p d2n fb fbh fbq fbdiv
* the output buffer's /2 input on d2p/d2n
cd2p d2p 0 5f
cd2n d2n 0 5f
"""


# vbn_cml comes from one operating point of the bias cell with the chain in reset on it, held by
# a source through the transients as the vco bench holds it. The chain's node voltages there are
# the transients' .nodeset: on the fixed source alone the operating point failed at ff (NaN in
# the npn13G2 self-heating nodes), while this deck converged at every corner.
def bias_point(rundir, header, netlist):
    """vbn_cml of the bias cell (en = vdd) with the chain in reset on it, the input at rest."""
    text = f"""* divider bench: the bias cell's operating point, the chain in reset as its load
{includes(header, netlist)}{CHAIN}xbias vdd vcc 0 vdd vbn_cml icpr iampr vset vlo vhi itap bias
vicpr icpr 0 {{vdd}}
viampr iampr 0 {{vdd}}
vsp sp 0 {{vcc-1.0}}
vsn sn 0 {{vcc-1.0}}
vrst rst 0 {{vdd}}
.control
set num_threads=1
op
print all
echo "vbn_op = $&v(vbn_cml)"
echo "rb_v = $&v(xfb.rb)"
echo "mn_v = $&v(xfb.xd1.mn)"
echo "steered = $&@q.xfb.xd1.xqr.qnpn13g2[ic]"
echo "tail = $&@q.xfb.xd1.xqtm.qnpn13g2[ic]"
echo "follower_unit = $&@q.xfb.xd1.xqtfp.qnpn13g2[ic]"
echo "follower_lef2 = $&@q.xfb.xd2.xqtfp.qnpn13g2[ic]"
.endc
.end
"""
    log = ngspice(rundir, "divider_bias", text)
    vbn = value(log, "vbn_op", "divider_bias")
    rb, mn = value(log, "rb_v", "divider_bias"), value(log, "mn_v", "divider_bias")
    steered, tail = value(log, "steered", "divider_bias"), value(log, "tail", "divider_bias")
    print(f"# in reset (xd1): rb {rb:.3f} V, mn {mn:.3f} V, xqr's Vbc {rb - mn:.3f} V, "
          f"{100 * steered / tail:.2f} % of the {tail * 1e3:.3f} mA tail steered; followers "
          f"{value(log, 'follower_unit', 'divider_bias') * 1e3:.3f} mA (lef 0.5), "
          f"{value(log, 'follower_lef2', 'divider_bias') * 1e3:.3f} mA (lef 2)", file=sys.stderr)
    if not 0.6 < vbn < 1.2:
        raise BenchError(f"divider_bias: vbn_cml = {vbn:.4f} V, not a CML tail bias")
    nodes = re.findall(r"^((?:xfb\.|inp|inn|d2[pn]|fb)[^\s#=]*) = (\S+)$", log, re.M)
    if len(nodes) < 100:
        raise BenchError(f"divider_bias: {len(nodes)} node voltages of the chain in the log")
    return vbn, "".join(f".nodeset v({node})={float(volts):.6g}\n" for node, volts in nodes)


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


def point_deck(header, netlist, vbn, nodeset, f, stop, sat_nodes):
    step = 1 / (f * STEPS)
    nodes = {"inp", "inn", "fb"}
    for _, collector, base in sat_nodes or ():
        nodes |= {collector, base} - {"0"}
    lets = ""
    if sat_nodes:
        for k, (_, collector, base) in enumerate(sat_nodes):
            lets += (f"let vbc{k} = {voltage(base)} - {voltage(collector)}\n"
                     f"meas tran vbc{k}_max max vbc{k} from={SAT_FROM:g} to={T_RESET - T_EDGE:g}\n")
    return f"""* divider bench: {f / 1e9:g} GHz in
{includes(header, netlist)}{CHAIN}vbn vbn_cml 0 {vbn:.6f}
{nodeset}vsp sp 0 sin({{vcc-1.0}} {AMPLITUDE} {f:g} 0 0 0)
vsn sn 0 sin({{vcc-1.0}} {AMPLITUDE} {f:g} 0 0 180)
vrst rst 0 pwl(0 {{vdd}} {T_RESET - T_EDGE / 2:.6e} {{vdd}} {T_RESET + T_EDGE / 2:.6e} 0)
.options trtol=20
.control
set num_threads=1
save {" ".join(f"v({node})" for node in sorted(nodes))}
tran {step:.4e} {stop:.6e} 0 {step:.4e}
set wr_singlescale
set wr_vecnames
wrdata divider_{f / 1e9:g}g.txt v(inp) v(inn) v(fb)
{lets}.endc
.end
"""


# Each point starts in reset from the operating point and is released by a real edge. A point
# passes when fb stays still while rst is high, and every whole fb period counted holds exactly
# 32 input cycles, PERIODS of them at least.
def run_point(rundir, header, netlist, bias, fghz, vdd, sat_nodes):
    """(input cycles in each whole fb period, their largest departure from whole cycles, and
    the largest Vbc in reset or None)."""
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
    fb_edges = measure.crossings(t, wave["v(fb)"], vdd / 2, "both")
    held = measure.window(fb_edges, SAT_FROM, T_RESET + T_EDGE)
    if len(held):
        print(f"# {fghz:g} GHz: fb moves while rst is high", file=sys.stderr)
        return np.array([], int), 1.0, vbc
    outputs = measure.window(measure.crossings(t, wave["v(fb)"], vdd / 2), T_RESET + T_EDGE, None)
    if len(outputs):
        print(f"# {fghz:g} GHz: first fb edge {(outputs[0] - T_RESET) * f:.1f} input cycles after "
              "rst falls", file=sys.stderr)
    outputs = measure.window(outputs, T_RESET + SETTLE / f, inputs[-2])
    if len(outputs) < 2:
        return np.array([], int), 1.0, vbc
    return (*measure.edge_counts(inputs, outputs), vbc)


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    rundir = os.environ["SIGNOFF_DIR"]
    os.makedirs(rundir, exist_ok=True)
    try:
        with open(header) as stream:
            vdd = float(re.search(r"^\.param\s+vdd\s*=\s*(\S+)", stream.read(), re.M | re.I).group(1))
        bias = bias_point(rundir, header, netlist)
        print(f"# vbn_cml from the bias cell: {bias[0]:.4f} V", file=sys.stderr)
        sat_nodes = stage_nodes(netlist)
        fmax, ratios, vbc_max = 0, {}, None
        for fghz in FREQS_GHZ:
            counts, stray, vbc = run_point(rundir, header, netlist, bias, fghz, vdd,
                                           sat_nodes if vbc_max is None else None)
            if vbc is not None:
                vbc_max = vbc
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
    return 0


if __name__ == "__main__":
    sys.exit(main())
