#!/usr/bin/env python3
# ============================================================================
# measure.py  figures from bench waveforms
# ============================================================================
"""Post script of the column benches. Reads a waveform table written by
ngspice's wrdata (single scale, vector names on the first line) and prints
figures as "name = number".

  measure.py errors  WAVE CASES [--list]       wrong decisions, decisions, sums
  measure.py delay   WAVE CASES                edge to settled DOUT per labelled case
  measure.py average WAVE NAME=TERM*SCALE --window T0:T1 [--window ...]
  measure.py ac      TABLE                     mirror bandwidth and peaking

The supply comes from --vdd or SIGNOFF_VDD. TERM is a vector, whose figure is
the magnitude of its time mean over each window, or max(V1,V2,...), whose
figure is the largest signed time mean of the vectors (a forward current of
any one device). The largest over the windows is printed; SCALE is a product
of numbers and the word vdd."""

import argparse
import csv
import math
import os
import sys

VALID_AFTER = 5e-9      # DOUT valid this long after the clock edge
SETTLED = 0.1           # share of the supply that counts as a settled level


class MeasureError(Exception):
    pass


# ----------------------------------------------------------------------------
# Input files
# ----------------------------------------------------------------------------


def read_table(path):
    """Columns of a wrdata file by vector name; any unparsed line is an error."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError("cannot read %s: %s" % (path, error))
    if len(lines) < 3:
        raise MeasureError("%s holds no waveform" % path)
    names = [name.lower() for name in lines[0]]
    columns = {name: [] for name in names}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise MeasureError("%s line %d has %d fields, expected %d"
                               % (path, number, len(fields), len(names)))
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError("%s line %d is not numeric" % (path, number))
        for name, value in zip(names, values):
            columns[name].append(value)
    scale = columns[names[0]]
    if any(later <= earlier for earlier, later in zip(scale, scale[1:])):
        raise MeasureError("%s: the scale column does not increase" % path)
    return columns, names[0]


def read_cases(path):
    try:
        with open(path) as handle:
            rows = list(csv.DictReader(line for line in handle if not line.startswith("#")))
    except OSError as error:
        raise MeasureError("cannot read %s: %s" % (path, error))
    needed = {"cycle", "edge_ns", "code", "sum", "expected", "judge", "label"}
    if not rows or not needed <= set(rows[0]):
        raise MeasureError("%s lacks the columns %s" % (path, sorted(needed)))
    try:
        for row in rows:
            row["edge"] = float(row["edge_ns"]) * 1e-9
            row["sum"] = int(row["sum"])
            row["expected"] = int(row["expected"])
            row["judge"] = int(row["judge"])
    except ValueError:
        raise MeasureError("%s has a non-numeric entry" % path)
    return rows


def column(columns, name):
    if name not in columns:
        raise MeasureError("the waveform has no vector %s" % name)
    return columns[name]


# ----------------------------------------------------------------------------
# Waveform helpers
# ----------------------------------------------------------------------------


def value_at(time, values, when):
    if when < time[0] or when > time[-1]:
        raise MeasureError("time %.4g s lies outside the waveform" % when)
    for index in range(1, len(time)):
        if time[index] >= when:
            span = time[index] - time[index - 1]
            share = (when - time[index - 1]) / span
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[-1]


def rising_edges(time, values, level):
    edges = []
    for index in range(1, len(time)):
        if values[index - 1] < level <= values[index]:
            share = (level - values[index - 1]) / (values[index] - values[index - 1])
            edges.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return edges


def clock_edge(edges, planned):
    """The measured rising edge that belongs to a planned one."""
    near = [edge for edge in edges if abs(edge - planned) < 1e-9]
    if len(near) != 1:
        raise MeasureError("no single clock edge near %.4g ns" % (planned * 1e9))
    return near[0]


def settle_time(time, values, start, stop, low, high):
    """Last entry into [low, high] within (start, stop), or None if not there at stop."""
    if not low <= value_at(time, values, stop) <= high:
        return None
    entered = start
    for index in range(1, len(time)):
        if time[index] <= start:
            continue
        if time[index] > stop:
            break
        before = low <= values[index - 1] <= high
        after = low <= values[index] <= high
        if after and not before:
            level = low if values[index - 1] < low else high
            share = (level - values[index - 1]) / (values[index] - values[index - 1])
            entered = time[index - 1] + share * (time[index] - time[index - 1])
    return max(entered, start)


def band(expected, vdd):
    return (vdd * (1 - SETTLED), vdd * 2) if expected else (-vdd, vdd * SETTLED)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------


def errors(columns, scale, cases, vdd, listing=None):
    """Decisions sampled at the valid time, counted wrong unless settled and right."""
    time = column(columns, scale)
    clock = column(columns, "v(clk)")
    dout = column(columns, "v(dout)")
    edges = rising_edges(time, clock, vdd / 2)
    period = min(later["edge"] - row["edge"] for row, later in zip(cases, cases[1:]))
    wrong, judged, sums, misses = 0, 0, set(), []
    for row in cases:
        if not row["judge"]:
            continue
        edge = clock_edge(edges, row["edge"])
        level = value_at(time, dout, edge + min(VALID_AFTER, period) - 10e-12)
        low, high = band(row["expected"], vdd)
        judged += 1
        sums.add(row["sum"])
        if listing is not None:
            listing.append("cycle %3s  code %2s  sum %2d  expected %d  DOUT %.3f V"
                           % (row["cycle"], row["code"], row["sum"], row["expected"], level))
        if not low <= level <= high:
            wrong += 1
            misses.append("cycle %s code %s sum %d: DOUT %.3f V, expected %d"
                          % (row["cycle"], row["code"], row["sum"], level, row["expected"]))
    return {"errors": wrong, "decisions": judged, "sums": len(sums)}, misses


def delays(columns, scale, cases, vdd):
    """Clock edge to DOUT settled at its correct level, for each labelled case
    that starts from the opposite decision."""
    time = column(columns, scale)
    clock = column(columns, "v(clk)")
    dout = column(columns, "v(dout)")
    edges = rising_edges(time, clock, vdd / 2)
    figures, misses = {}, []
    for index, row in enumerate(cases):
        if not row["label"]:
            continue
        if index + 1 >= len(cases):
            raise MeasureError("case %s has no following edge" % row["label"])
        edge = clock_edge(edges, row["edge"])
        stop = clock_edge(edges, cases[index + 1]["edge"])
        low, high = band(row["expected"], vdd)
        before_low, before_high = band(1 - row["expected"], vdd)
        # a case counts only from the opposite level, else its delay reads 0
        if not before_low <= value_at(time, dout, edge) <= before_high:
            misses.append("%s: DOUT not at the opposite level at the edge" % row["label"])
            continue
        settled = settle_time(time, dout, edge, stop, low, high)
        if settled is None:
            misses.append("%s: DOUT not at its correct level before the next edge" % row["label"])
        else:
            figures[row["label"] + "_ns"] = (settled - edge) * 1e9
    return figures, misses


def average(columns, scale, vector, start, stop):
    """Time average of a vector by the trapezoid rule over [start, stop]."""
    time = column(columns, scale)
    values = column(columns, vector)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError("window %.4g to %.4g s lies outside the waveform" % (start, stop))
    points = [(start, value_at(time, values, start))]
    points += [(t, v) for t, v in zip(time, values) if start < t < stop]
    points.append((stop, value_at(time, values, stop)))
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (stop - start)


def bandwidth(frequency, gain):
    """-3 dB frequency against the lowest-frequency gain, log-interpolated."""
    reference = gain[0]
    if reference <= 0:
        raise MeasureError("the low-frequency gain is not positive")
    corner = reference / math.sqrt(2)
    for index in range(1, len(frequency)):
        if gain[index] < corner:
            f0, f1 = math.log(frequency[index - 1]), math.log(frequency[index])
            g0, g1 = gain[index - 1], gain[index]
            return math.exp(f0 + (corner - g0) / (g1 - g0) * (f1 - f0))
    raise MeasureError("the gain never falls 3 dB within the sweep")


def peaking(gain):
    return 20 * math.log10(max(gain) / gain[0])


def ac_figures(columns, scale):
    frequency = column(columns, scale)
    body = column(columns, "body")
    conventional = column(columns, "conventional")
    return {
        "bw_mhz": bandwidth(frequency, body) / 1e6,
        "peaking_db": peaking(body),
        "bw_conventional_mhz": bandwidth(frequency, conventional) / 1e6,
        "peaking_conventional_db": peaking(conventional),
    }


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------


def supply(argument):
    text = argument if argument is not None else os.environ.get("SIGNOFF_VDD")
    if text is None:
        raise MeasureError("no supply given (--vdd or SIGNOFF_VDD)")
    try:
        return float(text)
    except ValueError:
        raise MeasureError("supply %r is not a number" % text)


def window_of(text):
    start, _, stop = text.partition(":")
    try:
        return float(start), float(stop)
    except ValueError:
        raise MeasureError("window %r is not T0:T1" % text)


def product_of(item, vdd_argument):
    """NAME=TERM*F1*F2..., where TERM is a vector or max(V1,V2,...) and a
    factor is a number or vdd."""
    name, _, expression = item.partition("=")
    term, *factors = expression.split("*")
    if not name or not term:
        raise MeasureError("item %r is not NAME=VECTOR*SCALE" % item)
    if term.startswith("max(") and term.endswith(")"):
        vectors = [vector.strip().lower() for vector in term[4:-1].split(",")]
        if len(vectors) < 2 or not all(vectors):
            raise MeasureError("item %r needs two or more vectors in max()" % item)
    elif "(" in term and not term.startswith(("i(", "v(")):
        raise MeasureError("item %r has an unknown function" % item)
    else:
        vectors = [term.lower()]
    product = 1.0
    for factor in factors:
        if factor == "vdd":
            product *= supply(vdd_argument)
            continue
        try:
            product *= float(factor)
        except ValueError:
            raise MeasureError("factor %r of %r is not a number" % (factor, item))
    return name, vectors, product


def windowed(columns, scale, vectors, factor, windows):
    """The figure of one item: the magnitude of the scaled mean for a single
    vector, or for max() the largest signed scaled mean of its vectors; in
    both cases the largest over the windows."""
    if len(vectors) == 1:
        return max(abs(factor * average(columns, scale, vectors[0], start, stop))
                   for start, stop in windows)
    return max(factor * average(columns, scale, vector, start, stop)
               for vector in vectors for start, stop in windows)


def run(argv):
    parser = argparse.ArgumentParser(prog="measure.py")
    parser.add_argument("mode", choices=["errors", "delay", "average", "ac"])
    parser.add_argument("wave")
    parser.add_argument("items", nargs="*")
    parser.add_argument("--vdd")
    parser.add_argument("--window", action="append", default=[])
    parser.add_argument("--list", action="store_true")
    options = parser.parse_args(argv)

    columns, scale = read_table(options.wave)
    misses = []
    if options.mode == "ac":
        figures = ac_figures(columns, scale)
    elif options.mode == "average":
        if not options.window or not options.items:
            raise MeasureError("average needs --window and NAME=VECTOR*SCALE items")
        windows = [window_of(text) for text in options.window]
        figures = {}
        for item in options.items:
            name, vectors, factor = product_of(item, options.vdd)
            figures[name] = windowed(columns, scale, vectors, factor, windows)
    else:
        if len(options.items) != 1:
            raise MeasureError("%s needs one cases file" % options.mode)
        cases = read_cases(options.items[0])
        vdd = supply(options.vdd)
        if options.mode == "errors":
            listing = [] if options.list else None
            figures, misses = errors(columns, scale, cases, vdd, listing)
            for line in listing or []:
                print(line)
        else:
            figures, misses = delays(columns, scale, cases, vdd)

    for line in misses:
        print("miss: " + line)
    for name, value in figures.items():
        print("%s = %.6g" % (name, value))
    return 0


def main():
    try:
        return run(sys.argv[1:])
    except MeasureError as error:
        print("measure.py: " + str(error), file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
