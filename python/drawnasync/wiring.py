"""Wiring capacitance of matched net pairs in an extracted cell.

    python3 -m drawnasync.wiring NETLIST NET/NET [NET/NET ...]

Each net's figure is the sum of every capacitor in NETLIST with that net at either end, so a coupling
capacitor between the two nets of a pair counts on both. Prints each pair with its difference in
percent of the larger, and fails on a net that the netlist does not have.
"""

import re
import sys
from collections import defaultdict
from pathlib import Path

UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def value(word):
    found = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)(f)?", word.lower())
    if not found:
        raise ValueError(f"unreadable capacitance {word}")
    return float(found.group(1)) * UNITS[found.group(2)]


def net_capacitance(text):
    """Total capacitance on each net of the capacitors in a flat netlist, in farads."""
    total = defaultdict(float)
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "cC" and len(words) >= 4:
            farads = value(words[3])
            for net in set(words[1:3]):
                total[net] += farads
    return total


def main(argv):
    if len(argv) < 2 or any(pair.count("/") != 1 for pair in argv[1:]):
        print(__doc__.strip(), file=sys.stderr)
        return 2
    try:
        total = net_capacitance(Path(argv[0]).read_text())
        rows = []
        for pair in argv[1:]:
            first, second = pair.split("/")
            for net in (first, second):
                if net not in total:
                    raise ValueError(f"{argv[0]} has no capacitance on net {net}")
            a, b = total[first] * 1e15, total[second] * 1e15
            rows.append(f"{first}/{second}: {a:.1f} fF / {b:.1f} fF, {100 * abs(a - b) / max(a, b):.1f} %")
    except (OSError, ValueError) as error:
        print(f"wiring: {error}", file=sys.stderr)
        return 1
    print("\n".join(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
