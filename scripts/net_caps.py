#!/usr/bin/env python3
# ============================================================================
# net_caps.py  extracted capacitance of named nets
# ============================================================================
"""Sums every capacitor of a Magic extraction (to ground and to other nets)
that touches each named net, and prints it as "NET_ff = number"."""

import re
import sys

SCALE = {"a": 1e-3, "f": 1.0, "p": 1e3, "n": 1e6, "u": 1e9}
VALUE = re.compile(r"^([0-9.]+(?:e[-+]?[0-9]+)?)([afpnu]?)f?$", re.IGNORECASE)


class NetError(Exception):
    pass


def femtofarads(text):
    match = VALUE.match(text)
    if not match:
        raise NetError("capacitor value %r is not a number" % text)
    return float(match.group(1)) * SCALE[match.group(2).lower() or "f"]


def net_caps(lines, nets):
    totals = {net: 0.0 for net in nets}
    seen = set()
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields or not fields[0].upper().startswith("C"):
            continue
        if len(fields) < 4:
            raise NetError("line %d: a capacitor needs two nodes and a value" % number)
        value = femtofarads(fields[3])
        for net in set(fields[1:3]):
            seen.add(net)
            if net in totals:
                totals[net] += value
    missing = [net for net in nets if net not in seen]
    if missing:
        raise NetError("no capacitance on %s" % ", ".join(missing))
    return totals


def main(arguments):
    if len(arguments) < 2:
        print("usage: net_caps.py NETLIST NET...", file=sys.stderr)
        return 2
    try:
        with open(arguments[0]) as handle:
            totals = net_caps(handle.read().splitlines(), arguments[1:])
    except (OSError, NetError) as error:
        print("net_caps.py: %s" % error, file=sys.stderr)
        return 1
    for net, value in totals.items():
        print("%s_ff = %.2f" % (net, value))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
