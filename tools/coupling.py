#!/usr/bin/env python3
"""Prints the extracted coupling from each input of a switch array to mx and to the other channels' nodes."""
import re
import sys
from collections import defaultdict
from pathlib import Path

CHANNEL_NODE = re.compile(r"(?:in|mid)(\d+)$")
SUFFIXES = {"f": 1e-15, "a": 1e-18, "p": 1e-12}


def farads(text):
    text = text.lower()
    if text[-1] in SUFFIXES:
        return float(text[:-1]) * SUFFIXES[text[-1]]
    return float(text)


def couplings(path):
    """Capacitance between each pair of nodes, and the channel count from the highest input or middle node."""
    pairs = defaultdict(float)
    nodes = set()
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            nodes.update(fields[2:])
        elif fields and fields[0][0] in "cC" and len(fields) >= 4:
            pairs[frozenset(fields[1:3])] += farads(fields[3])
            nodes.update(fields[1:3])

    # An extraction without capacitors would print a table of zeros.
    if not any("mx" in pair for pair in pairs):
        raise SystemExit(f"coupling: no capacitor on mx in {path}")
    indices = [int(match.group(1)) for match in map(CHANNEL_NODE.match, nodes) if match]
    if not indices:
        raise SystemExit(f"coupling: no channel input or middle node in {path}")
    return pairs, max(indices) + 1


def main():
    path = sys.argv[1] if len(sys.argv) > 1 else "build/extracted/tarray.spice"
    pairs, channels = couplings(path)

    def ff(a, b):
        return pairs.get(frozenset((a, b)), 0.0) * 1e15

    print("| Aggressor | to mx | to in k-1, k+1 | to mid k-1, k+1 | worst selected channel, sum (fF) |")
    print("|---|---|---|---|---|")
    for k in range(channels):
        aggressor = f"in{k}"
        neighbours = [j for j in (k - 1, k + 1) if 0 <= j < channels]
        inputs = ", ".join(f"{ff(aggressor, f'in{j}'):.4f}" for j in neighbours)
        middles = ", ".join(f"{ff(aggressor, f'mid{j}'):.4f}" for j in neighbours)
        sums = {j: ff(aggressor, "mx") + ff(aggressor, f"in{j}") + ff(aggressor, f"mid{j}")
                for j in range(channels) if j != k}
        worst = max(sums, key=sums.get)
        selected = f" (channel {worst})" if sums[worst] > 0 else ""
        print(f"| in{k} | {ff(aggressor, 'mx'):.4f} | {inputs} | {middles} | {sums[worst]:.4f}{selected} |")

    total = sum(value for pair, value in pairs.items() if "mx" in pair) * 1e15
    print(f"\nmx, all extracted capacitance: {total:.1f} fF")


if __name__ == "__main__":
    main()
