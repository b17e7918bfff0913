import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import pfdcp  # noqa: E402
import simulate  # noqa: E402

FREF = 250e6
T_EN = 20e-9              # en rises here
T_WATCH = 200e-9          # vctrl watched this long after en
VHOLD = 0.6
LEVELS = (0.25, 0.6, 0.95)
STEP = 10e-3              # the replica loop's test step on vctrl
T_LEVEL = 400e-9          # each level: settle, then the step at its middle
UNITS = 10                # source units on at the nominal trim (trim2 alone): 6 base and 4


def enable_deck(header, netlist, currents):
    icp, iamp = currents
    edge = 20e-12
    period = 1 / FREF
    return f"""* pump: vctrl after the pump is enabled
.include {header}
.include {netlist}
vdd vdd 0 {{vdd}}
iref icp_ref 0 {icp:.6e}
iamp iamp_ref 0 {iamp:.6e}
vref sref 0 pulse(0 {{vdd}} 1n {edge:g} {edge:g} {period / 2 - edge:g} {period:g})
rref sref ref 100
vfb sfb 0 pulse(0 {{vdd}} 1n {edge:g} {edge:g} {period / 2 - edge:g} {period:g})
rfb sfb fb 100
ven en 0 pwl(0 0 {T_EN:g} 0 {T_EN + edge:g} {{vdd}})
xpfd vdd 0 ref fb en up upb dn dnb pfd
xcp vdd 0 up upb dn dnb en 0 vset icp_ref iamp_ref 0 0 vdd vcp cp
vsense vcp vctrl 0
xlpf vctrl 0 lpf
vset vset 0 0.6
.ic v(vctrl)={VHOLD} v(xlpf.nz)={VHOLD}
.control
tran 5p {T_EN + T_WATCH:g} 0 20p
set wr_singlescale
set wr_vecnames
wrdata cp_enable.txt vctrl i(vsense)
.endc
.end
"""


def step_deck(header, netlist, currents):
    icp, iamp = currents
    points = ["0 {:.4f}".format(LEVELS[0])]
    for k, level in enumerate(LEVELS):
        start = k * T_LEVEL
        if k:
            points.append(f"{start:.6e} {LEVELS[k - 1] + STEP:.4f}")
            points.append(f"{start + 20e-9:.6e} {level:.4f}")
        mid = start + T_LEVEL / 2
        points.append(f"{mid:.6e} {level:.4f}")
        points.append(f"{mid + 10e-12:.6e} {level + STEP:.4f}")
    return f"""* pump: replica loop's step response
.include {header}
.include {netlist}
vdd vdd 0 {{vdd}}
iref icp_ref 0 {icp:.6e}
iamp iamp_ref 0 {iamp:.6e}
vctrl vctrl 0 pwl({" ".join(points)})
xcp vdd 0 0 vdd 0 vdd vdd 0 vset icp_ref iamp_ref 0 0 vdd vctrl cp
vset vset 0 0.6
.control
tran 20p {len(LEVELS) * T_LEVEL:g} 0 200p
set wr_singlescale
set wr_vecnames
wrdata cp_step.txt vctrl xcp.nr
.endc
.end
"""


def current_deck(header, netlist, currents):
    icp, iamp = currents
    pumps = []
    for side, switches in (("up", "vdd 0 0 vdd"), ("dn", "0 vdd vdd 0")):
        pumps.append(f"""iref_{side} icp_{side} 0 {icp:.6e}
iamp_{side} iamp_{side} 0 {iamp:.6e}
x{side} vdd 0 {switches} vdd 0 vset icp_{side} iamp_{side} 0 0 vdd n{side} cp
v{side} n{side} 0 {VHOLD}""")
    body = "\n".join(pumps)
    return f"""* pump: up and down currents into vctrl at the nominal trim
.include {header}
.include {netlist}
vdd vdd 0 {{vdd}}
vset vset 0 0.6
{body}
.control
op
let iup = i(vup)
let idn = -i(vdn)
echo "iup = $&iup"
echo "idn = $&idn"
.endc
.end
"""


def overshoots(wave):
    """Overshoot of the replica node nr after each step of vctrl, as a share of its move."""
    t, nr = wave["time"], wave["xcp.nr"]
    result = []
    for k in range(len(LEVELS)):
        mid = k * T_LEVEL + T_LEVEL / 2
        before = (t > mid - 40e-9) & (t < mid)
        after = (t > mid) & (t < mid + T_LEVEL / 2 - 1e-9)
        final = (t > mid + T_LEVEL / 2 - 40e-9) & (t < mid + T_LEVEL / 2 - 1e-9)
        if before.sum() < 5 or final.sum() < 5:
            raise simulate.BenchError(f"cp_step: too few points around the step at {LEVELS[k]} V")
        start, end = nr[before].mean(), nr[final].mean()
        move = end - start
        if not abs(move) > 0.5 * STEP:
            raise simulate.BenchError(f"cp_step: nr moved {move * 1e3:.2f} mV for a "
                                   f"{STEP * 1e3:.0f} mV step at {LEVELS[k]} V")
        peak = nr[after].max() if move > 0 else nr[after].min()
        result.append(max(0.0, (peak - end) / move) * 100)
    return result


def enable_kick(t, current):
    """(steady charge a cycle, largest change from it) of the current into vctrl, a cycle centred
    on each of the reference's rising edges after en. The last ten cycles are the steady part."""
    edges = np.arange(1e-9, T_EN + T_WATCH - 0.5 / FREF, 1 / FREF)
    charge = measure.cycle_charges(t, current, edges[edges > T_EN], 0.5 / FREF)
    steady = charge[-10:].mean()
    return steady, np.max(np.abs(charge - steady))


def main():
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    rundir = os.environ["SIGNOFF_DIR"]
    try:
        currents = pfdcp.bias_point(rundir, header, netlist)
        simulate.ngspice(rundir, "cp_enable", enable_deck(header, netlist, currents))
        wave = measure.read_wrdata(os.path.join(rundir, "cp_enable.txt"))
        t, vctrl = wave["time"], wave["vctrl"]
        at_en = t <= T_EN
        watch = (t > T_EN) & (t <= T_EN + T_WATCH)
        if at_en.sum() < 2 or watch.sum() < 100:
            raise simulate.BenchError("cp_enable: the run is short of the watched window")
        move = np.max(np.abs(vctrl[watch] - vctrl[at_en][-1]))
        steady, kick = enable_kick(t, wave["i(vsense)"])

        log = simulate.ngspice(rundir, "cp_current", current_deck(header, netlist, currents))
        iup, idn = (simulate.value(log, name, "cp_current") for name in ("iup", "idn"))

        simulate.ngspice(rundir, "cp_step", step_deck(header, netlist, currents))
        overshoot = overshoots(measure.read_wrdata(os.path.join(rundir, "cp_step.txt")))
    except (simulate.BenchError, measure.MeasureError, OSError, KeyError) as error:
        print(f"cp.py: {error}", file=sys.stderr)
        return 1
    print(f"icp_ref_ua = {currents[0] * 1e6:.4g}")
    print(f"iamp_ref_ua = {currents[1] * 1e6:.4g}")
    print(f"icp_up_ua = {iup * 1e6:.4g}")
    print(f"icp_dn_ua = {idn * 1e6:.4g}")
    for side, current in (("up", iup), ("down", idn)):
        print(f"# {side} current over icp_ref, {UNITS} units nominal")
        print(f"icp_units = {current / currents[0]:.4g}")
    print(f"vctrl_move_mv = {move * 1e3:.4g}")
    print(f"en_charge_fc = {steady * 1e15:.4g}")
    print(f"en_kick_fc = {kick * 1e15:.4g}")
    for level, value in zip(LEVELS, overshoot):
        print(f"# replica step at {level} V")
        print(f"replica_overshoot_pct = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
