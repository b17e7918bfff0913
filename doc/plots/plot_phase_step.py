"""Step responses of a phase_step run: transistors, model and their difference."""
import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from finish import finish  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("rundir")
    parser.add_argument("out")
    parser.add_argument("--title", default=None, help="the run: bench and corner")
    args = parser.parse_args(argv)

    tau, transistor, model = np.loadtxt(os.path.join(args.rundir, "responses.txt"), unpack=True)
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(8, 5), dpi=100, sharex=True,
                                      gridspec_kw={"height_ratios": (3, 1)})
    top.plot(tau * 1e6, transistor * 1e12, lw=1.0, color="tab:blue", label="transistor (settle deck)")
    top.plot(tau * 1e6, model * 1e12, lw=1.0, color="tab:orange", label="fitted model")
    top.set_ylabel("response (ps)")
    top.legend(loc="lower right")
    bottom.plot(tau * 1e6, (model - transistor) * 1e12, lw=1.0, color="tab:red")
    bottom.set_ylabel("model − transistor (ps)")
    bottom.set_xlabel("time after the step (µs)")
    finish(fig, (top, bottom), f"100 ps reference step: {args.rundir if args.title is None else args.title}",
           args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
