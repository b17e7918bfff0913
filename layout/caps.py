"""Each matched net's extracted capacitance (to ground and to other nets) in a div3 extraction."""
import re
import sys
from collections import Counter

PAIRS = [("qa_p", "qa_n"), ("mb_p", "mb_n"), ("or_p", "or_n"), ("outp", "outn"), ("inp", "inn")]
UNITS = {"": 1e15, "f": 1.0, "a": 1e-3, "p": 1e3}


def net_caps(path):
    total = Counter()
    for line in open(path):
        words = line.split()
        if len(words) >= 4 and words[0][0] in "Cc":
            number = re.match(r"([-+0-9.eE]+)([a-zA-Z]?)", words[3])
            value = float(number.group(1)) * UNITS[number.group(2).lower()]
            for net in words[1:3]:
                total[net] += value
    return total


def main(path="build/extracted/div3.spice"):
    caps = net_caps(path)
    for p, n in PAIRS:
        print(f"{p:6s} {caps[p]:7.2f} fF   {n:6s} {caps[n]:7.2f} fF   difference {caps[p] - caps[n]:+.2f} fF")
    edge = [caps[net] for net in ("qa_p", "qa_n", "mb_p", "mb_n")]
    print(f"qa and mb: {min(edge):.2f} to {max(edge):.2f} fF, spread {max(edge) - min(edge):.2f} fF")


if __name__ == "__main__":
    main(*sys.argv[1:])
