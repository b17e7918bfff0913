"""The reference spur of the locked PFD, pump and filter with the oscillator's gain."""
import os
import re
import sys

sys.dont_write_bytecode = True
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import numpy as np  # noqa: E402

import measure  # noqa: E402
import pfdcp  # noqa: E402
import simulate  # noqa: E402

FREF = pfdcp.FREF
T_STOP = 240e-9
WINDOW = 120e-9                           # the ripple's window, at the end of the run
# Reference source: a CMOS clock driver with 60 ps ramps behind 50 ohm, and the pin's pad and
# route to the PFD.
R_SOURCE, C_PIN, T_RAMP = 50, 300e-15, 60e-12
T_REF0 = 2e-9                             # source's first ramp in spur_fb, clear of fb's edges
LEAD, CYCLES = 3, 6                       # spur_skew's cycles: left out, then measured
SKEW_TOLERANCE = 3e-12
MOST_CORRECTION = 30e-12


class Placement:
    """fb's edges from spur_fb and the reference source's start for a wanted mean skew."""

    def __init__(self, first, fb0, fb1, delay):
        self.first, self.fb0, self.fb1, self.delay = first, fb0, fb1, delay

    def start(self, skew):
        """The source's first ramp: fb's alternating pair lags ref by skew on average."""
        start = 0.5 * (self.fb0 + self.fb1 - 1 / FREF) - skew - self.delay
        return start - np.floor(start * FREF) / FREF

    def enable(self):
        """The PFD's enable: half a period after fb's first edge, which can lie off the later
        edges' grid, so that the first edges the PFD sees are a pair."""
        return self.first + 0.5 / FREF


def reference(start):
    """The reference: its source's ramps start at start + k / FREF."""
    width = 0.5 / FREF - T_RAMP
    return (f"vrefsrc refsrc 0 pulse(0 {{vdd}} {start:.6e} {T_RAMP:g} {T_RAMP:g} {width:.6e} {1 / FREF:g})\n"
            f"rref refsrc ref {R_SOURCE}\n"
            f"cref ref 0 {C_PIN:g}\n")


def enabled_late(body, t_on):
    """The PFD's en held low until t_on: the operating point leaves its flops in any state, and
    a lone edge of ref or fb before the other starts would hold one pump current on for a whole
    period."""
    body, count = re.subn(r"^(xpfd\s+\S+\s+\S+\s+ref\s+fb\s+)\S+", r"\g<1>pfden", body, flags=re.M)
    if count != 1:
        raise simulate.BenchError("pfdcp.circuit holds no PFD instance on ref and fb to enable late")
    return body + f"vpfden pfden 0 pwl(0 0 {t_on:.6e} 0 {t_on + 20e-12:.6e} {{vdd}})\n"


def filtered(body, vlock):
    """The circuit with the loop filter on vctrl, behind a 0 V source that reads the pump's
    current, in place of the holding source."""
    hold = f"vhold vctrl 0 {vlock:.5f}\n"
    if hold not in body:
        raise simulate.BenchError("pfdcp.circuit holds no vhold line to replace with the filter")
    return body.replace(hold, f"vsense vctrl vfilt 0\nxlpf vfilt 0 lpf\n"
                              f".ic v(vfilt)={vlock:.5f} v(xlpf.nz)={vlock:.5f}\n")


def deck(title, header, netlist, body, stop, data, probes):
    return f"""* {title}
.include {header}
.include {netlist}
{body}.control
tran {pfdcp.T_STEP:g} {stop:g} 0 {pfdcp.T_MAX:g}
set wr_singlescale
set wr_vecnames
wrdata {data} {probes}
.endc
.end
"""


def fb_edges(rundir, header, netlist, body, vdd):
    """Placement from fb's edges and the reference's delay from its source's ramp start to its
    crossing of vdd/2 at the PFD."""
    stop = pfdcp.T_FIRST + 2.2 / FREF
    simulate.ngspice(rundir, "spur_fb", deck("spur: fb's edges, vctrl held", header, netlist,
                                          body + reference(T_REF0), stop, "spur_fb.txt", "ref fb"))
    wave = measure.read_wrdata(os.path.join(rundir, "spur_fb.txt"))
    every = measure.crossings(wave["time"], wave["fb"], vdd / 2)
    fb = every[every >= pfdcp.T_FIRST - 0.5 / FREF]
    ref = measure.crossings(wave["time"], wave["ref"], vdd / 2)
    if len(fb) < 2 or len(ref) < 2:
        raise simulate.BenchError(f"spur_fb: {len(fb)} fb and {len(ref)} ref edges")
    if not abs((fb[1] - fb[0]) * FREF - 1) < 0.01:
        raise simulate.BenchError(f"spur_fb: fb's period is {fb[1] - fb[0]:g} s, not 1/fref")
    delays = ref - T_REF0 - np.arange(len(ref)) / FREF
    if np.ptp(delays) > 0.5e-12:
        raise simulate.BenchError(f"spur_fb: the reference's delay moves by {np.ptp(delays) * 1e12:.2f} ps")
    return Placement(every[0], fb[0], fb[1], float(delays.mean()))


def cycle_charge(t, ref, fb, current, vdd, skew, first):
    """Mean charge a cycle into vctrl and mean skew over the reference edges after first; every
    edge must lie within SKEW_TOLERANCE of skew but for fb's alternation."""
    ref_edges, error = measure.phase_error(t, ref, fb, vdd / 2)
    keep = (ref_edges >= first) & (ref_edges + 0.5 / FREF <= t[-1])
    if np.count_nonzero(keep) < 4 or np.any(np.isnan(error[keep])):
        raise measure.MeasureError(f"{np.count_nonzero(keep)} paired reference edges to measure")
    mean_skew = float(error[keep].mean())
    if abs(mean_skew - skew) > SKEW_TOLERANCE:
        raise measure.MeasureError(f"fb lags ref by {mean_skew * 1e12:.2f} ps, not {skew * 1e12:.2f} ps")
    charge = measure.cycle_charges(t, current, ref_edges[keep], 0.5 / FREF)
    step = float(np.abs(np.diff(error[keep])).mean())
    return float(charge.mean()), mean_skew, step


def main():
    figures = {}
    try:
        header, netlist, rundir, vdd = simulate.environment()
        import vco  # reads the same environment

        # OSCILLATOR GAIN
        band, vlock, kvco, _, _ = vco.find_lock(os.environ.get("SIGNOFF_PROCESS", "tt"))
        figures.update(band=band, vlock=vlock, kvco_mhz_per_v=kvco / 1e6)

        # STATIC OFFSET
        offset_ps, gain_ratio, icp_far = pfdcp.measure_offset(rundir, header, netlist, vlock, vdd)
        slope = gain_ratio * icp_far
        figures.update(offset_ps=offset_ps, gain_ratio=gain_ratio)

        # THIS REFERENCE'S ZERO
        body = pfdcp.circuit(pfdcp.bias_point(rundir, header, netlist), vlock)
        place = fb_edges(rundir, header, netlist, body, vdd)
        t_on = place.enable()
        body = enabled_late(body, t_on)
        figures["ref_delay_ps"] = place.delay * 1e12
        skew = offset_ps * 1e-12
        start = place.start(skew)
        stop = t_on + (LEAD + CYCLES + 0.2) / FREF
        simulate.ngspice(rundir, "spur_skew", deck("spur: net charge at the offset, vctrl held", header,
                                                netlist, body + reference(start), stop, "spur_skew.txt",
                                                "ref fb i(vhold)"))
        wave = measure.read_wrdata(os.path.join(rundir, "spur_skew.txt"))
        charge, _, _ = cycle_charge(wave["time"], wave["ref"], wave["fb"], wave["i(vhold)"], vdd, skew,
                                    t_on + LEAD / FREF)
        correction = -charge / slope
        if abs(correction) > MOST_CORRECTION:
            raise simulate.BenchError(f"spur_skew: {charge * 1e15:.2f} fC a cycle at the offset, "
                                   f"{correction * 1e12:.1f} ps from this reference's zero")
        skew += correction
        figures.update(charge_offset_fc=charge * 1e15, skew_correction_ps=correction * 1e12)

        # LOCKED RUN
        start = place.start(skew)
        simulate.ngspice(rundir, "spur_lock", deck("spur: PFD, pump and filter at the zero of the charge",
                                                header, netlist, filtered(body, vlock) + reference(start),
                                                T_STOP, "spur_lock.txt", "ref fb vctrl i(vsense)"))
        wave = measure.read_wrdata(os.path.join(rundir, "spur_lock.txt"))
        t = wave["time"]
        if t[-1] < T_STOP * (1 - 1e-9):
            raise simulate.BenchError(f"spur_lock: the run ends at {t[-1]:g} s")
        f_ref = measure.frequency(t, wave["ref"], vdd / 2, T_STOP - WINDOW, T_STOP)
        if not abs(f_ref / FREF - 1) < 1e-4:
            raise simulate.BenchError(f"spur_lock: the reference runs at {f_ref:g} Hz")
        charge, mean_skew, step = cycle_charge(t, wave["ref"], wave["fb"], wave["i(vsense)"], vdd, skew,
                                               T_STOP - WINDOW)
        spurs = measure.reference_spurs(t, wave["vctrl"], FREF, kvco, T_STOP, round(WINDOW * FREF))
        figures.update(ref_spur_dbc=spurs["spur_dbc"], spur_fref_dbc=spurs["spur_fref_dbc"],
                       spur_half_dbc=spurs["spur_half_dbc"], ripple_fref_mv=spurs["ripple_fref"] * 1e3,
                       ripple_half_mv=spurs["ripple_half"] * 1e3, drift_mv_per_us=spurs["drift"] * 1e-3,
                       charge_fc=charge * 1e15, skew_ps=mean_skew * 1e12, skew_step_ps=step * 1e12,
                       vctrl_end=float(wave["vctrl"][-1]))
    except (simulate.BenchError, measure.MeasureError, RuntimeError, OSError) as error:
        return simulate.report("spur.py", figures, error)
    return simulate.report("spur.py", figures)

if __name__ == "__main__":
    sys.exit(main())
