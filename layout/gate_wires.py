"""Gate-wire capacitances of the extracted unit array, read from its netlist."""

import collections
import os
import re
import sys

PHASES = ("ip", "in", "qn", "qp")
SCALE = {"": 1.0, "f": 1e-15, "a": 1e-18, "p": 1e-12, "n": 1e-9}


def farads(text):
    match = re.fullmatch(r"([0-9.eE+-]+)([afpn]?)", text.strip().lower())
    if not match:
        raise ValueError(f"unreadable capacitance {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def read_capacitors(path):
    """Capacitance between every pair of nets, in fF."""
    pairs = collections.defaultdict(float)
    with open(path) as netlist:
        for line in netlist:
            fields = line.split()
            if not fields or fields[0][:1].upper() != "C":
                continue
            if len(fields) < 4:
                raise ValueError(f"capacitor without two nets and a value: {line.strip()}")
            first, second = sorted(fields[1:3])
            pairs[first, second] += farads(fields[3]) * 1e15
    if not pairs:
        raise ValueError(f"no capacitors in {path}")
    return pairs


def wire(pairs, net):
    """Total capacitance of a net and its coupling to each other net."""
    coupling = collections.defaultdict(float)
    for (first, second), value in pairs.items():
        if net in (first, second):
            coupling[second if first == net else first] += value
    return sum(coupling.values()), coupling


def cell_figures(pairs, index):
    figures = {}
    for phase in PHASES + ("mid",):
        net = f"g_{phase}{index}"
        total, coupling = wire(pairs, net)
        if total == 0.0:
            raise ValueError(f"{net} has no capacitance in the netlist")
        to_mid = coupling.get(f"g_mid{index}", 0.0) if phase != "mid" else 0.0
        figures[phase] = (total, to_mid)
    return figures


def main(path, index):
    pairs = read_capacitors(path)
    figures = cell_figures(pairs, index)
    for phase, (total, to_mid) in figures.items():
        print(f"g_{phase}_total_ff = {total:.3f}")
        if phase != "mid":
            print(f"g_{phase}_to_mid_ff = {to_mid:.4f}")
    print(f"mid_coupling_ff = {sum(to_mid for _, to_mid in figures.values()):.4f}")


if __name__ == "__main__":
    netlist = sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_NETLIST"]
    main(netlist, int(sys.argv[2]) if len(sys.argv) > 2 else 0)
