"""The PFD and pump's net charge on the filter against the skew of fb behind ref."""
import os
import sys

import numpy as np

import measure
from simulate import BenchError, environment, ngspice, report, value

FAR_PS = 300
# The coarse pass finds the zero, and the fine pass places its skews symmetric about it. Every
# fine cycle enters the gain's fit, so the fit's window never moves with the zero.
COARSE_PS = (-FAR_PS, FAR_PS, -60, -30, -10, 10, 30, 60)
FINE_PS = (-20, -10, 0, 10, 20)
COARSE_CYCLES, FINE_CYCLES, SETTLE = 4, 5, 1      # cycles a skew, of which the first is left out
COARSE_SPAN = 35e-12                      # the coarse zero takes the cycles within this of it
# Eight cycles at zero skew first, left out: until ref's first edge, dn has been on since fb's
# first, and the pump's charge took some five cycles to settle after it.
LEAD = 8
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


def bias_point(rundir, header, netlist, name="pfdcp_bias"):
    """The currents that icp_ref and iamp_ref sink, from the bias cell's operating point with the
    pump on it. The run is called name, so that two can run at once in one folder."""
    text = f"""* pfd and pump: the bias cell's operating point
.include {header}
.include {netlist}
vcc vcc 0 {{vcc}}
vdd vdd 0 {{vdd}}
xbias vdd vcc 0 vdd vbn_cml icpb iampb vsetb vlo vhi vbn_div vbn_div6 itap bias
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
    log_text = ngspice(rundir, name, text)
    currents = value(log_text, "icp_op", name), value(log_text, "iamp_op", name)
    for port, current in zip(("icp_ref", "iamp_ref"), currents):
        if not 3e-6 < current < 50e-6:
            raise BenchError(f"{name}: {port} sinks {current * 1e6:.2f} uA: not a working bias")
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


def pump_dc(rundir, header, netlist, currents, vhold, vdd):
    """The pump's up and down currents into vctrl (A, both positive) held at vhold, each switch
    pair held on by a DC level, with the same bias currents as the skew runs."""
    icp, iamp = currents
    text = f"""* pfd and pump: the pump's DC currents
.include {header}
.include {netlist}
vdd vdd 0 {{vdd}}
iref icp_ref 0 {icp:.6e}
iamp iamp_ref 0 {iamp:.6e}
vup up 0 {{vdd}}
vupb upb 0 0
vdn dn 0 0
vdnb dnb 0 {{vdd}}
xcp vdd 0 up upb dn dnb vdd 0 vset icp_ref iamp_ref 0 0 vdd vctrl cp
vset vset 0 0.6
vhold vctrl 0 {vhold:.5f}
.control
op
echo "icp_up = $&i(vhold)"
alter vup dc=0
alter vupb dc={vdd:g}
alter vdn dc={vdd:g}
alter vdnb dc=0
op
echo "icp_dn = $&i(vhold)"
.endc
.end
"""
    log_text = ngspice(rundir, "pfdcp_dc", text)
    i_up, i_dn = value(log_text, "icp_up", "pfdcp_dc"), -value(log_text, "icp_dn", "pfdcp_dc")
    if not (i_up > 20e-6 and i_dn > 20e-6):
        raise BenchError(f"pfdcp_dc: up {i_up * 1e6:.2f} uA, down {i_dn * 1e6:.2f} uA into vctrl: no pump")
    return i_up, i_dn


def fb_edges(rundir, header, netlist, body, vdd, count):
    """count rising edges of fb (s), from a short run with ref quiet."""
    stop = T_FIRST + 2.2 / FREF
    ngspice(rundir, "pfdcp_fb", deck("pfd and pump: fb's edges", header, netlist, body,
                                     "vref ref 0 0\n", stop, "pfdcp_fb.txt"))
    wave = measure.read_wrdata(os.path.join(rundir, "pfdcp_fb.txt"))
    edges = measure.crossings(wave["time"], wave["fb"], vdd / 2)
    edges = edges[edges >= T_FIRST - 0.5 / FREF]
    if len(edges) < 2:
        raise BenchError(f"pfdcp_fb: {len(edges)} fb edges after {T_FIRST:g} s; the chain does not divide")
    # fb's period alternates with the count stages' state: extend by pairs of periods.
    pair = edges[1] - edges[0]
    if not abs(pair * FREF - 1) < 0.01:
        raise BenchError(f"pfdcp_fb: fb's period is {pair:g} s, not 1/fref")
    fb = np.empty(count)
    fb[0::2] = edges[0] + np.arange(len(fb[0::2])) * 2 / FREF
    fb[1::2] = edges[1] + np.arange(len(fb[1::2])) * 2 / FREF
    return fb


def skew_run(rundir, name, header, netlist, body, vdd, fb, groups, cycles):
    """(skew, charge) of every kept cycle, with ref placed at each skew of groups (s) for cycles
    cycles after the lead."""
    skews = np.concatenate((np.zeros(LEAD), np.repeat(np.asarray(groups, float), cycles)))
    fb = fb[:len(skews)]
    stop = fb[-1] + 0.6 / FREF
    ngspice(rundir, name, deck("pfd and pump: charge against skew", header, netlist, body,
                               ref_pwl(fb, skews), stop, f"{name}.txt"))
    wave = measure.read_wrdata(os.path.join(rundir, f"{name}.txt"))
    t, current = wave["time"], wave["i(vhold)"]
    ref_edges, error = measure.phase_error(t, wave["ref"], wave["fb"], vdd / 2)
    if len(ref_edges) != len(skews) or np.any(np.isnan(error)):
        raise BenchError(f"{name}: {len(ref_edges)} ref edges paired of {len(skews)}")
    if np.max(np.abs(error - skews)) > 5e-12:
        raise BenchError(f"{name}: fb's edges moved from the first pass by "
                         f"{np.max(np.abs(error - skews)) * 1e12:.1f} ps")
    # The source's current flows into vctrl's node from the pump: charge on the filter.
    charge = measure.cycle_charges(t, current, ref_edges, 0.5 / FREF)
    keep = np.concatenate((np.zeros(LEAD, bool), np.tile(np.arange(cycles) >= SETTLE, len(groups))))
    return error[keep], charge[keep]


def far_slope(skew, charge):
    """The slope (A) between the cycles at -FAR_PS and +FAR_PS."""
    far = np.abs(skew) > (FAR_PS - 20) * 1e-12
    late, early = far & (skew > 0), far & (skew < 0)
    if not (np.any(late) and np.any(early)):
        raise BenchError("pfdcp_skew: no cycle at the far skews")
    slope = (charge[late].mean() - charge[early].mean()) / (skew[late].mean() - skew[early].mean())
    if not slope > 0:
        raise BenchError(f"pfdcp_skew: the far slope is {slope:g} A, so the pump's sign is reversed")
    return slope


def coarse_zero(skew, charge):
    """The zero (s) of the coarse pass, from the cycles within COARSE_SPAN of it."""
    near = np.abs(skew) < (FAR_PS - 20) * 1e-12
    return measure.charge_zero(skew[near], charge[near], COARSE_SPAN)[0]


def fine_skews(zero):
    return zero + np.array(FINE_PS) * 1e-12


def gain_figures(zero, slope, icp_far, icp_up, icp_dn):
    """The bench's figures from the fine fit (zero s, slope A), the far slope and the DC currents."""
    icp_dc = 0.5 * (icp_up + icp_dn)
    return {"offset_ps": zero * 1e12, "gain_ratio": slope / icp_dc, "far_ratio": slope / icp_far,
            "slope_ua": slope * 1e6, "icp_far_ua": icp_far * 1e6, "icp_dc_ua": icp_dc * 1e6,
            "icp_up_ua": icp_up * 1e6, "icp_dn_ua": icp_dn * 1e6}


def measure_pump(rundir, header, netlist, vhold, vdd, fb_lines=CHAIN):
    """The PFD and pump's figures (gain_figures) with fb from fb_lines (the chain by default) and
    vctrl held at vhold, the lock voltage."""
    currents = bias_point(rundir, header, netlist)
    body = circuit(currents, vhold, fb_lines)
    icp_up, icp_dn = pump_dc(rundir, header, netlist, currents, vhold, vdd)
    count = LEAD + max(len(COARSE_PS) * COARSE_CYCLES, len(FINE_PS) * FINE_CYCLES)
    fb = fb_edges(rundir, header, netlist, body, vdd, count)

    skew, charge = skew_run(rundir, "pfdcp_skew", header, netlist, body, vdd, fb,
                            np.array(COARSE_PS) * 1e-12, COARSE_CYCLES)
    icp_far = far_slope(skew, charge)
    first = coarse_zero(skew, charge)

    skew, charge = skew_run(rundir, "pfdcp_fine", header, netlist, body, vdd, fb, fine_skews(first),
                            FINE_CYCLES)
    zero, slope = measure.charge_line(skew, charge)
    figures = gain_figures(zero, slope, icp_far, icp_up, icp_dn)
    figures["coarse_offset_ps"] = first * 1e12
    return figures


def measure_offset(rundir, header, netlist, vhold, vdd, fb_lines=CHAIN):
    """(offset_ps, gain_ratio, icp_dc) of measure_pump: gain_ratio times icp_dc is the slope."""
    figures = measure_pump(rundir, header, netlist, vhold, vdd, fb_lines)
    return figures["offset_ps"], figures["gain_ratio"], figures["icp_dc_ua"] * 1e-6


def main():
    """The pfdcp bench: the lock voltage from two or four short oscillator runs of the corner's
    8.0 GHz band (benches/vco.py), then offset_ps and gain_ratio there."""
    figures = {}
    try:
        header, netlist, rundir, vdd = environment()
        import vco
        band, vlock, kvco, _, _ = vco.find_lock(os.environ.get("SIGNOFF_PROCESS", "tt"))
        figures.update(band=band, vlock=vlock, kvco_mhz_per_v=kvco / 1e6)
        figures.update(measure_pump(rundir, header, netlist, vlock, vdd))
    except (BenchError, measure.MeasureError, RuntimeError, OSError) as error:
        return report("pfdcp.py", figures, error)
    return report("pfdcp.py", figures)


if __name__ == "__main__":
    sys.exit(main())
