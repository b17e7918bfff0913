"""The PFD and pump's net charge on the filter against the skew of fb behind ref."""
import os
import sys

import numpy as np

import measure
from simulate import BenchError, environment, ngspice, report, value

SKEWS_PS = (-300, 300, -90, -70, -50, -35, -20, -5, 10, 25)
CYCLES, SETTLE = 5, 1                     # cycles a skew, of which the first is left out
# Eight cycles at zero skew first, left out: until ref's first edge, dn has been on since fb's
# first, and the pump's charge took some five cycles to settle after it.
LEAD = 8
FAR_PS = 300
SPAN = 22e-12                             # the zero's fit takes the cycles within this of it
T_EDGE = 20e-12                           # ref's edges, as in the loop deck
T_FIRST = 12e-9                           # ref's first edge after the chain has started
FREF = 250e6
T_STEP, T_MAX = 2.5e-12, 10e-12
ROOT = os.getcwd()


# fb from the chain's last stages.
CHAIN = """vclkp sp 0 pulse({vcc-1.15} {vcc-0.85} 0.2n 40p 40p 0.96n 2n)
vclkn sn 0 pulse({vcc-0.85} {vcc-1.15} 0.2n 40p 40p 0.96n 2n)
rsp sp q4p 100
rsn sn q4n 100
xc vcc vdd 0 q4p q4n vdd c500 cml2cmos
xtail vdd 0 c500 0 vdd fb fbh fbq fbtail
"""


def circuit(currents, vhold, fb_lines=CHAIN):
    icp, iamp = currents
    return f""".include {os.path.join(ROOT, "top", "fbdiv.sp")}
vcc vcc 0 {{vcc}}
vdd vdd 0 {{vdd}}
iref icp_ref 0 {icp:.6e}
iamp iamp_ref 0 {iamp:.6e}
{fb_lines}xpfd vdd 0 ref fb vdd up upb dn dnb pfd
xcp vdd 0 up upb dn dnb vdd 0 vset icp_ref iamp_ref 0 0 vdd vctrl cp
vset vset 0 0.6
vhold vctrl 0 {vhold:.5f}
"""


def bias_point(rundir, header, netlist):
    """The currents that icp_ref and iamp_ref sink, from the bias cell's operating point with the
    pump on it."""
    text = f"""* pfd and pump: the bias cell's operating point
.include {header}
.include {netlist}
vcc vcc 0 {{vcc}}
vdd vdd 0 {{vdd}}
xbias vdd vcc 0 vdd vbn_cml icpb iampb vsetb vlo vhi bias
vmeas icp_ref icpb 0
vmeasa iamp_ref iampb 0
xcp vdd 0 0 vdd 0 vdd vdd 0 vset icp_ref iamp_ref 0 0 vdd vctrl cp
vset vset 0 0.6
vhold vctrl 0 0.6
.control
op
echo "icp_op = $&i(vmeas)"
echo "iamp_op = $&i(vmeasa)"
.endc
.end
"""
    log_text = ngspice(rundir, "pfdcp_bias", text)
    currents = value(log_text, "icp_op", "pfdcp_bias"), value(log_text, "iamp_op", "pfdcp_bias")
    for name, current in zip(("icp_ref", "iamp_ref"), currents):
        if not 3e-6 < current < 50e-6:
            raise BenchError(f"pfdcp_bias: {name} sinks {current * 1e6:.2f} uA: not a working bias")
    return currents


def deck(title, header, netlist, body, ref_line, stop, data):
    return f"""* {title}
.include {header}
.include {netlist}
{body}{ref_line}
.control
tran {T_STEP:g} {stop:g} 0 {T_MAX:g}
set wr_singlescale
set wr_vecnames
wrdata {data} ref fb i(vhold)
.endc
.end
"""


def ref_pwl(fb_edges, skews):
    """ref's corners: a rising edge at fb edge k minus skew k (crossing vdd/2 there), a falling
    one half a period later."""
    points = ["0 0"]
    for t_fb, skew in zip(fb_edges, skews):
        rise = t_fb - skew
        fall = rise + 0.5 / FREF
        for t, v in ((rise - T_EDGE / 2, "0"), (rise + T_EDGE / 2, "{vdd}"),
                     (fall - T_EDGE / 2, "{vdd}"), (fall + T_EDGE / 2, "0")):
            points.append(f"{t:.6e} {v}")
    return "vref ref 0 pwl(" + " ".join(points) + ")\n"


def measure_offset(rundir, header, netlist, vhold, vdd, fb_lines=CHAIN):
    """(offset_ps, gain_ratio, icp_far) of the PFD and pump with fb from fb_lines (the chain by
    default); vhold the lock voltage on vctrl."""
    body = circuit(bias_point(rundir, header, netlist), vhold, fb_lines)
    n_cycles = LEAD + len(SKEWS_PS) * CYCLES

    # Pass 1: fb's edges, ref quiet.
    stop1 = T_FIRST + 2.2 / FREF
    ngspice(rundir, "pfdcp_fb", deck("pfd and pump: fb's edges", header, netlist, body,
                                     "vref ref 0 0\n", stop1, "pfdcp_fb.txt"))
    wave = measure.read_wrdata(os.path.join(rundir, "pfdcp_fb.txt"))
    edges = measure.crossings(wave["time"], wave["fb"], vdd / 2)
    edges = edges[edges >= T_FIRST - 0.5 / FREF]
    if len(edges) < 2:
        raise BenchError(f"pfdcp_fb: {len(edges)} fb edges after {T_FIRST:g} s; the chain does not divide")
    # fb's period alternates with the count stages' state: extend by pairs of periods.
    pair = edges[1] - edges[0]
    fb = np.empty(n_cycles)
    fb[0::2] = edges[0] + np.arange(len(fb[0::2])) * 2 / FREF
    fb[1::2] = edges[1] + np.arange(len(fb[1::2])) * 2 / FREF
    if not abs(pair * FREF - 1) < 0.01:
        raise BenchError(f"pfdcp_fb: fb's period is {pair:g} s, not 1/fref")

    # Pass 2: ref placed for the skews.
    skews = np.concatenate((np.zeros(LEAD), np.repeat(np.array(SKEWS_PS) * 1e-12, CYCLES)))
    stop2 = fb[-1] + 0.6 / FREF
    ngspice(rundir, "pfdcp_skew", deck("pfd and pump: charge against skew", header, netlist, body,
                                       ref_pwl(fb, skews), stop2, "pfdcp_skew.txt"))
    wave = measure.read_wrdata(os.path.join(rundir, "pfdcp_skew.txt"))
    t, current = wave["time"], wave["i(vhold)"]
    ref_edges, error = measure.phase_error(t, wave["ref"], wave["fb"], vdd / 2)
    if len(ref_edges) != n_cycles or np.any(np.isnan(error)):
        raise BenchError(f"pfdcp_skew: {len(ref_edges)} ref edges paired of {n_cycles}")
    if np.max(np.abs(error - skews)) > 5e-12:
        raise BenchError("pfdcp_skew: fb's edges moved from the first pass by "
                         f"{np.max(np.abs(error - skews)) * 1e12:.1f} ps")
    # The source's current flows into vctrl's node from the pump: charge on the filter.
    charge = measure.cycle_charges(t, current, ref_edges, 0.5 / FREF)
    keep = np.concatenate((np.zeros(LEAD, bool), np.tile(np.arange(CYCLES) >= SETTLE, len(SKEWS_PS))))
    skew, charge = error[keep], charge[keep]
    far = np.abs(skew) > (FAR_PS - 20) * 1e-12
    late, early = far & (skew > 0), far & (skew < 0)
    if not (np.any(late) and np.any(early)):
        raise BenchError("pfdcp_skew: no cycle at the far skews")
    icp_far = (charge[late].mean() - charge[early].mean()) / (skew[late].mean() - skew[early].mean())
    zero, slope = measure.charge_zero(skew[~far], charge[~far], SPAN)
    if not icp_far > 0:
        raise BenchError(f"pfdcp_skew: the far slope is {icp_far:g} A; the pump's sign is reversed")
    return zero * 1e12, slope / icp_far, icp_far


def main():
    """The pfdcp bench: the lock voltage from two or four short oscillator runs of the corner's
    8.0 GHz band (benches/vco.py), then offset_ps and gain_ratio there."""
    figures = {}
    try:
        header, netlist, rundir, vdd = environment()
        import vco
        band, vlock, kvco, _, _ = vco.find_lock(os.environ.get("SIGNOFF_PROCESS", "tt"))
        figures.update(band=band, vlock=vlock, kvco_mhz_per_v=kvco / 1e6)
        offset_ps, gain_ratio, icp_far = measure_offset(rundir, header, netlist, vlock, vdd)
        figures.update(offset_ps=offset_ps, gain_ratio=gain_ratio, icp_far_ua=icp_far * 1e6)
    except (BenchError, measure.MeasureError, RuntimeError, OSError) as error:
        return report("pfdcp.py", figures, error)
    return report("pfdcp.py", figures)


if __name__ == "__main__":
    sys.exit(main())
