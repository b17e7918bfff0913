"""The output path: swing and edge error at the ADC pins for each output."""
import os
import re
import sys

import numpy as np

sys.dont_write_bytecode = True
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import simulate  # noqa: E402
from simulate import BenchError  # noqa: E402

F_VCO = 8.16e9
SOURCE_VPPD = 0.45                  # the oscillator buffer's swing at ss (vco bench: 456 mVppd and up)
SOURCE_OHM = 50
T_STOP, WINDOW = 10e-9, 6e-9
T_STEP, T_MAX = 0.5e-12, 1e-12      # 1 ps steps keep the interpolated edges within 0.05 ps
SELECTS = (("sel2", 2), ("sel3", 3), ("sel6", 6))


def deck(header, netlist, select):
    sels = {name: ("{vdd}" if name == select else "0") for name, _ in SELECTS}
    amplitude = SOURCE_VPPD / 4
    return f"""* outbuf bench: {select} selected, clock {F_VCO / 1e9:g} GHz
.include {header}
.include {netlist}
.options trtol=20

vcc vcc 0 {{vcc}}
vdd vdd 0 {{vdd}}
vout_cc vcc cc_out 0

* CLOCK SOURCE
vckp ckp 0 sin({{vcc-1.0}} {amplitude:g} {F_VCO:g} 0 0 0)
vckn ckn 0 sin({{vcc-1.0}} {amplitude:g} {F_VCO:g} 0 0 180)
rckp ckp vcop {SOURCE_OHM}
rckn ckn vcon {SOURCE_OHM}
cvcop vcop 0 20f
cvcon vcon 0 20f

* BIAS
xbias vdd vcc 0 vdd vbn_cml icpr iampr vset vlo vhi vbn_div vbn_div6 itap bias
vicpr icpr 0 {{vdd}}
viampr iampr 0 {{vdd}}

* CONTROLS
vsel2 sel2 0 {sels["sel2"]}
vsel3 sel3 0 {sels["sel3"]}
vsel6 sel6 0 {sels["sel6"]}
ven en 0 {{vdd}}

* HALF RATE TAP
xd1 vcc 0 vcop vcon 0 d2p d2n vbn_cml cml_div2 k=1 lef=0.5
xd2 vcc 0 d2p d2n 0 q2p q2n vbn_div cml_div2 nt=4 lt=6 wl=4 ll=18 lef=4
cq2p q2p 0 5f
cq2n q2n 0 5f

* OUTPUT PATH
xg3 vcc 0 en en sel2 vbn_cml vbn3 outbuf_sw m=4
xdiv3 vcc 0 vcop vcon en d3p d3n vbn3 div3
xg6 vcc 0 en sel6 vbn_div6 vbn6 outbuf_sel
xdiv6 vcc 0 d3p d3n 0 d6p d6n vbn6 cml_div2 nt=3 lt=7 wl=3 ll=20 lef=1
xout cc_out 0 d2p d2n d3p d3n d6p d6n sel2 sel3 sel6 en outp outn vbn_cml outbuf
cpinp outp 0 150f
cpinn outn 0 150f

.control
tran {T_STEP:g} {T_STOP:g} 0 {T_MAX:g}
meas tran icc avg i(vout_cc) from={T_STOP - WINDOW:g} to={T_STOP:g}
set wr_singlescale
set wr_vecnames
wrdata {select}.txt outp outn
.endc
.end
"""


def run(header, netlist, rundir, select, ratio):
    """(swing in Vppd, edge error in s, buffer current in A) of one select."""
    log_text = simulate.ngspice_shunted(rundir, select, deck(header, netlist, select))
    found = re.findall(r"^icc\s*=\s*(\S+)", log_text, re.M)
    if not found:
        raise BenchError(f"{select}: no buffer current measured")
    wave = measure.read_wrdata(os.path.join(rundir, select + ".txt"))
    t, v = wave["time"], wave["outp"] - wave["outn"]
    t0 = T_STOP - WINDOW
    edges = measure.window(measure.crossings(t, v, 0.0, "rise"), t0, T_STOP)
    frequency = measure.frequency(t, v, 0.0, t0, T_STOP, least=4)
    if abs(frequency * ratio / F_VCO - 1) > 1e-3:
        raise BenchError(f"{select}: the pins run at {frequency / 1e9:.4f} GHz, not {F_VCO / ratio / 1e9:.4f}")
    swing = float(np.ptp(v[t >= t0]))
    return swing, measure.edge_grid_pp(edges, ratio / F_VCO), float(found[-1])


def main():
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        rundir = os.environ["SIGNOFF_DIR"]
    except KeyError as error:
        print(f"outbuf.py: {error.args[0]} is not set", file=sys.stderr)
        return 1
    results = []
    try:
        for select, ratio in SELECTS:
            results.append(run(header, netlist, rundir, select, ratio))
            swing, error, icc = results[-1]
            print(f"# {select}: {swing * 1e3:.1f} mVppd, edge error {error * 1e12:.3f} ps, "
                  f"buffer {icc * 1e3:.3f} mA", file=sys.stderr)
    except (BenchError, measure.MeasureError, OSError) as error:
        print(f"outbuf.py: {error}", file=sys.stderr)
        return 1
    for swing, _, _ in results:
        print(f"swing_mvppd = {swing * 1e3:.2f}")
    for _, error, _ in results:
        print(f"edge_err_ps = {error * 1e12:.4f}")
    for _, _, icc in results:
        print(f"icc_out_ma = {icc * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
