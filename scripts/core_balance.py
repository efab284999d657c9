#!/usr/bin/env python3
# ============================================================================
# core_balance.py  balance current of the core from its DC sweep
# ============================================================================
"""Reads the core_balance sweep (column current, HZ, VR) and prints the
column current at which HZ crosses VR, less the reference current, in units:
error_units = (I(RBL) at the crossing - REFERENCE) / UNIT."""

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, column, read_table  # noqa: E402

REFERENCE = 80e-6
UNIT = 5e-6


def balance_current(current, hz, vr):
    """The one sweep current at which HZ - VR changes sign, interpolated."""
    difference = [high - low for high, low in zip(hz, vr)]
    crossings = []
    for index in range(1, len(current)):
        before, after = difference[index - 1], difference[index]
        if before == 0:
            crossings.append(current[index - 1])
        elif before * after < 0:
            share = before / (before - after)
            crossings.append(current[index - 1] + share * (current[index] - current[index - 1]))
    if difference[-1] == 0:
        crossings.append(current[-1])
    if len(crossings) != 1:
        raise MeasureError("HZ crosses VR %d times in the sweep, expected once" % len(crossings))
    return crossings[0]


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("table")
    parser.add_argument("--reference", type=float, default=REFERENCE)
    parser.add_argument("--unit", type=float, default=UNIT)
    options = parser.parse_args(arguments)
    try:
        columns, scale = read_table(options.table)
        current = balance_current(column(columns, scale), column(columns, "hz"), column(columns, "vr"))
    except MeasureError as error:
        print("core_balance.py: %s" % error, file=sys.stderr)
        return 1
    print("balance_ua = %.4f" % (current * 1e6))
    print("error_units = %.4f" % ((current - options.reference) / options.unit))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
