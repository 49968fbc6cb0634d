"""Coupling from C2's nets to the summing nodes in the extracted stage 1.

usage: python3 scripts/coupling.py [NETLIST]

The netlist defaults to $SIGNOFF_NETLIST. Each half of C2 (c2tp and c2p, or c2tn and c2n) is
summed against both summing nodes, because any of it bypasses the join switch.
"""

import os
import re
import sys

HALVES = {"p": ("c2tp", "c2p"), "n": ("c2tn", "c2n")}
SUMMING = ("xp", "xn")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "": 1.0}


def farads(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnu]?)", text.lower())
    if not match:
        raise SystemExit(f"unreadable capacitance {text}")
    return float(match.group(1)) * SCALE[match.group(2)]


def stage1_capacitors(path):
    inside, found = False, []
    for line in open(path):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == "stage1"
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "cC" and len(words) >= 4:
            found.append((words[1], words[2], farads(words[3])))
    if not found:
        raise SystemExit(f"{path}: no capacitor in subcircuit stage1")
    return found


def main(path):
    capacitors = stage1_capacitors(path)
    worst = 0.0
    for half, nets in HALVES.items():
        total = sum(value for a, b, value in capacitors
                    if (a in nets and b in SUMMING) or (b in nets and a in SUMMING))
        print(f"c2_coupling_{half}_ff = {total * 1e15:.4f}")
        worst = max(worst, total)
    print(f"c2_coupling_max_ff = {worst * 1e15:.4f}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_NETLIST"])
