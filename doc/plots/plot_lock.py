"""Lock plot of a loop run: vctrl and the phase error at the PFD."""
import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.dont_write_bytecode = True
sys.path.insert(0, os.path.join(ROOT, "benches"))
import loop_post  # noqa: E402
import measure  # noqa: E402
from finish import finish  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("rundir")
    parser.add_argument("out")
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", 1.2)))
    parser.add_argument("--title", default=None, help="the run: deck and corner")
    parser.add_argument("--bound", type=float, default=10e-12, help="the lock bound drawn, seconds")
    args = parser.parse_args(argv)

    settle = os.path.join(args.rundir, "settle_wave.txt")
    if os.path.exists(settle) and not os.path.exists(os.path.join(args.rundir, "loop_wave.txt")):
        # The settle bench's run: the loop closes at t = 0 and runs to the record's end.
        wave = measure.read_wrdata(settle)
        t_close, t_stop = 0.0, wave["time"][-1]
    else:
        wave = loop_post.read_wave(os.path.join(args.rundir, "loop_wave.txt"))
        t_close, t_stop = loop_post.read_times(os.path.join(args.rundir, "loop_times.txt"))
    t = wave["time"]
    t_ref, error = measure.phase_error(t, wave["ref"], wave["fb"], args.vdd / 2)

    fig, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(8, 5), dpi=100)
    top.plot(t * 1e9, wave["vctrl"], lw=0.8, color="tab:blue")
    top.set_ylabel("vctrl (V)")
    bottom.plot(t_ref * 1e9, error * 1e12, ".-", ms=3, lw=0.8, color="tab:red")
    bottom.axhline(args.bound * 1e12, ls=":", color="grey", lw=0.8)
    bottom.axhline(-args.bound * 1e12, ls=":", color="grey", lw=0.8, label=f"±{args.bound * 1e12:g} ps")
    bottom.set_ylabel("phase error at PFD (ps)\nt_fb − t_ref")
    bottom.set_xlabel("time (ns)")
    for axis in (top, bottom):
        axis.axvline(t_close * 1e9, ls="--", color="k", lw=0.8)
    top.text(t_close * 1e9, top.get_ylim()[1], " loop closed", va="top", fontsize=8)
    bottom.legend(loc="upper right", fontsize=8)
    bottom.set_xlim(t[0] * 1e9, t_stop * 1e9)
    finish(fig, (top, bottom), f"Lock: {args.rundir if args.title is None else args.title}", args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
