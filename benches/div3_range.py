"""The divide-by-3's highest input frequency, on its extraction, with the IP's loads."""
import os
import sys

import numpy as np

sys.dont_write_bytecode = True
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import simulate  # noqa: E402
from simulate import BenchError  # noqa: E402

SOURCE_VPPD = 0.3
SOURCE_OHM = 50
SOURCE_CAP = 20e-15                 # the buffer's own output node, as in the outbuf bench
SETTLE, CYCLES = 1.5e-9, 36         # input cycles judged after the start
LEAST_SWING = 0.1                   # Vppd at outp - outn
LIMIT = 9.0e9
HIGHEST = 15.0e9
STEPS = 3                           # halvings after the first pair of runs: 0.75 GHz, then 0.375
CELLS = ["cells/bias.sp", "cells/outbuf.sp", "cells/outbuf_sw.sp", "cells/cml_div2.sp"]


def deck(header, netlist, frequency):
    amplitude = SOURCE_VPPD / 4
    stop = SETTLE + CYCLES / frequency
    step = 1 / (50 * frequency)
    includes = "\n".join(f".include {os.path.abspath(path)}" for path in CELLS)
    return f"""* div3_range bench: {frequency / 1e9:.4f} GHz
.include {header}
.include {netlist}
{includes}

vcc vcc 0 {{vcc}}
vdd vdd 0 {{vdd}}

* CLOCK SOURCE
vckp ckp 0 sin({{vcc-1.0}} {amplitude:g} {frequency:g} 0 0 0)
vckn ckn 0 sin({{vcc-1.0}} {amplitude:g} {frequency:g} 0 0 180)
rckp ckp inp {SOURCE_OHM}
rckn ckn inn {SOURCE_OHM}
cinp inp 0 {SOURCE_CAP:g}
cinn inn 0 {SOURCE_CAP:g}

* BIAS
xbias vdd vcc 0 vdd vbn_cml icpr iampr vset vlo vhi vbn_div vbn_div6 itap bias
vicpr icpr 0 {{vdd}}
viampr iampr 0 {{vdd}}
ven en 0 {{vdd}}
vsel2 sel2 0 0
vsel3 sel3 0 {{vdd}}
vsel6 sel6 0 0

* DIVIDER AND ITS LOADS
xg3 vcc 0 en en sel2 vbn_cml vbn3 outbuf_sw m=4
xdiv3 vcc 0 inp inn en d3p d3n vbn3 div3
xg6 vcc 0 en sel6 vbn_div6 vbn6 outbuf_sel
xdiv6 vcc 0 d3p d3n 0 d6p d6n vbn6 cml_div2 nt=3 lt=7 wl=3 ll=20 lef=1
vi2 i2 0 {{vcc-0.3}}
xout vcc 0 i2 i2 d3p d3n d6p d6n sel2 sel3 sel6 en outp outn vbn_cml outbuf
cpinp outp 0 150f
cpinn outn 0 150f

.control
tran {step:g} {stop:g} 0 {step:g}
set wr_singlescale
set wr_vecnames
wrdata run.txt inp inn d3p d3n
.endc
.end
"""


def divides(header, netlist, rundir, frequency):
    """True where every output period in the window holds exactly three input cycles."""
    name = f"f{frequency / 1e6:.0f}"
    simulate.ngspice(rundir, name, deck(header, netlist, frequency).replace("run.txt", name + ".txt"))
    wave = measure.read_wrdata(os.path.join(rundir, name + ".txt"))
    return judge(wave["time"], wave["inp"] - wave["inn"], wave["d3p"] - wave["d3n"], frequency)


def judge(t, clock, out, frequency):
    """(passed, note): every whole output period after SETTLE spans exactly three clock cycles."""
    late = t >= SETTLE
    if np.ptp(out[late]) < LEAST_SWING:
        return False, "no swing"
    in_edges = measure.window(measure.crossings(t, clock, 0.0, "rise"), SETTLE - 2 / frequency)
    out_edges = measure.window(measure.crossings(t, out, 0.0, "rise"), SETTLE)
    if len(out_edges) < 6:
        return False, f"{len(out_edges)} output edges"
    counts, stray = measure.edge_counts(in_edges, out_edges[:-1])
    passed = bool(np.all(counts == 3) and stray < 0.25)
    return passed, f"counts {sorted(set(counts.tolist()))}, stray {stray:.3f}"


def try_at(header, netlist, rundir, frequency):
    passed, note = divides(header, netlist, rundir, frequency)
    print(f"# {frequency / 1e9:.3f} GHz: {'divides' if passed else 'fails'} ({note})", file=sys.stderr)
    return passed


def main():
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        rundir = os.environ["SIGNOFF_DIR"]
    except KeyError as error:
        print(f"div3_range.py: {error.args[0]} is not set", file=sys.stderr)
        return 1
    try:
        # SEARCH
        # The limit first, then halving between the last pass and the first failure.
        best = 0.0
        low, high = 0.5 * LIMIT, LIMIT
        if try_at(header, netlist, rundir, LIMIT):
            best, low, high = LIMIT, LIMIT, HIGHEST
            if try_at(header, netlist, rundir, HIGHEST):
                best = low = HIGHEST
        for _ in range(STEPS if low < HIGHEST else 0):
            middle = round((low + high) / 2 / 1e6) * 1e6
            if try_at(header, netlist, rundir, middle):
                best = low = middle
            else:
                high = middle
    except (BenchError, measure.MeasureError, OSError) as error:
        print(f"div3_range.py: {error}", file=sys.stderr)
        return 1
    print(f"fmax_ghz = {best / 1e9:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
