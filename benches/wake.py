"""The chain's restart after a wake: skew of fb's first edge from the nearest reference edge."""
import os
import sys

import numpy as np

sys.dont_write_bytecode = True
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import divider  # noqa: E402
import measure  # noqa: E402
from simulate import BenchError, environment, ngspice, report  # noqa: E402

ROOT = os.getcwd()
FREF = 250e6
RATIO = 32
# The oscillator's phase at the release is anywhere in its period, so each frequency runs at
# PHASES starting phases of the input, a quarter period apart.
FREQS_GHZ = (7.84, 8.16)
PHASES = (0.0, 0.25, 0.5, 0.75)
STEP = 2.5e-12
T_D = 1.0e-9                    # the logic lowers retime's d here, 1 ns before the release edge
T_RELEASE = 2.0e-9              # the reference's rising edge that takes the release
EDGE = 20e-12
FB_PERIODS = 2                  # fb periods checked after the first edge
STAGES = ("d2p", "xfb.q2p", "xfb.q3p", "xfb.q4p", "xfb.c500")


def deck(header, netlist, bias, fghz, phase):
    volts, nodeset = bias
    f = fghz * 1e9
    tref = RATIO / f
    stop = T_RELEASE + (2 + FB_PERIODS) * tref + 0.5e-9
    return f"""* wake bench: {fghz:g} GHz in, input phase {phase:g} of a period at the release
{divider.includes(header, netlist)}{divider.CHAIN}{divider.bias_sources(volts)}{nodeset}.nodeset v(rst)={{vdd}} v(xret.sa)=0
vsp sp 0 sin({{vcc-1.0}} {divider.AMPLITUDE} {f:g} 0 0 {360 * phase:g})
vsn sn 0 sin({{vcc-1.0}} {divider.AMPLITUDE} {f:g} 0 0 {360 * phase + 180:g})
vref ref 0 pulse(0 {{vdd}} {T_RELEASE - EDGE / 2:.6e} {EDGE:g} {EDGE:g} {tref / 2 - EDGE:.6e} {tref:.6e})
vd d 0 pwl(0 {{vdd}} {T_D:.6e} {{vdd}} {T_D + EDGE:.6e} 0)
xret vdd 0 ref d rst retime
.options trtol=20
.control
set num_threads=1
save v(ref) v(rst) v(fb) v(inp) v(inn) {" ".join(f"v({n})" for n in STAGES)}
tran {STEP:g} {stop:.6e} 0 {STEP:g}
set wr_singlescale
set wr_vecnames
wrdata wake.txt v(ref) v(rst) v(fb) v(inp) v(inn) {" ".join(f"v({n})" for n in STAGES)}
.endc
.end
""", stop


def first_skew(ref, fb, release):
    """fb's first rising edge after the release less the nearest ref edge, and less the release's
    ref edge (the latency), in s."""
    later = measure.window(fb, release)
    if not len(later):
        raise BenchError("no fb edge after the release")
    if not len(ref) or release < ref[0]:
        raise BenchError("no ref edge before the release")
    nearest = ref[np.argmin(np.abs(ref - later[0]))]
    return later[0] - nearest, later[0] - ref[ref <= release][-1]


def run(rundir, header, netlist, bias, vdd, fghz, phase):
    """(skew of fb's first rising edge from the nearest ref edge, release-to-first-fb latency)."""
    name = f"wake_{fghz:g}g_{round(phase * 100):02d}"
    text, stop = deck(header, netlist, bias, fghz, phase)
    ngspice(rundir, name, text.replace("wrdata wake.txt", f"wrdata {name}.txt"))
    wave = measure.read_wrdata(os.path.join(rundir, name + ".txt"))
    t = wave["time"]
    if not t[-1] >= stop * (1 - 1e-6):
        raise BenchError(f"{name}: the record ends at {t[-1]:g} s, not {stop:g} s")
    ref = measure.crossings(t, wave["v(ref)"], vdd / 2)
    releases = measure.crossings(t, wave["v(rst)"], vdd / 2, "fall")
    if len(releases) != 1:
        raise BenchError(f"{name}: rst falls {len(releases)} times, not once")
    release = releases[0]
    if not 0 < release - T_RELEASE < 0.5e-9:
        raise BenchError(f"{name}: rst falls {(release - T_RELEASE) * 1e12:.0f} ps after the ref edge")
    if len(measure.window(measure.crossings(t, wave["v(fb)"], vdd / 2, "both"), None, release)):
        raise BenchError(f"{name}: fb moves while rst is high")
    fb = measure.window(measure.crossings(t, wave["v(fb)"], vdd / 2), release)
    if len(fb) < 1 + FB_PERIODS:
        raise BenchError(f"{name}: {len(fb)} fb edges after the release")

    # fb must divide by exactly 32 from its first edge on.
    clock = wave["v(inp)"] - wave["v(inn)"]
    counts, stray = measure.edge_counts(measure.crossings(t, clock, 0.0), fb[:1 + FB_PERIODS])
    if not np.all(counts == RATIO) or stray > divider.STRAY:
        raise BenchError(f"{name}: fb periods of {counts.tolist()} input cycles after the release")
    skew, latency = first_skew(ref, fb, release)
    stages = []
    for node in STAGES:
        edges = measure.window(measure.crossings(t, wave[f"v({node})"], wave[f"v({node})"].mean()), release)
        stages.append(f"{node.split('.')[-1]} {(edges[0] - release) * 1e12:.0f}" if len(edges) else f"{node} none")
    print(f"# {name}: rst falls {(release - T_RELEASE) * 1e12:.1f} ps after ref, fb's first edge "
          f"{(fb[0] - release) * 1e9:.4f} ns after it, {skew * 1e12:+.1f} ps from ref; "
          f"first rises after rst (ps): {', '.join(stages)}", file=sys.stderr)
    return skew, latency


def main():
    skews, latencies = [], []
    try:
        header, netlist, rundir, vdd = environment()
        bias = divider.bias_point(rundir, header, netlist)
        for fghz in FREQS_GHZ:
            for phase in PHASES:
                skew, latency = run(rundir, header, netlist, bias, vdd, fghz, phase)
                skews.append(skew)
                latencies.append(latency)
    except (BenchError, measure.MeasureError, OSError) as error:
        return report("wake.py", {}, str(error))
    worst = int(np.argmax(np.abs(skews)))
    return report("wake.py", {"skew_ps": skews[worst] * 1e12,
                              "skew_min_ps": min(skews) * 1e12, "skew_max_ps": max(skews) * 1e12,
                              "latency_ns": float(np.mean(latencies)) * 1e9})


if __name__ == "__main__":
    sys.exit(main())
