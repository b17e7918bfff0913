"""Cold start plot of the model bench."""
import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.dont_write_bytecode = True
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))
import coldstart  # noqa: E402
import measure  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("rundir")
    parser.add_argument("out")
    parser.add_argument("--title", default="")
    args = parser.parse_args(argv)

    fig, (ax_code, ax_v, ax_e) = plt.subplots(3, 1, figsize=(7, 7), sharex=True)
    for fref in coldstart.FREFS:
        wave = measure.read_wrdata(os.path.join(args.rundir, f"coldstart_{fref / 1e6:.0f}.txt"))
        t = (wave["time"] - coldstart.T_RESET) * 1e6
        code = sum((wave[f"b{bit}_a"] > 0.5).astype(int) << bit for bit in range(4))
        t_ref, error = coldstart.edges_and_errors(wave, fref)
        label = f"{fref / 1e6:.0f} MHz"
        ax_code.step(t, code, where="post", label=label)
        ax_v.plot(t, wave["vctrl"], label=label)
        ax_e.semilogy((t_ref - coldstart.T_RESET) * 1e6, np.abs(error) * 1e12, ".", ms=1, label=label)

    # PANELS
    ax_e.axhline(coldstart.BOUND * 1e12, color="k", lw=0.8)
    ax_code.set_ylabel("band code")
    ax_v.set_ylabel("vctrl (V)")
    ax_e.set_ylabel("|phase error| (ps)")
    ax_e.set_ylim(0.05, 3000)
    ax_e.set_xlabel("time from rst_n release (µs)")
    ax_code.legend(loc="upper right", fontsize=8)
    for ax in (ax_code, ax_v, ax_e):
        ax.grid(True, alpha=0.3)
    if args.title:
        ax_code.set_title(args.title)
    fig.tight_layout()
    fig.savefig(args.out, dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main())
