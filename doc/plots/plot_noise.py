"""Phase noise at the /2 output by source, from a noise bench run's noise_by_source.txt."""
import argparse
import math
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
sys.dont_write_bytecode = True
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(HERE)), "model"))
import budget  # noqa: E402
from finish import finish  # noqa: E402

COLOURS = {"pump": "tab:red", "filter": "tab:green", "vco": "tab:blue"}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("rundir", help="the bench's run folder (build/signoff/noise_ss/spec/noise/ss)")
    parser.add_argument("out", nargs="?", default=os.path.join(HERE, "noise_ss.png"))
    parser.add_argument("--title", default=None, help="the run: bench, corner and commit")
    args = parser.parse_args(argv)

    table = np.loadtxt(os.path.join(args.rundir, "noise_by_source.txt"), skiprows=1)
    with open(os.path.join(args.rundir, "noise_by_source.txt")) as stream:
        names = stream.readline().split()[1:]
    f = table[:, 0]
    carrier = budget.F_TARGET / 2

    # Kept small (about 50 kB at 90 dpi) because the PNG is committed.
    fig, axis = plt.subplots(figsize=(8, 4.5), dpi=90)
    total = np.zeros_like(f)
    for k, name in enumerate(names):
        s_half = table[:, k + 1] / 4                        # /2 divides the phase by 2
        total += s_half
        jitter = budget.jitter_s(f, s_half, carrier) * 1e12
        axis.semilogx(f, 10 * np.log10(s_half / 2), color=COLOURS.get(name), lw=1.2,
                      label=f"{name} ({jitter:.3f} ps)")
    allocated = math.sqrt(sum(value ** 2 for value in budget.ALLOCATED_S.values())) * 1e12
    axis.semilogx(f, 10 * np.log10(total / 2), color="black", lw=1.5,
                  label=f"simulated sources ({budget.jitter_s(f, total, carrier) * 1e12:.3f} ps)")
    axis.plot([], [], " ", label=f"dividers, PFD, /2, outbuf: {allocated:.2f} ps allocated")
    axis.set_xlabel("offset from 4.0 GHz (Hz)")
    axis.set_ylabel("L(f) at the /2 output (dBc/Hz)")
    axis.legend(fontsize=8, loc="lower left")
    title = args.rundir if args.title is None else args.title
    finish(fig, [axis], f"Phase noise by source, an estimate: {title}", args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
