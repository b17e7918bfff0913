"""Tuning curves of the oscillator, one line a band code."""
import argparse
import csv
import os
from collections import defaultdict

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("table")
    parser.add_argument("out", nargs="?", default=os.path.join(HERE, "vco_tuning_tt.png"))
    parser.add_argument("--title", default="")
    args = parser.parse_args()

    curves = defaultdict(list)
    meta = {}
    with open(args.table) as stream:
        for row in csv.DictReader(stream):
            curves[int(row["code"])].append((float(row["vctrl_v"]), float(row["f_ghz"])))
            meta = row

    fig, ax = plt.subplots(figsize=(8, 5), dpi=100)
    cmap = plt.get_cmap("viridis")
    for code in sorted(curves):
        points = sorted(curves[code])
        ax.plot([p[0] for p in points], [p[1] for p in points], "o-", ms=3, lw=1.2,
                color=cmap(code / 15), label=f"{code}")
    ax.axhspan(7.84, 8.16, color="0.85", zorder=0, label="7.84-8.16 GHz")
    ax.axvspan(0.25, 0.95, color="0.95", zorder=-1)
    ax.set_xlabel("vctrl (V)")
    ax.set_ylabel("frequency (GHz)")
    title = args.title or (f"benches/vco.py, {meta.get('corner', '?')}, {meta.get('temp_c', '?')} C, vdd {meta.get('vdd_v', '?')} V, "
                           f"vcc {meta.get('vcc_v', '?')} V, loads {meta.get('loads', '?')}")
    ax.set_title(f"Oscillator tuning curves, codes 0 (top) to 15\n{title}", fontsize=10)
    ax.grid(True, lw=0.4)
    ax.legend(title="code", fontsize=7, ncol=2, loc="center left", bbox_to_anchor=(1.0, 0.5))
    fig.tight_layout()
    fig.savefig(args.out)
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
