"""Ripple plot of a spur run."""
import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.dont_write_bytecode = True
sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure  # noqa: E402
from finish import finish  # noqa: E402

FREF = 250e6


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("rundir")
    parser.add_argument("out")
    parser.add_argument("--title", default=None, help="the run: bench and corner")
    args = parser.parse_args(argv)

    wave = measure.read_wrdata(os.path.join(args.rundir, "spur_lock.txt"))
    t, vctrl = wave["time"], wave["vctrl"]
    late = t >= t[-1] - 8 / FREF
    mean = vctrl[late].mean()

    fig, (top, bottom) = plt.subplots(2, 1, figsize=(8, 5), dpi=100)
    top.plot(t * 1e9, vctrl * 1e3, lw=0.8, color="tab:blue")
    top.set_ylabel("vctrl (mV)")
    top.set_xlabel("time (ns)")
    bottom.plot(t[late] * 1e9, (vctrl[late] - mean) * 1e6, lw=0.8, color="tab:blue")
    bottom.set_ylabel(f"vctrl − {mean * 1e3:.2f} mV (µV)")
    bottom.set_xlabel("time (ns), last eight reference periods")
    finish(fig, (top, bottom), f"Ripple: {args.rundir if args.title is None else args.title}", args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
