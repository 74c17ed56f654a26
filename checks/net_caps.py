#!/usr/bin/env python3
"""Wiring capacitance per net"""

import argparse
import sys

# Magic names the pieces of a net NET__a_X_Y or NET__labelNxtM
SEPARATOR = "__"


class NetlistError(Exception):
    pass


def net_of(node):
    return node.split(SEPARATOR)[0]


def read(path):
    """Returns the capacitors of an extracted netlist as (net, net, farads), one per C line."""
    try:
        with open(path) as f:
            lines = f.readlines()
    except OSError as e:
        raise NetlistError(f"{path}: {e.strerror}")
    caps = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields or fields[0][0] not in "Cc":
            continue
        name = fields[0]
        if len(fields) < 4:
            raise NetlistError(f"{path}:{number}: {name} has {len(fields) - 1} fields, not two nodes and a value")
        try:
            value = float(fields[3])
        except ValueError:
            raise NetlistError(f"{path}:{number}: {name} has the value {fields[3]!r}, not a number")
        if value < 0:
            raise NetlistError(f"{path}:{number}: {name} is negative ({fields[3]})")
        caps.append((net_of(fields[1]), net_of(fields[2]), value))
    if not caps:
        raise NetlistError(f"{path}: no capacitor in the netlist")
    return caps


def per_net(caps):
    """Capacitance of every net to every other net, farads: {net: {other: farads}}."""
    out = {}
    for a, b, value in caps:
        if a == b:
            continue
        for x, y in ((a, b), (b, a)):
            out.setdefault(x, {})
            out[x][y] = out[x].get(y, 0.0) + value
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the wiring capacitance of nets in an extracted netlist.")
    parser.add_argument("netlist")
    parser.add_argument("nets", nargs="+")
    parser.add_argument("--largest", type=int, default=4, help="couplings printed per net")
    args = parser.parse_args(argv)

    try:
        caps = read(args.netlist)
    except NetlistError as e:
        print(f"net caps: {e}")
        return 1
    table = per_net(caps)
    missing = [n for n in args.nets if n not in table]
    if missing:
        print(f"net caps: {args.netlist}: no capacitor on {', '.join(missing)}")
        return 1

    total = sum(value for _, _, value in caps)
    print(f"net caps: {args.netlist}, {len(caps)} capacitors, {total * 1e15:.2f} fF in all")
    for net in args.nets:
        couplings = sorted(table[net].items(), key=lambda item: (-item[1], item[0]))
        largest = ", ".join(f"{other} {value * 1e15:.2f}" for other, value in couplings[: args.largest])
        print(f"net caps: {net} {sum(table[net].values()) * 1e15:.2f} fF ({largest})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
